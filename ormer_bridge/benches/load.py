"""Switched capacitance of the clock load: charge per cycle into clk at 2 GHz, over VDD.

ngspice drives clk of the load from an ideal full-swing pulse source and feeds vdd_sink
from its own source. Over each of the last whole periods the charge into clk is integrated
separately for the half-period that holds the rising edge and for the one that holds the
falling edge, and the capacitance is half their difference over VDD, so that a steady
leakage cancels. The result must lie within a narrow window around a hand estimate of the
same view (schematic or extracted), so that a lost sink device fails: the estimate adds the
gate capacitance of the sinks, from single-device AC runs of the devices as that view
writes them, to the wiring capacitance of the mesh from Magic's coefficients.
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
from ..spice import logical_lines

MINIMUM_PF = 2.0
FREQUENCY = 2e9
EDGE = 25e-12
EDGE_DELAY = 10e-12
CYCLES = 8
MEASURED = 4
SETTLE_TOLERANCE = 0.01
HAND_TOLERANCE = 0.05
AC_FREQUENCY = 1e8
NGSPICE_SECONDS = 900
PORTS = ("clk", "vdd_sink", "vss")
CORNERS = {
    "typical": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2, "temp": 27},
}
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# ngspice drops a capacitor or resistor without a value with no more than a warning, and
# goes on with the rest of the netlist; every warning therefore fails
WARNING_LINE = re.compile(r"^\s*warning\b|is not a valid \w+ instance line|"
                          r"could not find a valid modelname|unknown (subckt|model)",
                          re.IGNORECASE)

# Views of the load, told apart by the kit's pre_layout switch: the schematic leaves it at
# the kit's default of 1, and Magic writes pre_layout=0 on every finger it extracts
VIEWS = {"schematic": 1, "extracted": 0}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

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


def subcircuit_lines(text, cell):
    """Logical lines inside the cell's subcircuit."""
    body, inside = [], False
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    if inside:
        raise LoadCapError(f"the subcircuit {cell} has no .ends")
    raise LoadCapError(f"the netlist has no subcircuit {cell}")


def netlist_view(text, cell, view=None):
    """The view the cell's netlist holds, from the pre_layout of its kit MOS devices.

    A device without pre_layout runs at the kit's default of 1. With view given, the
    netlist must hold that view.
    """
    found = {}
    for line in subcircuit_lines(text, cell):
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional or positional[-1].lower() not in MOS_MODELS:
            continue
        setting = "1"
        for token in tokens[1:]:
            key, _, value = token.partition("=")
            if key.lower() == "pre_layout":
                setting = value
        try:
            level = float(setting)
        except ValueError:
            level = None
        if level not in VIEWS.values():
            raise LoadCapError(f"{tokens[0]} has pre_layout={setting}, which is neither 0 nor 1")
        found.setdefault(int(level), tokens[0])
    if not found:
        raise LoadCapError(f"{cell} holds no kit MOS device, so its view cannot be told")
    if len(found) > 1:
        raise LoadCapError(f"{cell} mixes devices at pre_layout=0 ({found[0]}) and pre_layout=1 "
                           f"({found[1]}), so it is neither the schematic nor the extracted view")
    detected = next(name for name, level in VIEWS.items() if level in found)
    if view is not None and view != detected:
        raise LoadCapError(f"{cell} is the {detected} view (pre_layout={VIEWS[detected]} on "
                           f"{found[VIEWS[detected]]}), not the {view} view")
    return detected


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


def simulator_problem(output, returncode):
    """What makes an ngspice run unusable: an error, a warning or a bad exit; else None."""
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    if returncode != 0 or errors:
        return f"ngspice failed ({errors[0] if errors else f'exit {returncode}'})"
    warnings = [line.strip() for line in output.splitlines() if WARNING_LINE.search(line)]
    if warnings:
        more = f" and {len(warnings) - 1} more" if len(warnings) > 1 else ""
        return f"ngspice warned '{warnings[0]}'{more}"
    return None


def run_ngspice(folder, deck):
    spiceinit(folder)
    log = folder / (deck.stem + ".log")
    log.unlink(missing_ok=True)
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
    problem = simulator_problem(output, completed.returncode)
    if problem:
        raise LoadCapError(f"{problem}; log {log}")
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

