"""Bench decks of the clock driver, and the wrappers that run them by hand.

    python3 -m ormer_bridge.benches.decks DESIGN OUT [--limits FILE]

writes OUT/benches/steady.sp, steady_probe.sp, saving.sp, gating.sp, restart.sp and
contract.sp from the design file. signoff supplies models, cells, temperature and vdd to
these decks; for a run by hand, each OUT/benches/hand/BENCH-CORNER/ holds a deck.sp that
loads the kit's corner libraries, the cells and the L_F model and then includes the bench
deck, beside a .spiceinit that loads the kit's OSDI models on one thread.

    python3 -m ormer_bridge.benches.decks DESIGN OUT --bench steady --corner NAME \
        --process ss --vdd 1.08 --temp -40 [--res wcs --cap wcs] \
        [--grid-resistance 0.05 --grid-inductance 100e-12] [--warmup-periods 20]

writes the wrapper of one bench at any corner instead, with the grid model's values and
the warmup (steady and saving only) in place of the design's when they are given
(OUT/benches/BENCH-NAME.sp then holds the deck).
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from ..blocks import reference_chain
from ..blocks.clock_driver import pair, positive, table
from ..design import DesignError, load_design
from ..kits import KitError
from ..layout.cell import SizeError
from ..render import render
from .runner import SECTIONS, BenchError, corners, make_corner, model_lines, spiceinit_text

LIMITS = "signoff/clock_driver.limits.toml"
BENCHES = ("steady", "saving", "gating", "restart", "contract")
CELLS = ("clock_driver", "reference_chain", "matched_chain")
# the driver, the FO4 reference and the matched chain all invert clk_in
INVERTING = 1


def tag(frequency):
    """2e9 -> 2g, 1.5e9 -> 1g5."""
    text = f"{frequency / 1e9:g}"
    return text.replace(".", "g") if "." in text else text + "g"


def pulse(design, frequency):
    """Ideal input: high at the start, first falling a quarter period in."""
    period = 1 / positive(frequency, "bench frequency")
    edge = positive(table(design, "benches").get("input_edge"), "benches.input_edge")
    if not edge < period / 4:
        raise SizeError(f"benches.input_edge {edge:g} s is not below a quarter period")
    return {"period": f"{period:.6g}", "first": f"{period / 4:.6g}", "edge": f"{edge:.6g}",
            "width": f"{period / 2 - edge:.6g}", "ghz": f"{frequency / 1e9:g}",
            "tag": tag(frequency), "seconds": period}


def run_settings(design, bench, warmup_periods=None):
    """Period counts and the largest step of a bench; warmup_periods replaces the design's."""
    settings = dict(table(design, "benches", bench))
    if warmup_periods is not None:
        settings["warmup_periods"] = warmup_periods
    counts = {}
    for key in ("warmup_periods", "measured_periods"):
        value = settings.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizeError(f"benches.{bench}.{key} must be a whole number of at least 1, not {value!r}")
        counts[key] = value
    return counts, positive(settings.get("max_step"), f"benches.{bench}.max_step")


def grid(design, override=None):
    """The grid model's values and reason; override, (ohm, henry), replaces the values."""
    values = table(design, "grid")
    reason = values.get("reason", "")
    if not isinstance(reason, str) or not reason.strip():
        raise DesignError(f"{design['path']}: [grid] needs its reason")
    resistance = positive(values.get("resistance"), "grid.resistance")
    inductance = positive(values.get("inductance"), "grid.inductance")
    if override is not None:
        reason = (f"These values replace the design's {resistance:g} ohm and {inductance:g} H, "
                  f"to show what the grid model does to the figures.")
        resistance = positive(override[0], "grid resistance")
        inductance = positive(override[1], "grid inductance")
    words, lines = reason.split(), [""]
    for word in words:
        if len(lines[-1]) + len(word) > 86:
            lines.append("")
        lines[-1] = f"{lines[-1]} {word}".strip()
    return {"resistance": f"{resistance:g}", "inductance": f"{inductance:g}", "reason": lines}


def arrangement(design):
    return design["cells"]["clock_driver"].get("arrangement", "zvs")


def common(design, grid_values=None):
    inverters = table(design, "benches").get("input_inverters")
    if not isinstance(inverters, list) or len(inverters) != 2:
        raise SizeError("benches.input_inverters must be two [nmos, pmos] stages")
    load = table(design, "load")
    return {"design": str(design["path"]), "grid": grid(design, grid_values), "load": load.get("cell"),
            "inverters": [pair(design, stage, f"benches.input_inverters[{index}]")
                          for index, stage in enumerate(inverters)],
            "inverting": INVERTING}


