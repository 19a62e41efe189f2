"""Capacitance and on-resistance per um of the kit's lv transistors, for sizing rules.

    python3 -m ormer_bridge.benches.devices [--design FILE] [--corner typical] [--dir FOLDER]

Three small ngspice runs at the benches' frequency: the charge per cycle into the input of
an inverter whose output drives four copies of itself, the charge per cycle into the two
drains of an inverter held off while an ideal source swings them from rail to rail, and
the drain current at VGS = VDD and a small VDS. Each is printed per um of total width.
"""

import argparse
import sys
from pathlib import Path

from ..blocks.clock_driver import fet, pair, table
from ..design import DesignError, load_design
from ..kits import KitError
from ..layout.cell import SizeError
from . import waveform as wave
from .reader import ReadError, read_table, read_values
from .runner import BenchError, corners, model_lines, run

LIMITS = "signoff/clock_driver.limits.toml"
NMOS_WIDTH = 10.0
FANOUT = 4
SMALL_VDS = 0.05


def device_line(name, d, g, s, b, size):
    return f"X{name} {d} {g} {s} {b} {size['model']} w={size['w']}u l={size['l']}u ng={size['ng']}"


def inverter_lines(name, node_in, node_out, stage):
    return [device_line(name + "N", node_out, node_in, "0", "0", stage["nmos"]),
            device_line(name + "P", node_out, node_in, "vdd", "vdd", stage["pmos"])]


def switching_deck(design, corner, frequency):
    """Input charge of a loaded inverter, and drain charge of an inverter held off."""
    ratio = table(design, "reference_chain")["pmos_ratio"]
    stage = pair(design, [NMOS_WIDTH, NMOS_WIDTH * ratio], "probe inverter")
    period = 1 / frequency
    edge = table(design, "benches")["input_edge"]
    lines = ["* input and drain charge per cycle of an sg13_lv inverter",
             *model_lines(corner),
             "Vdd vdd 0 dc {vdd}",
             f"Vin in 0 pulse(0 {{vdd}} {period / 4:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})",
             f"Vdrain drain 0 pulse(0 {{vdd}} {period / 4:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})",
             *inverter_lines("I", "in", "out", stage)]
    for copy in range(FANOUT):
        lines += inverter_lines(f"L{copy}", "out", f"load{copy}", stage)
    lines += [device_line("DN", "drain", "0", "0", "0", stage["nmos"]),
              device_line("DP", "drain", "vdd", "vdd", "vdd", stage["pmos"]),
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1p {6 * period:g} 0 1p",
              "wrdata switching.dat v(in) v(drain) i(vin) i(vdrain)",
              ".endc",
              ".end", ""]
    return "\n".join(lines), stage


def resistance_deck(design, corner):
    ratio = table(design, "reference_chain")["pmos_ratio"]
    nmos = fet(design, "nmos", NMOS_WIDTH, "probe nmos")
    pmos = fet(design, "pmos", NMOS_WIDTH * ratio, "probe pmos")
    lines = ["* drain current at VGS = VDD and a small VDS",
             *model_lines(corner),
             "Vdd vdd 0 dc {vdd}",
             f"Vn dn 0 dc {SMALL_VDS:g}",
             f"Vp dp vdd dc {-SMALL_VDS:g}",
             device_line("N", "dn", "vdd", "0", "0", nmos),
             device_line("P", "dp", "0", "vdd", "vdd", pmos),
             ".control",
             "op",
             "let current_n = i(vn)",
             "let current_p = i(vp)",
             "print current_n current_p",
             ".endc",
             ".end", ""]
    return "\n".join(lines), nmos, pmos


def measure(design, corner_name, folder, limits=LIMITS):
    corner = corners(limits).get(corner_name)
    if corner is None:
        raise BenchError(f"corner '{corner_name}' is not in {limits}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = table(design, "benches")["frequency"]
    period = 1 / frequency
    vdd = corner["vdd"]

    text, stage = switching_deck(design, corner, frequency)
    (folder / "switching.sp").write_text(text)
    run(folder, "switching.sp")
    data = read_table(folder / "switching.dat")
    time = data["time"]
    start, end = wave.last_periods(time, period, 4)
    width = stage["nmos"]["width"] + stage["pmos"]["width"]
    result = {}
    for name, voltage, current in (("gate_ff", "v(in)", "i(vin)"), ("drain_ff", "v(drain)", "i(vdrain)")):
        edges = wave.crossings(time, data[voltage], vdd / 2)
        # the source's current is negative into the node it drives
        charge = wave.switched_capacitance(time, -data[current], edges, period, start, end, vdd)
        result[name] = charge * 1e15 / width

    text, nmos, pmos = resistance_deck(design, corner)
    (folder / "resistance.sp").write_text(text)
    output = run(folder, "resistance.sp")
    currents = read_values(output, ["current_n", "current_p"], "the operating point")
    result["nmos_on_ohm_um"] = SMALL_VDS / abs(currents["current_n"]) * nmos["width"]
    result["pmos_on_ohm_um"] = SMALL_VDS / abs(currents["current_p"]) * pmos["width"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.benches.devices")
    parser.add_argument("--design", default="design/sg13g2/clock_driver.toml")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--dir", default="build/devices")
    args = parser.parse_args(argv)
    try:
        values = measure(load_design(args.design), args.corner, args.dir, args.limits)
    except (BenchError, ReadError, wave.WaveformError, DesignError, KitError, SizeError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
