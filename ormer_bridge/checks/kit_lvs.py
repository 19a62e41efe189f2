"""The kit's KLayout LVS deck (run_lvs.py, deep mode) on a cell, judged by its own report.

Signoff cannot yet match the spiral through the deck (see signoff/pending), so this run
stands in: the deck must report that the netlists match, and the netlist it extracts in
this run must hold the inductor with the schematic's w, s and d within the deck's 5 percent.
The run folder is emptied first, so nothing left by an earlier run is read.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ..kits import KitError, load_kit, pdk_path
from ..scratch import ScratchError, clear_folder

TOLERANCE = 0.05
DEVICE = re.compile(r"^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor\s+(.*)$", re.IGNORECASE)
VALUE = re.compile(r"(\w+)=([-+0-9.eE]+)(u?)")
OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|")
MATCH_OUTCOME = "Comparison mode: PASS (netlists match)."
MATCH_LOG = "Congratulations! Netlists match."
MISMATCH_LOG = "Netlists don't match"
TAIL_LINES = 8

# what the deck or its python prints when it cannot run, and the cause to report
CAUSES = [
    (re.compile(r"No module named '?klayout"), "the deck's python {python} cannot import klayout"),
    (re.compile(r"Klayout is not found"), "KLayout is not found on PATH (the deck runs 'klayout -b -v')"),
    (re.compile(r"Prerequisites at a minimum"), "KLayout is older than the deck accepts"),
    (re.compile(r"klayout: (?:command )?not found"), "KLayout is not found on PATH"),
]


class LvsError(Exception):
    def __init__(self, message, log_tail=""):
        super().__init__(message)
        self.log_tail = log_tail


def inductor_parameters(text):
    devices = []
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            values = {key.lower(): float(number) for key, number, _ in VALUE.findall(match.group(4))}
            devices.append(values)
    return devices


def tail(text, count=TAIL_LINES):
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    return "\n".join(lines[-count:])


def cause(output, python):
    """The reason the deck could not run, as far as its output tells."""
    for pattern, reason in CAUSES:
        if pattern.search(output):
            return reason.format(python=python)
    errors = [line.strip() for line in output.splitlines()
              if re.search(r"\bERROR\b|Error:|Traceback", line)]
    if errors:
        return f"the deck reports: {errors[-1]}"
    return "the deck gave no reason"


def outcome_of(output):
    outcomes = OUTCOME.findall(output)
    if len(outcomes) != 1:
        raise LvsError(f"the deck printed {len(outcomes)} Outcome lines, not one")
    return outcomes[0]


def written_since(path, start):
    # one second of slack for file systems that keep whole seconds
    return path.is_file() and path.stat().st_mtime >= start - 1.0


def run(gds, cell, schematic, run_dir, python=None, timeout=600, deck=None, kit=None):
    """Run the deck (by default the kit's) in an emptied run_dir; its outcome, layout log
    and extracted netlist."""
    if deck is None:
        if kit is None:
            raise LvsError("neither a kit nor an LVS deck is given")
        try:
            deck = pdk_path(kit.LVS_DECK)
        except KitError as error:
            raise LvsError(f"the kit's LVS deck cannot be found: {error}") from None
    deck = Path(deck)
    if not deck.is_file():
        raise LvsError(f"the kit's LVS deck is not at {deck}")
    for path in (gds, schematic):
        if not Path(path).is_file():
            raise LvsError(f"{path} does not exist")
    python = python or os.environ.get("PYTHON_EXE") or sys.executable
    try:
        run_dir = clear_folder(run_dir, keep=(gds, schematic, deck))
    except ScratchError as error:
        raise LvsError(str(error)) from error

    command = [python, str(deck), f"--layout={Path(gds).resolve()}",
               f"--netlist={Path(schematic).resolve()}", f"--topcell={cell}",
               "--run_mode=deep", f"--run_dir={run_dir.resolve()}"]
    start = time.time()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise LvsError(f"the deck's python {python} does not exist") from error
    except subprocess.TimeoutExpired as error:
        raise LvsError(f"the deck did not finish in {timeout} s") from error
    output = result.stdout + result.stderr
    report = run_dir / "run_lvs.out"
    report.write_text(output)
    if result.returncode != 0:
        raise LvsError(f"{cause(output, python)}; the deck exited with {result.returncode}; "
                       f"its log is {report}", tail(output))

    # the deck names its outputs after the layout file
    stem = Path(gds).name.split(".")[0]
    layout_log = run_dir / f"{stem}.log"
    extracted = run_dir / f"{stem}_extracted.cir"
    for path in (layout_log, extracted):
        if not written_since(path, start):
            raise LvsError(f"the deck wrote no {path.name} in this run ({cause(output, python)}); "
                           f"its log is {report}", tail(output))
    return outcome_of(output), layout_log.read_text(errors="replace"), extracted.read_text()


def judge(outcome, layout_log_text, extracted_text, schematic_text):
    problems = []
    if outcome != MATCH_OUTCOME:
        problems.append(f"the deck's comparison: '{outcome}', not '{MATCH_OUTCOME}'")
    if MATCH_LOG not in layout_log_text or MISMATCH_LOG in layout_log_text:
        problems.append(f"the deck's layout log does not say '{MATCH_LOG}' alone")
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
    parser.add_argument("--kit", required=True, help="kit name, as a design file gives it")
    args = parser.parse_args(argv)
    try:
        try:
            kit = load_kit(args.kit)
        except KitError as error:
            raise LvsError(str(error)) from None
        outcome, layout_log, extracted = run(args.gds, args.cell, args.schematic, args.run_dir,
                                             kit=kit)
        problems = judge(outcome, layout_log, extracted, Path(args.schematic).read_text())
    except LvsError as error:
        print(f"kit_lvs {args.cell}: FAIL ({error})")
        if error.log_tail:
            print("last lines of the deck's log:")
            print(error.log_tail)
        return 2
    for problem in problems:
        print(problem)
    for device in inductor_parameters(extracted):
        print("deck's inductor: " + " ".join(f"{key}={value:g}" for key, value in device.items()))
    print(f"kit_lvs {args.cell}: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