def steady_deck(design, probes=False, grid_values=None, warmup_periods=None):
    counts, max_step = run_settings(design, "steady", warmup_periods)
    frequency = table(design, "benches").get("frequency")
    shape = pulse(design, frequency)
    stop = (counts["warmup_periods"] + counts["measured_periods"]) * shape["seconds"]
    return render("benches/steady.sp.j2", cell="clock_driver", pulse=shape,
                  measured=counts["measured_periods"], step=f"{max_step / 2:g}",
                  stop=f"{stop:.6g}", max_step=f"{max_step:g}", probes=probes,
                  arrangement=arrangement(design), **common(design, grid_values))


def saving_deck(design, grid_values=None, warmup_periods=None):
    counts, max_step = run_settings(design, "saving", warmup_periods)
    frequencies = table(design, "benches", "saving").get("frequencies")
    if not isinstance(frequencies, list) or not frequencies:
        raise SizeError("benches.saving.frequencies must list at least one frequency")
    shapes = [pulse(design, frequency) for frequency in frequencies]
    if len({shape["tag"] for shape in shapes}) != len(shapes):
        raise SizeError("benches.saving.frequencies names a frequency twice")
    stop = max((counts["warmup_periods"] + counts["measured_periods"]) * shape["seconds"]
               for shape in shapes)
    circuits = [{"name": "driver", "cell": "clock_driver", "stop": True},
                {"name": "reference", "cell": "reference_chain", "stop": False},
                {"name": "matched", "cell": "matched_chain", "stop": False}]
    extra = reference_chain.clock_net_pf(design, load=0.0)
    return render("benches/saving.sp.j2", circuits=circuits, pulses=shapes,
                  measured=counts["measured_periods"], step=f"{max_step / 2:g}",
                  stop=f"{stop:.6g}", max_step=f"{max_step:g}",
                  reference_extra_pf=f"{extra:.6g}", **common(design, grid_values))


def whole(settings, key, where, least=1):
    value = settings.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizeError(f"{where}.{key} must be a whole number of at least {least}, not {value!r}")
    return value


def offsets(values, period, where):
    """Stop times after a rising edge of clk_in, in ps, each inside one period."""
    if not isinstance(values, list) or not values:
        raise SizeError(f"{where} must list at least one offset in ps")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not 0 <= value * 1e-12 < period:
            raise SizeError(f"{where}: offset {value!r} ps is not within one period")
    if len(set(values)) != len(values):
        raise SizeError(f"{where} names an offset twice")
    return [float(value) for value in values]


def restart_cases(values, period, where):
    """[offset in ps, length in whole periods] pairs. A length of 0 holds stop high from the
    operating point on, which stands for a stop long enough for vg to settle."""
    if not isinstance(values, list) or not values:
        raise SizeError(f"{where} must list at least one [offset_ps, periods] case")
    cases = []
    for value in values:
        if not isinstance(value, list) or len(value) != 2:
            raise SizeError(f"{where}: a case is [offset_ps, periods], not {value!r}")
        offset = offsets([value[0]], period, where)[0]
        periods = value[1]
        if isinstance(periods, bool) or not isinstance(periods, int) or periods < 0:
            raise SizeError(f"{where}: a stop of {periods!r} periods is not a whole number of "
                            f"0 or more")
        cases.append((offset, periods))
    if len(set(cases)) != len(cases):
        raise SizeError(f"{where} names a case twice")
    return cases


def stop_settings(design, bench, keys):
    """Period counts, the largest step and the input's shape of a stop bench."""
    settings = table(design, "benches", bench)
    counts = {key: whole(settings, key, f"benches.{bench}") for key in keys}
    max_step = positive(settings.get("max_step"), f"benches.{bench}.max_step")
    shape = pulse(design, table(design, "benches").get("frequency"))
    return settings, counts, max_step, shape


