"""Switched capacitance of the clock load: charge per cycle into clk at 2 GHz, over VDD.

ngspice drives clk of the extracted load from an ideal full-swing pulse source and feeds
vdd_sink from its own source. Over each of the last whole periods the charge into clk is
integrated separately for the half-period that holds the rising edge and for the one that
holds the falling edge, and the capacitance is half their difference over VDD, so that a
steady leakage cancels. The hand estimate adds the gate capacitance of the sinks, from
single-device AC runs, to the wiring capacitance of the mesh from Magic's coefficients.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..design import DesignError, load_design
from ..kits import KitError
from ..layout.cell import SizeError
from .spice_text import logical_lines

MINIMUM_PF = 2.0
FREQUENCY = 2e9
EDGE = 25e-12
EDGE_DELAY = 10e-12
CYCLES = 8
MEASURED = 4
SETTLE_TOLERANCE = 0.01
HAND_TOLERANCE = 0.10
AC_FREQUENCY = 1e8
NGSPICE_SECONDS = 900
PORTS = ("clk", "vdd_sink", "vss")
CORNERS = {
    "typical": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
}
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# Magic's layer groups whose nominal area and fringe capacitance the hand estimate reads
COEFFICIENT_LAYERS = {"metal2": "allm2", "metal3": "allm3", "metal4": "allm4", "metal5": "allm5"}


class LoadCapError(Exception):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LoadCapError("$PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2", "libs.tech")
    if not folder.is_dir():
        raise LoadCapError(f"{folder} does not exist, so the kit's models cannot be read")
    return folder


def corner_values(corner):
    if corner not in CORNERS:
        raise LoadCapError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    return CORNERS[corner]


def model_lines(corner):
    values = corner_values(corner)
    models = kit_folder() / "ngspice" / "models"
    return [f'.lib "{models / "cornerMOSlv.lib"}" {values["mos"]}',
            f'.lib "{models / "cornerRES.lib"}" {values["res"]}',
            f'.lib "{models / "cornerCAP.lib"}" {values["cap"]}',
            f".temp {values['temp']}"]


def subcircuit_ports(text, cell):
    """Ports of the cell's subcircuit, which must be exactly clk, vdd_sink and vss."""
    found = None
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            if found is not None:
                raise LoadCapError(f"the netlist defines {cell} twice")
            found = [token.lower() for token in tokens[2:] if "=" not in token]
    if found is None:
        raise LoadCapError(f"the netlist has no subcircuit {cell}")
    if sorted(found) != sorted(PORTS):
        raise LoadCapError(f"{cell} has ports {' '.join(found)}, not {' '.join(PORTS)}")
    return found


def windows():
    """Rising and falling half-period windows of each measured cycle, in seconds."""
    period = 1 / FREQUENCY
    return [(cycle, cycle * period, (cycle + 0.5) * period, (cycle + 1) * period)
            for cycle in range(CYCLES - MEASURED, CYCLES)]


def write_deck(folder, netlist, cell, ports, corner):
    values = corner_values(corner)
    vdd = values["vdd"]
    period = 1 / FREQUENCY
    nodes = {"clk": "clk", "vdd_sink": "vdd_sink", "vss": "0"}
    lines = [f"* load_cap: charge per cycle into clk of {cell} at {FREQUENCY / 1e9:g} GHz",
             *model_lines(corner),
             f'.include "{Path(netlist).resolve()}"',
             "",
             f"Xload {' '.join(nodes[port] for port in ports)} {cell}",
             f"Vsink vdd_sink 0 dc {vdd:g}",
             "",
             "* each edge starts just after a half-period boundary, so that every window holds",
             "* one edge and all the settling after it",
             f"Vclk clk 0 pulse(0 {vdd:g} {EDGE_DELAY:g} {EDGE:g} {EDGE:g} "
             f"{period / 2 - EDGE:g} {period:g})",
             "",
             f".tran {EDGE / 25:g} {CYCLES * period:g}"]
    for cycle, start, middle, end in windows():
        lines.append(f".meas tran q_rise_{cycle} integ i(vclk) from={start:g} to={middle:g}")
        lines.append(f".meas tran q_fall_{cycle} integ i(vclk) from={middle:g} to={end:g}")
    lines += [".end", ""]
    deck = folder / "load_cap.sp"
    deck.write_text("\n".join(lines))
    return deck


