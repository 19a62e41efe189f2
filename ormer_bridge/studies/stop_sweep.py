"""Full sweep of the stop and restart cases at every corner, run outside sign-off.

The gating bench runs at every allowed stop phase of the design's [benches.sweep] and at
the phases past that window (for the setup time of stop), and the restart bench at every
allowed phase for each stop length. One more gating run holds the clock stopped for a
long time, for the supply current once vg has settled beside the operating points. Every
case goes to OUT/NAME/sweep.csv and the worst of each figure at each corner to
OUT/NAME/summary.csv, with NAME the patch's stem or 'design'. A deck that fails or a
result that cannot be read is listed as a failed case, and the sweep then exits non-zero.

    python3 -m ormer_bridge.studies.stop_sweep [--design FILE] [--patch FILE] [--out DIR]
        [--jobs 2] [--corner NAME ...]

With --patch the design file is patched first (a fault of the design file, such as Mns
cut to a tenth), so that the fault runs over the same cases beside the full-size design.
"""

import argparse
import csv
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..benches import decks, gating, restart
from ..benches.reader import ReadError
from ..benches.runner import BenchError, corners, run
from ..benches.waveform import WaveformError
from ..blocks import clock_driver
from ..design import DesignError, load_design
from ..kits import KitError
from ..layout.cell import SizeError

COMMAND = "make sweep"
DESIGN = "design/sg13g2/clock_driver.toml"
KEYS = ("gating_phases", "setup_phases", "restart_phases", "restart_lengths")

# the worst of each figure, and whether the greatest or the least is the worst
WORST = {"gating": (("settle_ns", max), ("recrossings", max), ("false_pulses", max),
                    ("inner_peak_frac", max), ("clk_peak_frac", max)),
         "setup": (("settle_ns", max), ("recrossings", max), ("false_pulses", max),
                   ("clk_peak_frac", max)),
         "restart": (("overshoot_frac", max), ("false_pulses", max), ("inner_peak_frac", max),
                     ("first_edge_cycles", max), ("tail_edge_errors", max))}


def sweep_lists(design):
    values = design.get("benches", {}).get("sweep")
    if not isinstance(values, dict):
        raise DesignError(f"{design['path']}: no [benches.sweep]")
    lists = {}
    for key in KEYS:
        items = values.get(key)
        if not isinstance(items, list) or not items:
            raise DesignError(f"benches.sweep.{key} must list at least one value")
        lists[key] = items
    tail = values.get("tail")
    if isinstance(tail, bool) or not isinstance(tail, (int, float)) or not tail > 0:
        raise DesignError("benches.sweep.tail must be the long run's length in seconds")
    lists["tail"] = float(tail)
    return lists


