"""The kit's KLayout LVS deck (run_lvs.py, deep mode) on a cell, judged by its own report.

Signoff cannot yet match the spiral through the deck (see signoff/pending), so this run
stands in: the deck must pass the comparison, and its extracted netlist must hold the
inductor with the schematic's w, s and d within the deck's 5 percent.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

TOLERANCE = 0.05
DEVICE = re.compile(r"^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor\s+(.*)$", re.IGNORECASE)
VALUE = re.compile(r"(\w+)=([-+0-9.eE]+)(u?)")


class LvsError(Exception):
    pass


def inductor_parameters(text):
    devices = []
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            values = {key.lower(): float(number) for key, number, _ in VALUE.findall(match.group(4))}
            devices.append(values)
    return devices


def run(gds, cell, schematic, run_dir, python=None, timeout=600):
    deck = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
    if not deck.is_file():
        raise LvsError(f"the kit's LVS deck is not at {deck}")
    for path in (gds, schematic):
        if not Path(path).is_file():
            raise LvsError(f"{path} does not exist")
    python = python or os.environ.get("PYTHON_EXE", sys.executable)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [python, str(deck), f"--layout={gds}", f"--netlist={schematic}", f"--topcell={cell}",
               "--run_mode=deep", f"--run_dir={run_dir}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LvsError(f"the deck did not finish in {timeout} s") from error
    (run_dir / "run_lvs.out").write_text(result.stdout + result.stderr)
    outcome = re.search(r"Outcome\s*\|\s*(.*?)\s*\|", result.stdout + result.stderr)
    if outcome is None:
        raise LvsError("the deck's report has no Outcome line")
    extracted = run_dir / f"{cell}_extracted.cir"
    if not extracted.is_file():
        raise LvsError(f"the deck wrote no extracted netlist {extracted}")
    return outcome.group(1), extracted.read_text()


def judge(outcome, extracted_text, schematic_text):
    problems = []
    if "PASS" not in outcome:
        problems.append(f"the deck's comparison: {outcome}")
    layout = inductor_parameters(extracted_text)
    wanted = inductor_parameters(schematic_text)
    if len(layout) != 1:
        problems.append(f"the deck extracted {len(layout)} inductors, one expected")
    if len(wanted) != 1:
        problems.append(f"the schematic holds {len(wanted)} inductors, one expected")
    if len(layout) == 1 and len(wanted) == 1:
        for key in ("w", "s", "d"):
            if key not in layout[0] or key not in wanted[0]:
                problems.append(f"{key} is missing from the deck's or the schematic's inductor")
                continue
            got, want = layout[0][key], wanted[0][key]
            if want <= 0 or abs(got - want) > TOLERANCE * want:
                problems.append(f"{key}: the deck measured {got}, the schematic says {want}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kit_lvs")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--run-dir", required=True)
    args = parser.parse_args(argv)
    try:
        outcome, extracted = run(args.gds, args.cell, args.schematic, args.run_dir)
        problems = judge(outcome, extracted, Path(args.schematic).read_text())
    except LvsError as error:
        print(f"kit_lvs {args.cell}: FAIL ({error})")
        return 2
    for problem in problems:
        print(problem)
    for device in inductor_parameters(extracted):
        print("deck's inductor: " + " ".join(f"{key}={value:g}" for key, value in device.items()))
    print(f"kit_lvs {args.cell}: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
