"""Crossings of the specification's corner ranges that CI does not run, each run once with
the shortest bench of its block.

The driver's steady deck is rendered for every crossing through the benches' own hand
wrappers, and the sink load's charge measurement runs in both views at every crossing of
process, supply, temperature and R and C. The runs go in parallel, one ngspice thread
each. Each steady run is lengthened by a few ring times of its grid model, and its
figures over the last measured periods must agree with those over the periods before, so
a supply that still rings gives no result rather than a figure. Every steady result is
judged against the rows of the driver's configuration that hold at every corner, and the
table and the misses go to DOC/crossings.rst. A case whose run or result file fails, or
that has not settled, counts as a failed case, never as a pass or a gap.

    python3 -m ormer_bridge.studies.crossings [--design FILE] [--out build] [--doc doc] [--jobs 2]
"""

import argparse
import hashlib
import math
import shutil
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..benches import decks, load, steady
from ..benches import waveform as wave
from ..benches.reader import ReadError, read_settings, read_table
from ..benches.runner import BenchError, corners, make_corner, run
from ..blocks.clock_driver import table as design_table
from ..design import DesignError, load_design
from ..layout.cell import SizeError

COMMAND = "make crossings"
MODULE = "python3 -m ormer_bridge.studies.crossings"
CONFIG = "signoff/clock_driver.toml"
DESIGN = "design/sg13g2/clock_driver.toml"

SKEWED = ("sf", "fs")
OPPOSITE = {"wcs": "bcs", "bcs": "wcs"}
GRID_CORNERS = ("slow_hot", "fast_cold", "fast_hot")
GRID_FACTORS = (0.5, 1.0, 2.0)
# The supply's ring after the start state decays with 2L/R of the grid model against C_F,
# so each run gets this many ring times more warmup than the bench's own
RING_TIMES = 6
# largest change of a judged figure from the periods before the measured ones
SETTLE = {"rise_ps": 1.0, "fall_ps": 1.0, "duty_pct": 0.5, "header_drop_mv": 0.5,
          "overshoot_frac": 0.005, "edge_errors": 0.0}
LOAD_CELL = "sink_load"
LOAD_VIEWS = {"schematic": Path("cells", "sink_load.spice"),
              "extracted": Path("extracted", "sink_load.spice")}


class CrossingsError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: dict
    rule: str
    grid: tuple = None          # factors on the design's grid R and L


@dataclass(frozen=True)
class Row:
    name: str
    figure: str                 # name the steady bench prints
    minimum: float = None
    maximum: float = None
    unit: str = ""


@dataclass
class Outcome:
    case: Case
    grid_values: tuple = None
    figures: dict = None
    problem: str = None
    misses: list = field(default_factory=list)
    loads: dict = field(default_factory=dict)
    load_problems: dict = field(default_factory=dict)

    @property
    def failed(self):
        return bool(self.problem or self.misses or self.load_problems)


# The list of crossings

def styles_of(signoff, process):
    """The one R and C style that the sign-off corners give a MOS corner."""
    found = {(corner["res"], corner["cap"]) for corner in signoff.values()
             if corner["process"] == process}
    if len(found) != 1:
        raise CrossingsError(f"the sign-off corners give process {process} "
                             f"{len(found)} R and C styles, not one")
    return found.pop()


def flipped(name, corner, rule):
    res, cap = OPPOSITE[corner["res"]], OPPOSITE[corner["cap"]]
    return Case(f"{name}_{res}" if res == cap else f"{name}_{res}_{cap}",
                dict(corner, res=res, cap=cap), rule)


def crossings(signoff):
    """Every crossing of the sign-off corners' ranges that the rule names, in run order."""
    supplies = [corner["vdd"] for corner in signoff.values()]
    temperatures = [corner["temp"] for corner in signoff.values()]
    low, high = min(supplies), max(supplies)
    cold, hot = min(temperatures), max(temperatures)
    cases = [Case("ss_cold", make_corner("ss", low, cold, *styles_of(signoff, "ss")),
                  "slow and cold"),
             Case("ff_hot_low", make_corner("ff", low, hot, *styles_of(signoff, "ff")),
                  "fast and hot at low supply")]

    for process in SKEWED:
        for supply, vdd in (("low", low), ("high", high)):
            for heat, temp in (("cold", cold), ("hot", hot)):
                cases.append(Case(f"{process}_{supply}_{heat}", make_corner(process, vdd, temp),
                                  "skewed MOS"))

    rule = "MOS against the opposite R and C"
    extremes = [(name, corner) for name, corner in signoff.items()
                if corner["res"] in OPPOSITE and corner["cap"] in OPPOSITE]
    extremes += [(case.name, case.corner) for case in cases[:2]]
    cases += [flipped(name, corner, rule) for name, corner in extremes]

    for name in GRID_CORNERS:
        if name not in signoff:
            raise CrossingsError(f"the grid model is swept at {name}, which is no sign-off corner")
        for resistance in GRID_FACTORS:
            for inductance in GRID_FACTORS:
                cases.append(Case(f"{name}_grid_r{resistance:g}_l{inductance:g}",
                                  dict(signoff[name]), "grid model", (resistance, inductance)))

    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1} | (set(names) & set(signoff)))
    if repeated:
        raise CrossingsError(f"crossings named twice or after a sign-off corner: {', '.join(repeated)}")
    return cases


