"""Equations (1) and (3) beside the schematic runs at the typical corner.

    python3 -m ormer_bridge.studies.hand_model [--design FILE] [--out build] [--doc doc]

Runs the saving deck and the steady deck with probes (Mn1's drain current and the current
of L_F, which only the schematic has) by hand at typical, and writes the comparison that
the driver's document includes (DOC/clock_driver_hand.rst). alpha is the charge through
Mn1 in the half-period around each falling clk edge over C_clk VDD, with C_clk the
driver's own clock net: the load's measured charge plus leg 1's and Mns's drains and the
helpers' gates from the design's per-um values.
"""

import argparse
import sys
import tomllib
from pathlib import Path

from ..benches import decks, saving, steady
from ..benches import waveform as wave
from ..benches.reader import ReadError, read_settings, read_table
from ..benches.runner import BenchError, corners, run_all
from ..blocks.clock_driver import table
from ..blocks.reference_chain import per_um
from ..design import DesignError, load_design
from ..models import hand
from .supply_sweep import saving_settings

COMMAND = "python3 -m ormer_bridge.studies.hand_model"
MN1 = "@n.xdut.xmn1.nsg13_lv_nmos[ide]"
L_F = "i(l.xdut.xlf.lspiral)"
K_VALUES = (0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 4.0)
# the primitives' sign-off spiral, which the K and helper study scales
L_0 = 8.03e-9


def driver_clock_net(design, load_f):
    """The driver's clk net in farads: the load, leg 1's and Mns's drains, and the helper
    gates of the zvs arrangement."""
    driver, constants = table(design, "driver"), per_um(design)
    drains = sum(driver["leg1"]) + driver["gating"]["shorting"]
    zvs = design["cells"]["clock_driver"].get("arrangement", "zvs") == "zvs"
    gates = driver["gate_n"]["helper"] + driver["gate_p"]["helper"] if zvs else 0.0
    return load_f + (drains * constants["drain_ff"] + gates * constants["gate_ff"]) * 1e-15


def study(design, out, limits):
    corner = corners(limits)["typical"]
    probe = decks.hand_wrapper("steady_probe", "typical", corner, out)
    bench = decks.hand_wrapper("saving", "typical", corner, out)
    run_all([probe, bench], jobs=2)

    settings = read_settings(probe / "steady.settings", steady.SETTINGS)
    figures = steady.figures(read_table(probe / "steady.dat"), settings)
    data = read_table(probe / "steady_probe.dat")
    for name in (MN1, L_F):
        if name not in data:
            raise ReadError(f"the probe run holds no {name}")
    time, period, count = data["time"], settings["period"], round(settings["measured_periods"])
    start, end = wave.last_periods(time, period, count)
    # Mn1's share of the discharge: its charge in the half-period centred on each falling
    # edge; outside that window it carries L_F's current, which equation (3) counts in R_eq
    clock = read_table(probe / "steady.dat")
    edges = wave.crossings(clock["time"], clock["v(clk)"], corner["vdd"] / 2)
    falling = wave.half_cycle_charges(time, data[MN1], edges, period, start, end)[1]
    if not falling:
        raise ReadError("the probe run has no falling clk edge in its measured periods")
    charge = sum(falling) / len(falling)
    peak = (wave.extreme(time, data[L_F], start, end, max)
            - wave.extreme(time, data[L_F], start, end, min)) / 2

    found = saving.figures(bench, saving_settings(bench))
    vdd, frequency = corner["vdd"], 1 / period
    c_clk = driver_clock_net(design, figures["load_pf"] * 1e-12)
    measured = charge / (c_clk * vdd)
    # Above 1, Mn1 also carries current that is no share of the clock net (crowbar with
    # Mp1), and equation (3) is evaluated at its largest alpha, 1, as a lower bound.
    alpha = hand.alpha(charge, c_clk, vdd) if measured <= 1 else 1.0
    values = hand.driver_values(design, frequency)
    rows = [
        ("C_clk of the FO4 reference (load, last stage's drains)", f"{found['c_clk_pf']:.3f} pF"),
        ("equation (1) at 2 GHz", f"{found['equation1_2g_uw'] / 1000:.2f} mW"),
        ("FO4 reference, simulated", f"{found['power_reference_2g_uw'] / 1000:.2f} mW"),
        ("hand_ratio", f"{found['hand_ratio']:.3f}"),
        ("C_clk of the driver (load, leg 1 and Mns drains, any helper gates)", f"{c_clk * 1e12:.3f} pF"),
        ("charge through Mn1 around a falling edge", f"{charge * 1e12:.3f} pC"),
        ("alpha, measured", f"{measured:.3f}"),
        ("alpha used in equation (3)", f"{alpha:.3f}"),
        ("L_F (current-sheet expression)", f"{values['l_f'] * 1e9:.2f} nH"),
        ("R_eq: spiral at 2 GHz plus switches", f"{values['r_spiral']:.2f} + "
                                                f"{values['r_switches']:.2f} = {values['r_eq']:.2f} ohm"),
        ("I_LF,max from the hand model", f"{hand.peak_current(vdd, values['l_f'], frequency, values['r_eq']) * 1e3:.2f} mA"),
        ("I_LF,max simulated (half the peak-to-peak)", f"{peak * 1e3:.2f} mA"),
        ("equation (3) at 2 GHz", f"{hand.equation3(c_clk, vdd, frequency, values['l_f'], values['r_eq'], alpha) * 1e3:.2f} mW"),
        ("driver, simulated", f"{found['power_driver_2g_uw'] / 1000:.2f} mW"),
    ]
    sweep = [(k, hand.equation3(c_clk, vdd, frequency, hand.inductance(k, L_0),
                                values["r_eq"], alpha)) for k in K_VALUES]
    return rows, sweep


def text(rows, sweep):
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = f"{'=' * width}  {'=' * value_width}"
    lines = [f".. Generated by {COMMAND}; do not edit.", "", rule,
             f"{'Quantity'.ljust(width)}  Value", rule]
    lines += [f"{name.ljust(width)}  {value}" for name, value in rows]
    lines += [rule, "", "Equation (3) with the same alpha and R_eq for L_F = K L_0, L_0 = 8.03 nH:", "",
              "=====  ==========", "K      P_in1 (mW)", "=====  =========="]
    lines += [f"{k:<5g}  {power * 1e3:.2f}" for k, power in sweep]
    lines += ["=====  ==========", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.studies.hand_model")
    parser.add_argument("--design", default="design/sg13g2/clock_driver.toml")
    parser.add_argument("--out", default="build")
    parser.add_argument("--limits", default=decks.LIMITS)
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    try:
        result = text(*study(load_design(args.design), args.out, args.limits))
    except (BenchError, ReadError, wave.WaveformError, DesignError, hand.HandModelError,
            KeyError, tomllib.TOMLDecodeError) as error:
        print(f"hand_model: {error}", file=sys.stderr)
        return 1
    Path(args.doc, "clock_driver_hand.rst").write_text(result)
    print(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