def gating_deck(design, phases=None, tail=None, grid_values=None):
    """Steady clocking, then stop at each phase after a rising edge of clk_in, and the
    operating points with stop high; the phases default to the design's CI list. tail
    (seconds) adds one run that long, stopped at the first phase with clk_in held high a
    little over two periods later, for the supply current once vg has settled."""
    settings, counts, max_step, shape = stop_settings(design, "gating",
                                                      ("warmup_periods", "window_periods"))
    period = shape["seconds"]
    chosen = offsets(settings.get("phases") if phases is None else phases, period,
                     "benches.gating.phases")
    # The input starts high, so rising edge number warmup + 1 of clk_in comes three quarters
    # of a period after the warm-up and the bench inverters' delay; the run that finds it
    # goes half a period further.
    reference = (counts["warmup_periods"] + 1.25) * period
    window = counts["window_periods"]
    stop = reference + max(chosen) * 1e-12 + (window + 0.5) * period
    extra = None
    if tail is not None:
        length = positive(tail, "the gating tail")
        # held high at a whole period, where the ideal input is high already
        freeze = (counts["warmup_periods"] + 3) * period
        if not length > freeze + window * period:
            raise SizeError(f"a gating tail of {length:g} s ends before the stop window does")
        extra = {"freeze_at": f"{freeze:.6g}", "stop": f"{length:.6g}",
                 "step": f"{length / 40000:.6g}", "max_step": f"{length / 20000:.6g}"}
    times = [{"offset_ps": f"{offset:g}", "offset": f"{offset * 1e-12:.6g}"} for offset in chosen]
    # clk_in held low from just after the ideal input's first fall, for twenty periods
    held_low = {"freeze_at": f"{float(shape['first']) + 2 * float(shape['edge']):.6g}",
                "run": f"{20 * period:.6g}", "start": f"{16 * period:.6g}",
                "average": f"{4 * period:.6g}"}
    return render("benches/gating.sp.j2", cell="clock_driver", pulse=shape, phases=times,
                  tail=extra, stopped_tail=held_low, window=window, stop_edge_half=f"{float(shape['edge']) / 2:.6g}",
                  reference=f"{reference:.6g}", edge_count=counts["warmup_periods"] + 1,
                  step=f"{max_step / 2:g}", stop=f"{stop:.6g}", max_step=f"{max_step:g}",
                  arrangement=arrangement(design), **common(design, grid_values))


def restart_deck(design, cases=None, grid_values=None):
    """Steady clocking, then stop at each case's phase for its count of periods, released at
    the same phase, and clocking again; the cases default to the design's CI list."""
    settings, counts, max_step, shape = stop_settings(design, "restart",
                                                      ("warmup_periods", "after_periods"))
    period = shape["seconds"]
    chosen = restart_cases(settings.get("cases") if cases is None else cases, period,
                           "benches.restart.cases")
    reference = (counts["warmup_periods"] + 1.25) * period
    after = counts["after_periods"]
    rendered = [{"offset_ps": f"{offset:g}", "offset": f"{offset * 1e-12:.6g}",
                 "periods": periods, "length": f"{periods * period:.6g}",
                 "stop": f"{reference + offset * 1e-12 + (periods + after + 0.5) * period:.6g}"}
                for offset, periods in chosen]
    return render("benches/restart.sp.j2", cell="clock_driver", pulse=shape, cases=rendered,
                  stop_edge_half=f"{float(shape['edge']) / 2:.6g}", reference=f"{reference:.6g}",
                  release=f"{reference + period:.6g}",
                  edge_count=counts["warmup_periods"] + 1, step=f"{max_step / 2:g}",
                  max_step=f"{max_step:g}", arrangement=arrangement(design),
                  **common(design, grid_values))


def contract_deck(design, grid_values=None):
    """clk_in clocking and then frozen high, and frozen low, with stop low; and power-up with
    stop high while clk_in clocks, is frozen high and is frozen low."""
    _, counts, max_step, shape = stop_settings(
        design, "contract", ("clocking_periods", "frozen_periods", "ramp_periods", "hold_periods"))
    period = shape["seconds"]
    clocking = counts["clocking_periods"]
    # the ideal input is high at each whole period and low half a period later
    frozen = [{"time": f"{clocking * period:.6g}", "level": 1},
              {"time": f"{(clocking + 0.5) * period:.6g}", "level": 0}]
    powerups = [{"time": "1", "level": 1}, {"time": "-1", "level": 1}, {"time": "-1", "level": 0}]
    return render("benches/contract.sp.j2", cell="clock_driver", pulse=shape, frozen=frozen,
                  powerups=powerups, ramp_time=f"{counts['ramp_periods'] * period:.6g}",
                  frozen_periods=counts["frozen_periods"],
                  frozen_stop=f"{(clocking + counts['frozen_periods'] + 0.5) * period:.6g}",
                  powerup_stop=f"{(counts['ramp_periods'] + counts['hold_periods']) * period:.6g}",
                  step=f"{max_step / 2:g}", max_step=f"{max_step:g}", **common(design, grid_values))


def hand_wrapper(bench, corner_name, corner, out, deck=None, kit=None):
    """A deck for a run by hand in OUT/benches/hand/BENCH-CORNER, and its .spiceinit."""
    folder = Path(out, "benches", "hand", f"{bench}-{corner_name}")
    folder.mkdir(parents=True, exist_ok=True)
    up = Path("..", "..", "..")
    includes = [*(up / "cells" / f"{cell}.spice" for cell in (*CELLS, "sink_load")),
                up / "models" / "clock_driver" / "inductor2.spice",
                Path("..", "..", deck or bench + ".sp")]
    (folder / "deck.sp").write_text(render(
        "benches/hand.sp.j2", bench=bench, corner_name=corner_name, corner=corner,
        models=model_lines(corner, kit=kit), includes=includes))
    (folder / ".spiceinit").write_text(spiceinit_text(kit))
    return folder