# Rows and judging

def number(value, what):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingsError(f"{what} is not a number: {value!r}")
    return float(value)


def rows(config=CONFIG):
    """The steady rows of the configuration: (rows held at every corner, rows for information).

    A row that names its corners is specified there only, so its figure is reported at the
    crossings and not judged. Stretch rows and mismatch rows are left out.
    """
    path = Path(config)
    try:
        text = tomllib.loads(path.read_text())
        specs = list(text.get("spec", []))
        if "include" in text:
            specs = tomllib.loads(Path(text["include"]).read_text()).get("spec", []) + specs
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"the rows of {path} cannot be read: {error}") from None
    judged, information = [], []
    for spec in specs:
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if bench != "steady" or spec.get("stretch") or "samples" in spec:
            continue
        name = spec.get("name", figure)
        row = Row(name, figure, number(spec.get("min"), f"row {name} min"),
                  number(spec.get("max"), f"row {name} max"), spec.get("unit", ""))
        if row.minimum is None and row.maximum is None:
            raise CrossingsError(f"row {name} of {path} has no limit")
        (information if "corners" in spec else judged).append(row)
    if not judged:
        raise CrossingsError(f"{path} holds no steady row that applies at every corner")
    return judged, information


def judge(figures, judged):
    """The rows the figures miss, as (row, value); a figure that is absent or not finite
    raises, so the case fails as one without a result."""
    misses = []
    for row in judged:
        if row.figure not in figures:
            raise CrossingsError(f"the result holds no {row.figure} for row {row.name}")
        value = figures[row.figure]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossingsError(f"the result gives {row.figure} = {value!r} for row {row.name}")
        if (row.minimum is not None and value < row.minimum) or \
                (row.maximum is not None and value > row.maximum):
            misses.append((row, float(value)))
    return misses


def earlier(data, periods, period):
    """The waveforms cut the given number of periods before their end, with a sample at
    the cut."""
    time = data["time"]
    cut = time[-1] - periods * period
    keep = time < cut
    return {name: np.append(values[keep], np.interp(cut, time, values))
            for name, values in data.items()}


def steady_result(folder):
    """The steady bench's figures from what its run wrote in folder, over the last measured
    periods and over the same count of periods before them."""
    folder = Path(folder)
    try:
        settings = read_settings(folder / "steady.settings", steady.SETTINGS)
        data = read_table(folder / "steady.dat")
        before = earlier(data, round(settings["measured_periods"]), settings["period"])
        return steady.figures(data, settings), steady.figures(before, settings)
    except (ReadError, wave.WaveformError) as error:
        raise CrossingsError(str(error)) from None


def check_settled(figures, before, judged):
    """Every judged figure must agree with its value over the periods before."""
    drifts = []
    for row in judged:
        if row.figure not in SETTLE:
            raise CrossingsError(f"row {row.name} has no settle tolerance for {row.figure}")
        change = abs(figures[row.figure] - before[row.figure])
        if not change <= SETTLE[row.figure]:
            drifts.append(f"{row.figure} {before[row.figure]:.4g} then {figures[row.figure]:.4g}")
    if drifts:
        raise CrossingsError(f"the run has not settled ({', '.join(drifts)}; "
                             f"tolerances {SETTLE})")


def evaluate(outcome, folder, judged):
    """Fill the outcome from the run folder; a missing or garbled result, or one that has
    not settled, is its problem."""
    if outcome.problem:
        return outcome
    try:
        figures, before = steady_result(folder)
        outcome.misses = judge(figures, judged)
        judge(before, judged)
        check_settled(figures, before, judged)
        outcome.figures = figures
    except CrossingsError as error:
        outcome.figures, outcome.problem = None, f"no result: {error}"
    return outcome


def status(outcomes):
    """2 when a case gave no result, 1 when a row is missed, 0 when every case passes."""
    if any(outcome.problem or outcome.load_problems for outcome in outcomes):
        return 2
    return 1 if any(outcome.misses for outcome in outcomes) else 0


# Running

def grid_values(design, factors):
    if factors is None:
        return None
    values = design_table(design, "grid")
    return (values["resistance"] * factors[0], values["inductance"] * factors[1])