def spiceinit(folder):
    """The kit's .spiceinit beside the deck, limited to one thread."""
    source = kit_folder() / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise LoadCapError(f"the kit's {source} does not exist")
    shutil.copyfile(source, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as file:
        file.write("\nset num_threads=1\n")


def run_ngspice(folder, deck):
    spiceinit(folder)
    log = folder / (deck.stem + ".log")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                   text=True, stdin=subprocess.DEVNULL, timeout=NGSPICE_SECONDS,
                                   env=environment)
    except FileNotFoundError as error:
        raise LoadCapError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise LoadCapError(f"ngspice did not finish within {NGSPICE_SECONDS} s") from error
    output = completed.stdout + completed.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    if completed.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {completed.returncode}"
        raise LoadCapError(f"ngspice failed ({first}); log {log}")
    return output


def parse_measures(output, names):
    """The named measurements, each printed once as a number."""
    values = {}
    for line in output.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in values:
            raise LoadCapError(f"ngspice printed {name} twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise LoadCapError(f"ngspice printed '{line.strip()}', which is no number") from None
        if not math.isfinite(value):
            raise LoadCapError(f"ngspice printed '{line.strip()}'")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise LoadCapError(f"ngspice printed no {', '.join(missing)}")
    return values


def cycle_capacitances(values, vdd):
    """Capacitance of each measured cycle in pF; the source's current is negative into clk."""
    result = []
    for cycle, *_ in windows():
        rise, fall = -values[f"q_rise_{cycle}"], -values[f"q_fall_{cycle}"]
        result.append((rise - fall) / 2 / vdd * 1e12)
    return result


def settled(capacitances):
    """Mean of the cycles, once they agree within the settling tolerance."""
    if not capacitances:
        raise LoadCapError("no cycle was measured")
    mean = sum(capacitances) / len(capacitances)
    if not mean > 0:
        raise LoadCapError(f"the charge per cycle gives {mean:g} pF, which is not positive")
    spread = (max(capacitances) - min(capacitances)) / mean
    if spread > SETTLE_TOLERANCE:
        listed = ", ".join(f"{value:.4g}" for value in capacitances)
        raise LoadCapError(f"the cycles differ by {spread:.1%} ({listed} pF), more than "
                           f"{SETTLE_TOLERANCE:.0%}, so the run has not settled")
    return mean


def check(value, minimum=MINIMUM_PF):
    if not math.isfinite(value) or value < minimum:
        raise LoadCapError(f"load_pf = {value:.4g} is below the minimum of {minimum:g} pF")
    return value


def measure(netlist, cell, corner, folder):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LoadCapError(f"netlist {netlist} does not exist")
    ports = subcircuit_ports(netlist.read_text(), cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, netlist, cell, ports, corner)
    output = run_ngspice(folder, deck)
    names = [f"q_{edge}_{cycle}" for cycle, *_ in windows() for edge in ("rise", "fall")]
    values = parse_measures(output, names)
    return settled(cycle_capacitances(values, corner_values(corner)["vdd"]))


# Hand estimate

def gate_capacitance(kind, length_um, corner, folder):
    """Gate capacitance per um of width (fF/um), from AC runs of one 10 um finger.

    Returns the mean of Cgg over the gate swing with source, drain and bulk on the rail
    the device conducts from, and Cgd with the device off, which the inverter's Miller
    effect counts once more because its drain swings the other way.
    """
    values = corner_values(corner)
    vdd = values["vdd"]
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
    rail = "0" if kind == "nmos" else "rail"
    steps = 12
    lines = [f"* gate capacitance of one {kind} finger, L = {length_um:g} um",
             *model_lines(corner),
             f"Vrail rail 0 dc {vdd:g}",
             "Vg g 0 dc 0 ac 1",
             f"Vd d {rail} dc 0",
             "* one finger with pre_layout=0, as Magic extracts every finger",
             f"Xdevice d g {rail} {rail} {model} w=10u l={length_um:g}u ng=1 m=1 pre_layout=0",
             ".control",
             "let gate = 0",
             f"while gate le {steps}",
             f"  alter vg dc = {vdd:g} * gate / {steps}",
             f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
             f"  let cgg = imag(-i(vg)) / (2 * pi * {AC_FREQUENCY:g}) / 10",
             f"  let cgd = imag(i(vd)) / (2 * pi * {AC_FREQUENCY:g}) / 10",
             "  echo cgg_$&gate = $&cgg",
             "  echo cgd_$&gate = $&cgd",
             "  let gate = gate + 1",
             "end",
             ".endc",
             ".end", ""]
    deck = folder / f"gate_{kind}.sp"
    deck.write_text("\n".join(lines))
    output = run_ngspice(folder, deck)
    names = [f"cg{part}_{step}" for step in range(steps + 1) for part in ("g", "d")]
    found = parse_measures(output, names)
    cgg = [found[f"cgg_{step}"] * 1e15 for step in range(steps + 1)]
    off = 0 if kind == "nmos" else steps
    mean = (sum(cgg) - (cgg[0] + cgg[-1]) / 2) / steps
    return {"cgg": mean, "cgd_off": found[f"cgd_{off}"] * 1e15}


def wiring_capacitance(cell, kit_dir):
    """Capacitance (fF) to substrate of the mesh, its taps and the sinks' input buses."""
    import klayout.db as kdb

    coefficients = extraction_coefficients(kit_dir / "magic" / "ihp-sg13g2-extract.tech")
    total = 0.0
    for layer, boxes in cell.clk_boxes.items():
        region = kdb.Region()
        for box in boxes:
            region.insert(kdb.Box(box.x1, box.y1, box.x2, box.y2))
        region.merge()
        area = region.area() * 1e-6
        perimeter = region.perimeter() * 1e-3
        area_cap, fringe = coefficients[COEFFICIENT_LAYERS[layer]]
        total += (area * area_cap + perimeter * fringe) * 1e-3
    return total


def extraction_coefficients(path):
    """Area and perimeter capacitance to substrate of each metal in the nominal style."""
    if not path.is_file():
        raise LoadCapError(f"Magic's extraction rules {path} do not exist")
    area, fringe = {}, {}
    section = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            section = " ".join(words[1:])
        if section != "()" or len(words) != 4:
            continue
        if words[0] not in ("defaultareacap", "defaultperimeter"):
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise LoadCapError(f"{path}: unreadable value in '{line.strip()}'") from None
        (area if words[0] == "defaultareacap" else fringe)[words[1]] = value
    missing = [layer for layer in COEFFICIENT_LAYERS.values()
               if layer not in area or layer not in fringe]
    if missing:
        raise LoadCapError(f"{path} gives no nominal area or fringe capacitance for "
                           f"{', '.join(missing)}")
    return {layer: (area[layer], fringe[layer]) for layer in area if layer in fringe}


def hand_estimate(design, name="sink_load", corner="typical", folder=None):
    """Switched capacitance at clk in pF from the sizes: sink gates and clk wiring."""
    from ..blocks import sink_load

    folder = Path(folder or Path("build", "load_cap", f"{name}-hand"))
    folder.mkdir(parents=True, exist_ok=True)
    size = sink_load.sizes(design, name)
    length = size["length"] / 1000
    gate = 0.0
    for kind in ("nmos", "pmos"):
        per_um = gate_capacitance(kind, length, corner, folder)
        width = size[f"{kind}_width"] / 1000 * size["sinks"]
        gate += width * (per_um["cgg"] + per_um["cgd_off"])
    cell = sink_load.layout(design, name)
    wiring = wiring_capacitance(cell, kit_folder())
    return {"gate_pf": gate / 1000, "wiring_pf": wiring / 1000, "hand_pf": (gate + wiring) / 1000}


def compare(measured, hand, tolerance=HAND_TOLERANCE):
    error = (hand - measured) / measured
    if not math.isfinite(error) or abs(error) > tolerance:
        raise LoadCapError(f"the hand estimate {hand:.4g} pF is {error:+.1%} from the measured "
                           f"{measured:.4g} pF, outside {tolerance:.0%}")
    return error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.measure.load_cap")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", default="sink_load")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--run-dir", help="folder for the deck and its log "
                        "(default build/load_cap/CELL-CORNER)")
    parser.add_argument("--hand", metavar="DESIGN",
                        help="also compare with the hand estimate from this design file")
    args = parser.parse_args(argv)
    folder = Path(args.run_dir or Path("build", "load_cap", f"{args.cell}-{args.corner}"))
    try:
        value = measure(args.netlist, args.cell, args.corner, folder)
        print(f"load_pf = {value:.4f}")
        if args.hand:
            estimate = hand_estimate(load_design(args.hand), args.cell, args.corner,
                                     folder / "hand")
            print(f"hand_gate_pf = {estimate['gate_pf']:.4f}")
            print(f"hand_wiring_pf = {estimate['wiring_pf']:.4f}")
            print(f"hand_pf = {estimate['hand_pf']:.4f}")
            print(f"hand_error_pct = {100 * (estimate['hand_pf'] - value) / value:.2f}")
        check(value)
        if args.hand:
            compare(value, estimate["hand_pf"])
    except (LoadCapError, DesignError, KitError, SizeError) as error:
        print(f"load_cap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