def gate_capacitance(kind, width_um, length_um, fingers, pre_layout, corner, folder):
    """Gate capacitance per um of width (fF/um), from AC runs of one device.

    Returns the mean of Cgg over the gate swing with source, drain and bulk on the rail
    the device conducts from, and Cgd with the device off, which the inverter's Miller
    effect counts once more because its drain swings the other way. The kit's model adds
    a share for each device on top of that for each finger, so the device is run exactly
    as the view writes it.
    """
    values = corner_values(corner)
    vdd = values["vdd"]
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[kind]
    rail = "0" if kind == "nmos" else "rail"
    steps = 12
    scale = f"(2 * pi * {AC_FREQUENCY:g}) / {width_um:g}"
    lines = [f"* gate capacitance of one {kind}, W = {width_um:g} um in {fingers} fingers, "
             f"L = {length_um:g} um, pre_layout = {pre_layout}",
             *model_lines(corner),
             f"Vrail rail 0 dc {vdd:g}",
             "Vg g 0 dc 0 ac 1",
             f"Vd d {rail} dc 0",
             f"Xdevice d g {rail} {rail} {model} w={width_um:g}u l={length_um:g}u ng={fingers} "
             f"m=1 pre_layout={pre_layout}",
             ".control",
             "let gate = 0",
             f"while gate le {steps}",
             f"  alter vg dc = {vdd:g} * gate / {steps}",
             f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
             f"  let cgg = imag(-i(vg)) / {scale}",
             f"  let cgd = imag(i(vd)) / {scale}",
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


def sink_devices(size, kind, view):
    """Width (um), finger count and number of the sink devices of one kind in a view."""
    groups = size["groups"]
    if view == "schematic":
        width = size[f"{kind}_width"] / groups / 1000
        return width, size[f"{kind}_fingers"], size["sinks"] * groups
    if view == "extracted":
        count = size["sinks"] * groups * size[f"{kind}_fingers"]
        return size[f"{kind}_finger"] / 1000, 1, count
    raise LoadCapError(f"view '{view}' is not one of {', '.join(VIEWS)}")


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


def hand_estimate(design, view, name="sink_load", corner="typical", folder=None):
    """Switched capacitance at clk in pF from the sizes: sink gates, and clk wiring when
    extracted."""
    from ..blocks import sink_load

    if view not in VIEWS:
        raise LoadCapError(f"view '{view}' is not one of {', '.join(VIEWS)}")
    cell = design["cells"].get(name)
    if not isinstance(cell, dict) or cell.get("generator") != "sink_load":
        raise LoadCapError(f"{design['path']} has no sink_load cell named {name}")
    folder = Path(folder or Path("build", "load_cap", f"{name}-hand-{view}"))
    folder.mkdir(parents=True, exist_ok=True)
    size = sink_load.sizes(design, name)
    length = size["length"] / 1000
    gate = 0.0
    for kind in ("nmos", "pmos"):
        width, fingers, count = sink_devices(size, kind, view)
        per_um = gate_capacitance(kind, width, length, fingers, VIEWS[view], corner, folder)
        gate += count * width * (per_um["cgg"] + per_um["cgd_off"])
    wiring = 0.0
    if view == "extracted":
        wiring = wiring_capacitance(sink_load.layout(design, name), kit_folder())
    return {"gate_pf": gate / 1000, "wiring_pf": wiring / 1000, "hand_pf": (gate + wiring) / 1000}


def window(hand, tolerance=HAND_TOLERANCE):
    return hand * (1 - tolerance), hand * (1 + tolerance)


def compare(measured, hand, tolerance=HAND_TOLERANCE):
    """Deviation of the measurement from the hand figure, which must be within tolerance."""
    deviation = (measured - hand) / hand
    if not math.isfinite(deviation) or abs(deviation) > tolerance:
        low, high = window(hand, tolerance)
        raise LoadCapError(f"load_pf = {measured:.4g} is {deviation:+.2%} from the hand estimate "
                           f"of {hand:.4g} pF, outside {low:.4g} to {high:.4g} pF "
                           f"(within {tolerance:.0%})")
    return deviation


def judge(measured, hand):
    """Every bound the measurement breaks, the minimum and the hand window."""
    problems = []
    for bound in (lambda: check(measured), lambda: compare(measured, hand)):
        try:
            bound()
        except LoadCapError as error:
            problems.append(str(error))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.benches.load")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--design", required=True,
                        help="design file whose sizes give the hand estimate")
    parser.add_argument("--cell", default="sink_load")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--view", choices=VIEWS,
                        help="view the netlist must hold (default: told by its pre_layout values)")
    parser.add_argument("--run-dir", help="folder for the decks and their logs "
                        "(default build/load_cap/CELL-VIEW-CORNER)")
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise LoadCapError(f"netlist {netlist} does not exist")
        view = netlist_view(netlist.read_text(), args.cell, args.view)
        folder = Path(args.run_dir or
                      Path("build", "load_cap", f"{args.cell}-{view}-{args.corner}"))
        design = load_design(args.design)
        value = measure(netlist, args.cell, args.corner, folder)
        print(f"view = {view}")
        print(f"load_pf = {value:.4f}")
        estimate = hand_estimate(design, view, args.cell, args.corner, folder / "hand")
        hand = estimate["hand_pf"]
        low, high = window(hand)
        print(f"hand_gate_pf = {estimate['gate_pf']:.4f}")
        print(f"hand_wiring_pf = {estimate['wiring_pf']:.4f}")
        print(f"hand_pf = {hand:.4f}")
        print(f"window_pf = {low:.4f} to {high:.4f}")
        print(f"load_from_hand_pct = {100 * (value - hand) / hand:+.2f}")
        problems = judge(value, hand)
    except (LoadCapError, DesignError, KitError, SizeError) as error:
        problems = [str(error)]
    for problem in problems:
        print(f"load_cap: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