def warmup_periods(design, grid):
    """The bench's warmup, one more measured window to compare with, and RING_TIMES ring
    times (2L/R) of the grid model."""
    counts, _ = decks.run_settings(design, "steady")
    period = decks.pulse(design, design_table(design, "benches").get("frequency"))["seconds"]
    resistance, inductance = grid or (design_table(design, "grid")["resistance"],
                                      design_table(design, "grid")["inductance"])
    ring = 2 * inductance / resistance
    return (counts["warmup_periods"] + counts["measured_periods"]
            + math.ceil(RING_TIMES * ring / period - 1e-9))


def prepare(design, cases, out):
    """Render each case's wrapper into a fresh folder; returns {name: folder}."""
    folders = {}
    for case in cases:
        shutil.rmtree(Path(out, "benches", "hand", f"steady-{case.name}"), ignore_errors=True)
        grid = grid_values(design, case.grid)
        folders[case.name] = decks.corner_wrapper(design, "steady", case.name, case.corner, out,
                                                  grid, warmup_periods(design, grid))
    return folders


def study(design, out, config, limits, jobs):
    cases = crossings(corners(limits))
    judged, _ = rows(config)
    folders = prepare(design, cases, out)
    outcomes = {case.name: Outcome(case, grid_values(design, case.grid)) for case in cases}
    kit = design["kit_module"]

    def run_steady(case):
        try:
            run(folders[case.name], "deck.sp", kit=kit)
        except BenchError as error:
            outcomes[case.name].problem = f"no result: {error}"

    def run_load(case, view):
        folder = Path(out, "crossings", "load", f"{view}-{case.name}")
        shutil.rmtree(folder, ignore_errors=True)
        try:
            outcomes[case.name].loads[view] = load.measure(
                Path(out, LOAD_VIEWS[view]), LOAD_CELL, case.corner, folder, kit)
        except BenchError as error:
            outcomes[case.name].load_problems[view] = str(error)

    tasks = [(run_steady, (case,)) for case in cases]
    tasks += [(run_load, (case, view)) for case in cases if case.grid is None for view in LOAD_VIEWS]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for done in [pool.submit(task, *arguments) for task, arguments in tasks]:
            done.result()
    return [evaluate(outcomes[case.name], folders[case.name], judged) for case in cases]


# The document

def blob_id(path):
    """The git blob id of a file, which names its version in the history."""
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()