def corner_wrapper(design, bench, name, corner, out, grid_values=None, warmup_periods=None):
    """The hand wrapper of one bench at any corner, named BENCH-NAME.

    With grid_values, (ohm, henry), or a count of warmup periods, the bench deck is
    rendered with them into OUT/benches/BENCH-NAME.sp, and the wrapper includes that deck
    instead of BENCH.sp.
    """
    if bench not in BENCHES:
        raise BenchError(f"bench '{bench}' is not one of {', '.join(BENCHES)}")
    if not re.fullmatch(r"[\w.-]+", name):
        raise BenchError(f"corner name '{name}' is not a plain folder name")
    corner = make_corner(**corner)
    deck = None
    if grid_values is not None or warmup_periods is not None:
        deck = f"{bench}-{name}.sp"
        if bench in ("steady", "saving"):
            render_deck = steady_deck if bench == "steady" else saving_deck
            text = render_deck(design, grid_values=grid_values, warmup_periods=warmup_periods)
        elif warmup_periods is not None:
            raise BenchError(f"bench '{bench}' takes its warmup from the design file only")
        else:
            render_deck = {"gating": gating_deck, "restart": restart_deck,
                           "contract": contract_deck}[bench]
            text = render_deck(design, grid_values=grid_values)
        Path(out, "benches").mkdir(parents=True, exist_ok=True)
        Path(out, "benches", deck).write_text(text)
    return hand_wrapper(bench, name, corner, out, deck=deck, kit=design["kit_module"])


def write(design, out, limits=LIMITS):
    folder = Path(out, "benches")
    folder.mkdir(parents=True, exist_ok=True)
    texts = {"steady.sp": steady_deck(design), "steady_probe.sp": steady_deck(design, probes=True),
             "saving.sp": saving_deck(design), "gating.sp": gating_deck(design),
             "restart.sp": restart_deck(design), "contract.sp": contract_deck(design)}
    for name, text in texts.items():
        (folder / name).write_text(text)
    written = [folder / name for name in texts]
    for corner_name, corner in corners(limits).items():
        for bench in BENCHES:
            written.append(hand_wrapper(bench, corner_name, corner, out,
                                        kit=design["kit_module"]) / "deck.sp")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.benches.decks")
    parser.add_argument("design")
    parser.add_argument("out", help="build folder, which holds cells/ and models/")
    parser.add_argument("--limits", default=LIMITS)
    one = parser.add_argument_group("one bench at any corner")
    one.add_argument("--bench", choices=BENCHES)
    one.add_argument("--corner", help="name of the wrapper's folder, BENCH-CORNER")
    one.add_argument("--process", choices=SECTIONS)
    one.add_argument("--vdd", type=float)
    one.add_argument("--temp", type=float)
    one.add_argument("--res", default="typ")
    one.add_argument("--cap", default="typ")
    one.add_argument("--grid-resistance", type=float)
    one.add_argument("--grid-inductance", type=float)
    one.add_argument("--warmup-periods", type=int)
    args = parser.parse_args(argv)
    settings = (args.bench, args.corner, args.process, args.vdd, args.temp)
    grid_values = (args.grid_resistance, args.grid_inductance)
    if any(value is not None for value in settings) and None in settings:
        parser.error("one corner needs --bench, --corner, --process, --vdd and --temp")
    if None in grid_values and grid_values != (None, None):
        parser.error("give both --grid-resistance and --grid-inductance, or neither")
    if args.bench is None and (grid_values != (None, None) or args.warmup_periods is not None):
        parser.error("the grid's values and the warmup are given only with one corner")
    try:
        design = load_design(args.design)
        if args.bench is not None:
            corner = {"process": args.process, "vdd": args.vdd, "temp": args.temp,
                      "res": args.res, "cap": args.cap}
            folder = corner_wrapper(design, args.bench, args.corner, corner, args.out,
                                    None if args.grid_resistance is None else grid_values,
                                    args.warmup_periods)
            written = [folder / "deck.sp"]
        else:
            written = write(design, args.out, args.limits)
    except (BenchError, DesignError, KitError, SizeError, KeyError, TypeError,
            tomllib.TOMLDecodeError) as error:
        print(f"ormer_bridge.benches.decks: {error}", file=sys.stderr)
        return 2
    print(f"wrote {len(written)} decks under {Path(args.out, 'benches')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