def patched(design_path, patch, folder):
    """A copy of the design file with the patch applied; the patch may touch only that file."""
    text = Path(patch).read_text()
    touched = {line.split()[1].split("/", 1)[-1] for line in text.splitlines()
               if line.startswith("+++ ")}
    if touched != {str(design_path)}:
        raise DesignError(f"{patch} touches {', '.join(sorted(touched)) or 'nothing'}, "
                          f"not only {design_path}")
    target = folder / "design.toml"
    done = subprocess.run(["patch", "-p1", "-o", str(target), str(design_path)], input=text,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise DesignError(f"{patch} does not apply: {done.stdout}{done.stderr}")
    return target


def restart_decks(design, lists):
    """{deck name: ("restart", text)}, one deck of every restart phase for each length."""
    texts = {}
    for length in lists["restart_lengths"]:
        cases = [[phase, length] for phase in lists["restart_phases"]]
        texts[f"restart_{length}"] = ("restart", decks.restart_deck(design, cases=cases))
    return texts


def decks_of(design, lists, baseline):
    """{deck name: (bench whose figures it gives, text)}."""
    texts = {"gating": ("gating", decks.gating_deck(design, phases=lists["gating_phases"])),
             "setup": ("setup", decks.gating_deck(design, phases=lists["setup_phases"]))}
    if baseline:
        texts["tail"] = ("tail", decks.gating_deck(design, phases=lists["gating_phases"][:1],
                                                   tail=lists["tail"]))
    return {**texts, **restart_decks(design, lists)}


def write_cells(design, folder, cells):
    """The driver's cells and L_F's model under folder, beside a copy of the load's."""
    if clock_driver.main([str(design["path"]), str(folder)]) != 0:
        raise DesignError("the driver's cells could not be written")
    shutil.copy(Path(cells, "sink_load.spice"), folder / "cells" / "sink_load.spice")


def render(design, folder, lists, cells, baseline):
    """The cells, L_F's model and the sweep's decks under folder: {deck name: bench}."""
    write_cells(design, folder, cells)
    benches = folder / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    chosen = {}
    for name, (bench, text) in decks_of(design, lists, baseline).items():
        (benches / f"{name}.sp").write_text(text)
        chosen[name] = bench
    return chosen


def result(bench, folder):
    """(every case's figures, the printed figures) of one finished run."""
    return (restart.figures if bench == "restart" else gating.figures)(folder)


def sweep(design_path, patch, out, limits, jobs, chosen=None, cells="build/cells"):
    """Runs the sweep; returns (name, rows, summary, failures)."""
    name = Path(patch).stem if patch else "design"
    folder = Path(out, name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if patch:
        design_path = patched(design_path, patch, folder)
    design = load_design(design_path)
    lists = sweep_lists(design)
    benches = render(design, folder, lists, cells, patch is None)
    table = corners(limits)
    names = chosen or list(table)
    unknown = [corner for corner in names if corner not in table]
    if unknown:
        raise BenchError(f"no corner {', '.join(unknown)} in {limits}")
    runs = {(deck, corner): decks.hand_wrapper(deck, corner, table[corner], folder,
                                               deck=f"{deck}.sp", kit=design["kit_module"])
            for corner in names for deck in benches}

    def run_one(key):
        try:
            run(runs[key], "deck.sp", kit=design["kit_module"])
        except BenchError as error:
            return error
        return None

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        problems = dict(zip(runs, pool.map(run_one, runs)))
    rows, summary, failures = collect(runs, benches, names, problems)
    write_csv(folder / "sweep.csv", rows)
    write_csv(folder / "summary.csv", summary)
    return name, rows, summary, failures


def collect(runs, benches, names, problems):
    """(every case, the worst of each figure at each corner, the failed runs) of the run
    folders {(deck, corner): folder}; problems holds the error of each run that failed."""
    rows, summary, failures = [], [], []
    for (deck, corner), folder in runs.items():
        bench = benches[deck]
        try:
            if problems.get((deck, corner)):
                raise problems[deck, corner]
            cases, values = result(bench, folder)
        except (BenchError, ReadError, WaveformError) as error:
            failures.append(f"{deck} at {corner}: {error}")
            continue
        if bench == "tail":
            summary.append({"bench": "stopped", "corner": corner, "figure": "stopped_ua",
                            "value": values["stopped_ua"], "phase_ps": "", "stop_periods": "",
                            "transient_ua": values["stopped_tran_ua"]})
            continue
        rows += [{"bench": bench, "corner": corner, **case} for case in cases]
    for bench, figures in WORST.items():
        for corner in names:
            picked = [row for row in rows if row["bench"] == bench and row["corner"] == corner]
            for figure, pick in figures if picked else ():
                row = pick(picked, key=lambda row: row[figure])
                summary.append({"bench": bench, "corner": corner, "figure": figure,
                                "value": row[figure], "phase_ps": round(row["phase_ps"]),
                                "stop_periods": round(row.get("stop_periods", 0)),
                                "transient_ua": ""})
    return rows, summary, failures


def write_csv(path, rows):
    keys = list(dict.fromkeys(key for row in rows for key in row))
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        writer.writerows(rows)


def report(name, rows, summary, failures, out):
    lines = [f"{COMMAND} ({name}): {len(rows)} cases, every case in {Path(out, name, 'sweep.csv')}"]
    for entry in summary:
        if entry["bench"] == "stopped":
            lines.append(f"  stopped current at {entry['corner']}: {entry['value']:.4g} uA from the "
                         f"operating points, {entry['transient_ua']:.4g} uA after the long run")
            continue
        where = f"phase {entry['phase_ps']} ps"
        if entry["bench"] == "restart":
            where += f", stop of {entry['stop_periods']} periods"
        lines.append(f"  {entry['bench']:8s} {entry['corner']:12s} {entry['figure']:18s} "
                     f"{entry['value']:.4g} at {where}")
    lines += [f"  FAILED {failure}" for failure in failures]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.studies.stop_sweep")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--patch")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--limits", default=decks.LIMITS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    try:
        name, rows, summary, failures = sweep(Path(args.design), args.patch, args.out,
                                              args.limits, args.jobs, args.corner)
    except (BenchError, DesignError, KitError, SizeError, OSError,
            tomllib.TOMLDecodeError) as error:
        print(f"stop_sweep: {error}", file=sys.stderr)
        return 1
    text = report(name, rows, summary, failures, args.out)
    Path(args.out, name, "report.txt").write_text(text + "\n")
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