def simple_table(header, lines):
    cells = [header, *lines]
    widths = [max(len(line[index]) for line in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip()
             for line in lines]
    return [*text, rule]


FIGURES = (("rise (ps)", "rise_ps", "{:.1f}"), ("fall (ps)", "fall_ps", "{:.1f}"),
           ("duty (%)", "duty_pct", "{:.1f}"), ("overshoot (VDD)", "overshoot_frac", "{:.3f}"),
           ("drop (mV)", "header_drop_mv", "{:.1f}"), ("edge errors", "edge_errors", "{:.0f}"),
           ("load (pF)", "load_pf", "{:.3f}"))


def figure_cells(outcome):
    if outcome.figures is None:
        return ["no result"] + [""] * (len(FIGURES) - 1)
    missed = {row.figure for row, _ in outcome.misses}
    cells = []
    for _, key, style in FIGURES:
        text = style.format(outcome.figures[key])
        cells.append(f"**{text}**" if key in missed else text)
    return cells


def verdict(outcome):
    if outcome.problem or outcome.load_problems:
        return "no result"
    return f"miss ({len(outcome.misses)})" if outcome.misses else "pass"


def style_text(corner):
    return corner["res"] if corner["res"] == corner["cap"] else f"{corner['res']}/{corner['cap']}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g} {row.unit}".rstrip()
    if row.maximum is not None:
        return f"at most {row.maximum:g} {row.unit}".rstrip()
    return f"at least {row.minimum:g} {row.unit}".rstrip()


def misses_text(outcomes):
    lines = []
    for outcome in outcomes:
        for row, value in outcome.misses:
            lines.append(f"* {outcome.case.name}: {row.name} is {value:.4g} {row.unit}, "
                         f"the row allows {limit_text(row)}".replace("  ", " "))
        if outcome.problem:
            lines.append(f"* {outcome.case.name}: the steady bench gave {outcome.problem}")
        for view, problem in outcome.load_problems.items():
            lines.append(f"* {outcome.case.name}: the {view} load measurement gave no result: "
                         f"{problem}")
    return lines or ["No case misses a row."]


def listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else "".join(names)


def paragraph(*sentences):
    return [*textwrap.wrap(" ".join(sentences), 88, break_long_words=False,
                           break_on_hyphens=False), ""]


def document(outcomes, design_path, judged, information):
    process_cases = [outcome for outcome in outcomes if outcome.case.grid is None]
    grid_cases = [outcome for outcome in outcomes if outcome.case.grid is not None]
    titles = [title for title, _, _ in FIGURES]
    process_lines = [[outcome.case.name, outcome.case.corner["process"],
                      f"{outcome.case.corner['vdd']:.2f}", f"{outcome.case.corner['temp']:g}",
                      style_text(outcome.case.corner), *figure_cells(outcome), verdict(outcome)]
                     for outcome in process_cases]
    grid_lines = [[outcome.case.name, f"{outcome.grid_values[0]:g}",
                   f"{outcome.grid_values[1] * 1e12:g}", *figure_cells(outcome), verdict(outcome)]
                  for outcome in grid_cases]
    load_lines = [[outcome.case.name,
                   *[f"{outcome.loads[view]:.3f}" if view in outcome.loads else "no result"
                     for view in LOAD_VIEWS]] for outcome in process_cases]
    information_names = listed([row.name for row in information]) or "no row"
    text = [
        f".. Generated by {COMMAND} ({MODULE} --design {design_path}); do not edit.",
        "",
        "Corner crossings",
        "================",
        "",
        *paragraph(
            "Sign-off runs every row at the six corners of the specification. The crossings",
            "of its ranges that CI does not run are run here once, each with the shortest",
            "bench of its block, before the corners count as closed. They are ss at the cold",
            "end of the temperature range, ff at the low supply and the hot end, sf and fs at",
            "both ends of the supply and temperature ranges, each MOS corner that has R and C",
            "styles of its own against the opposite styles, and the grid model's series R and",
            "L at half, once and twice the design's values at",
            f"{listed(list(GRID_CORNERS))}."),
        *paragraph(
            f"``{COMMAND}`` made every figure below. It renders the steady deck of each case",
            "through the benches' own hand wrappers (``build/benches/hand/steady-CASE``) and",
            "runs the cases in parallel, one ngspice thread each. A heavier grid rings longer",
            f"after the start state, so each run is lengthened by {RING_TIMES} ring times (2L/R)",
            "of its grid model, and the figures of the last measured periods must agree with",
            "those of the periods before within a small tolerance. A case that has not",
            "settled, or whose run or result file fails, is listed as having no result, and",
            "the command then exits with status 2 (1 when a row is missed)."),
        "Clock driver",
        "------------",
        "",
        *paragraph(
            "The driver ran at schematic level with the schematic sink load, at the sizes of",
            f"``{design_path}`` whose git blob id is ``{blob_id(design_path)}``",
            "(``git log --find-object`` names its commit). Each result is judged against the",
            f"rows {listed([row.name for row in judged])}. The load figure belongs to",
            f"{information_names}, which is specified at typical only, so it is given for",
            "information. Bold figures miss their row."),
        *simple_table(["case", "MOS", "VDD (V)", "T (C)", "R, C", *titles, "verdict"],
                      process_lines),
        "",
        *paragraph(
            "The grid model was swept at the three corners with R and C styles of their own.",
            "The middle of each sweep (``_r1_l1``) holds the design's values, so it is the",
            "sign-off corner itself, run here with the longer warmup."),
        *simple_table(["case", "R (ohm)", "L (pH)", *titles, "verdict"], grid_lines),
        "",
        "Misses",
        "------",
        "",
        *misses_text(outcomes),
        "",
        "Primitives",
        "----------",
        "",
        *paragraph(
            "The sink load's switched capacitance at 2 GHz comes from its own charge",
            "measurement in both views, at every crossing of process, supply, temperature",
            "and R and C. Its row is specified at typical only, so these figures are for",
            "information."),
        *simple_table(["case", *[f"{view} (pF)" for view in LOAD_VIEWS]], load_lines),
        "",
        *paragraph(
            "The spiral_model bench measures passives only. Its corners are the three R and",
            "C styles (typ, wcs and bcs), each of which moves R and C together, at the",
            "nominal temperature of Magic's extraction values, and sign-off already runs all",
            "three. No MOS, supply or temperature enters it, so it has no crossing to run."),
    ]
    return "\n".join(text[:-1]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.studies.crossings")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--out", default="build")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=decks.LIMITS)
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        judged, information = rows(args.config)
        outcomes = study(load_design(args.design), args.out, args.config, args.limits, args.jobs)
    except (CrossingsError, BenchError, DesignError, SizeError, KeyError, TypeError,
            tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    text = document(outcomes, args.design, judged, information)
    Path(args.doc, "crossings.rst").write_text(text)
    print(text)
    result = status(outcomes)
    if result:
        print(f"crossings: {'a case gave no result' if result == 2 else 'a row is missed'}; "
              f"see {Path(args.doc, 'crossings.rst')}", file=sys.stderr)
    return result


if __name__ == "__main__":
    sys.exit(main())
