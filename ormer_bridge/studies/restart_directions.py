"""The restart directions of the driver, compared at every corner (run by hand, not in CI).

Each direction is the design file or a patch of it (design/sg13g2/restart/*.patch). For
each one the steady bench runs at every corner, and the restart bench runs every case of
the design's [benches.sweep] restart phases and lengths at every corner, as make sweep
runs them. The figures of each direction go to OUT/NAME/summary.csv, and the table of
all of them to DOC/clock_driver_restart.rst, which says that it is generated.

    python3 -m ormer_bridge.studies.restart_directions [--design FILE] [--patch FILE ...]
        [--out DIR] [--doc DIR] [--jobs 2] [--corner NAME ...]

A run that fails or a result that cannot be read is listed, the table then shows no
figure for that corner, and the study exits non-zero.
"""

import argparse
import csv
import shutil
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..benches import decks, restart, steady
from ..benches.reader import ReadError, read_settings, read_table
from ..benches.runner import BenchError, corners, run
from ..benches.waveform import WaveformError
from ..design import DesignError, load_design
from ..kits import KitError
from ..layout.cell import SizeError
from .stop_sweep import patched, restart_decks, sweep_lists, write_cells

COMMAND = "python3 -m ormer_bridge.studies.restart_directions"
DESIGN = "design/sg13g2/clock_driver.toml"
# figures of each corner: (heading, bench, figure, how the cases are combined, scale to
# the heading's unit, format)
COLUMNS = (("rise ps", "steady", "rise_ps", None, 1, ".1f"),
           ("header mV", "steady", "header_drop_mv", None, 1, ".1f"),
           ("power mW", "steady", "power_uw", None, 1e-3, ".1f"),
           ("restart peak", "restart", "overshoot_frac", max, 1, ".3f"),
           ("false pulses", "restart", "false_pulses", sum, 1, ".0f"),
           ("late edges", "restart", "tail_edge_errors", sum, 1, ".0f"))


def render(design, folder, cells):
    """The cells, L_F's model, the steady deck and the restart decks of the sweep's cases
    under folder; returns {deck name: bench}."""
    write_cells(design, folder, cells)
    texts = {"steady": ("steady", decks.steady_deck(design)),
             **restart_decks(design, sweep_lists(design))}
    benches = folder / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    for name, (_, text) in texts.items():
        (benches / f"{name}.sp").write_text(text)
    return {name: bench for name, (bench, _) in texts.items()}


def figures(bench, folder):
    """The figures of one finished run: steady's, or the list of restart cases."""
    if bench == "steady":
        settings = read_settings(folder / "steady.settings", steady.SETTINGS)
        return steady.figures(read_table(folder / "steady.dat"), settings)
    return restart.figures(folder)[0]


def combine(found, names):
    """{corner: {figure: value}} from {(deck, corner): steady figures or restart cases}.
    A corner with a missing run is left out."""
    table = {}
    for corner in names:
        runs = {deck: value for (deck, name), value in found.items() if name == corner}
        if not runs or any(value is None for value in runs.values()):
            continue
        cases = [case for deck, value in runs.items() if deck != "steady" for case in value]
        if "steady" not in runs or not cases:
            continue
        table[corner] = {figure: runs["steady"][figure] if bench == "steady"
                         else pick(case[figure] for case in cases)
                         for _, bench, figure, pick, _, _ in COLUMNS}
    return table


def direction(design_path, patch, out, limits, jobs, names, cells):
    """(name, {corner: figures}, failures) of one direction."""
    name = Path(patch).stem if patch else "design"
    folder = Path(out, name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if patch:
        design_path = patched(design_path, patch, folder)
    design = load_design(design_path)
    benches = render(design, folder, cells)
    table = corners(limits)
    unknown = [corner for corner in names if corner not in table]
    if unknown:
        raise BenchError(f"no corner {', '.join(unknown)} in {limits}")
    runs = {(deck, corner): decks.hand_wrapper(deck, corner, table[corner], folder,
                                               deck=f"{deck}.sp", kit=design["kit_module"])
            for corner in names for deck in benches}

    def run_one(key):
        try:
            run(runs[key], "deck.sp", kit=design["kit_module"])
            return figures(benches[key[0]], runs[key]), None
        except (BenchError, ReadError, WaveformError) as error:
            return None, f"{name}: {key[0]} at {key[1]}: {error}"

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = dict(zip(runs, pool.map(run_one, runs)))
    found = {key: value for key, (value, _) in results.items()}
    failures = [problem for _, problem in results.values() if problem]
    rows = combine(found, names)
    with (folder / "summary.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", *(figure for _, _, figure, _, _, _ in COLUMNS)])
        for corner, row in rows.items():
            writer.writerow([corner, *(row[figure] for _, _, figure, _, _, _ in COLUMNS)])
    return name, rows, failures


def table_text(results, names, command):
    """The generated rst table: one block of rows for each direction."""
    heads = ["Direction", "Corner", *(head for head, *_ in COLUMNS)]
    lines = []
    for name, rows, _ in results:
        for corner in names:
            row = rows.get(corner)
            values = [format(row[figure] * scale, fmt) if row else "no result"
                      for _, _, figure, _, scale, fmt in COLUMNS]
            lines.append([name, corner, *values])
    widths = [max(len(str(cell)) for cell in column) for column in zip(heads, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [f".. Generated by {command}; do not edit.", "", rule,
           "  ".join(head.ljust(width) for head, width in zip(heads, widths)), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.studies.restart_directions")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--patch", action="append", default=[])
    parser.add_argument("--out", default="build/restart_directions")
    parser.add_argument("--doc")
    parser.add_argument("--limits", default=decks.LIMITS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cells", default="build/cells")
    args = parser.parse_args(argv)
    try:
        names = args.corner or list(corners(args.limits))
        # every patch must apply before any run starts
        with tempfile.TemporaryDirectory() as scratch:
            for patch in args.patch:
                patched(Path(args.design), patch, Path(scratch))
        results = [direction(Path(args.design), patch, args.out, args.limits, args.jobs,
                             names, args.cells)
                   for patch in [None, *args.patch]]
    except (BenchError, DesignError, KitError, SizeError, OSError,
            tomllib.TOMLDecodeError) as error:
        print(f"restart_directions: {error}", file=sys.stderr)
        return 1
    text = table_text(results, names, COMMAND)
    print(text)
    if args.doc:
        Path(args.doc, "clock_driver_restart.rst").write_text(text)
    failures = [problem for _, _, problems in results for problem in problems]
    for problem in failures:
        print(f"FAILED {problem}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
