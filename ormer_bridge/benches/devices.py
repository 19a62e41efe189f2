"""Capacitance and on-resistance per um of the kit's lv transistors, for sizing rules.

    python3 -m ormer_bridge.benches.devices --design FILE --dir FOLDER [--corner typical]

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
from ..render import render
from . import waveform as wave
from .reader import ReadError, read_table, read_values
from .runner import BenchError, corners, model_lines, run

LIMITS = "signoff/clock_driver.limits.toml"
NMOS_WIDTH = 10.0
FANOUT = 4
SMALL_VDS = 0.05


def switching_deck(design, corner, frequency):
    """Input charge of a loaded inverter, and drain charge of an inverter held off."""
    ratio = table(design, "reference_chain")["pmos_ratio"]
    stage = pair(design, [NMOS_WIDTH, NMOS_WIDTH * ratio], "probe inverter")
    period = 1 / frequency
    edge = table(design, "benches")["input_edge"]
    text = render("benches/devices_switching.sp.j2", stage=stage, fanout=FANOUT,
                  models=model_lines(corner, kit=design["kit_module"]), first=f"{period / 4:g}",
                  edge=f"{edge:g}", width=f"{period / 2 - edge:g}", period=f"{period:g}",
                  stop=f"{6 * period:g}")
    return text, stage


def resistance_deck(design, corner):
    ratio = table(design, "reference_chain")["pmos_ratio"]
    nmos = fet(design, "nmos", NMOS_WIDTH, "probe nmos")
    pmos = fet(design, "pmos", NMOS_WIDTH * ratio, "probe pmos")
    text = render("benches/devices_resistance.sp.j2", nmos=nmos, pmos=pmos,
                  models=model_lines(corner, kit=design["kit_module"]), vds=f"{SMALL_VDS:g}")
    return text, nmos, pmos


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
    run(folder, "switching.sp", kit=design["kit_module"])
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
    output = run(folder, "resistance.sp", kit=design["kit_module"])
    currents = read_values(output, ["current_n", "current_p"], "the operating point")
    result["nmos_on_ohm_um"] = SMALL_VDS / abs(currents["current_n"]) * nmos["width"]
    result["pmos_on_ohm_um"] = SMALL_VDS / abs(currents["current_p"]) * pmos["width"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.benches.devices")
    parser.add_argument("--design", required=True, help="the driver's design file")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--dir", required=True, help="run folder")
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
