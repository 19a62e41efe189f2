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
import sys
from pathlib import Path

from ..design import DesignError, load_design
from ..kits import KitError, pdk_path
from ..layout.cell import SizeError
from ..render import render
from ..spice import SpiceError, logical_lines
from .reader import ReadError, read_values
from .runner import BenchError, kit_of, make_corner, model_lines, run

MINIMUM_PF = 2.0
FREQUENCY = 2e9
EDGE = 25e-12
EDGE_DELAY = 10e-12
CYCLES = 8
MEASURED = 4
SETTLE_TOLERANCE = 0.01
HAND_TOLERANCE = 0.05
AC_FREQUENCY = 1e8
GATE_STEPS = 12
NGSPICE_SECONDS = 900
PORTS = ("clk", "vdd_sink", "vss")
CORNERS = {
    "typical": {"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27.0},
}

# Views of the load, told apart by the kit's pre_layout switch: the schematic leaves it at
# the kit's default of 1, and Magic writes pre_layout=0 on every finger it extracts
VIEWS = {"schematic": 1, "extracted": 0}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Magic's layer groups whose nominal area and fringe capacitance the hand estimate reads
COEFFICIENT_LAYERS = {"metal2": "allm2", "metal3": "allm3", "metal4": "allm4", "metal5": "allm5"}


class LoadCapError(BenchError):
    pass


def corner_values(corner):
    """The values of a named corner, or of a corner given as a table of its values."""
    if isinstance(corner, dict):
        try:
            return make_corner(**corner)
        except (BenchError, TypeError) as error:
            raise LoadCapError(f"corner {corner}: {error}") from None
    if corner not in CORNERS:
        raise LoadCapError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    return CORNERS[corner]


def netlist_lines(text):
    try:
        return logical_lines(text)
    except SpiceError as error:
        raise LoadCapError(f"the netlist's {error}") from None


def subcircuit_lines(text, cell):
    """Logical lines inside the cell's subcircuit."""
    body, inside = [], False
    for line in netlist_lines(text):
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
    for line in netlist_lines(text):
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


def write_deck(folder, netlist, cell, ports, corner, kit=None):
    values = corner_values(corner)
    period = 1 / FREQUENCY
    nodes = {"clk": "clk", "vdd_sink": "vdd_sink", "vss": "0"}
    text = render("benches/load_cap.sp.j2", cell=cell, ghz=f"{FREQUENCY / 1e9:g}",
                  models=model_lines(values, kit=kit), netlist=Path(netlist).resolve(),
                  nodes=" ".join(nodes[port] for port in ports), vdd=f"{values['vdd']:g}",
                  delay=f"{EDGE_DELAY:g}", edge=f"{EDGE:g}", width=f"{period / 2 - EDGE:g}",
                  period=f"{period:g}", step=f"{EDGE / 25:g}", stop=f"{CYCLES * period:g}",
                  windows=[{"cycle": cycle, "start": f"{start:g}", "middle": f"{middle:g}",
                            "end": f"{end:g}"} for cycle, start, middle, end in windows()])
    deck = folder / "load_cap.sp"
    deck.write_text(text)
    return deck


def simulate(folder, deck, kit=None):
    """ngspice on a deck of the folder, through the one runner."""
    try:
        return run(folder, deck.name, NGSPICE_SECONDS, kit)
    except BenchError as error:
        raise LoadCapError(str(error)) from None


def parse_measures(output, names):
    """The named measurements, each printed once as a number."""
    try:
        return read_values(output, names, "ngspice", "printed")
    except ReadError as error:
        raise LoadCapError(str(error)) from None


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


def measure(netlist, cell, corner, folder, kit=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LoadCapError(f"netlist {netlist} does not exist")
    ports = subcircuit_ports(netlist.read_text(), cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, netlist, cell, ports, corner, kit)
    output = simulate(folder, deck, kit)
    names = [f"q_{edge}_{cycle}" for cycle, *_ in windows() for edge in ("rise", "fall")]
    values = parse_measures(output, names)
    return settled(cycle_capacitances(values, corner_values(corner)["vdd"]))


# Hand estimate

def gate_capacitance(kind, width_um, length_um, fingers, pre_layout, corner, folder, kit=None):
    """Gate capacitance per um of width (fF/um), from AC runs of one device.

    Returns the mean of Cgg over the gate swing with source, drain and bulk on the rail
    the device conducts from, and Cgd with the device off, which the inverter's Miller
    effect counts once more because its drain swings the other way. The kit's model adds
    a share for each device on top of that for each finger, so the device is run exactly
    as the view writes it.
    """
    values = corner_values(corner)
    text = render("benches/load_gate.sp.j2", kind=kind, model=kit_of(kit).DEVICES[kind]["model"],
                  width=f"{width_um:g}", length=f"{length_um:g}", fingers=fingers,
                  pre_layout=pre_layout, models=model_lines(values, kit=kit),
                  vdd=f"{values['vdd']:g}", rail="0" if kind == "nmos" else "rail",
                  steps=GATE_STEPS, frequency=f"{AC_FREQUENCY:g}")
    deck = folder / f"gate_{kind}.sp"
    deck.write_text(text)
    output = simulate(folder, deck, kit)
    steps = GATE_STEPS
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


def wiring_capacitance(cell, kit):
    """Capacitance (fF) to substrate of the mesh, its taps and the sinks' input buses."""
    import klayout.db as kdb

    try:
        rules = pdk_path(kit.MAGIC_EXTRACT_TECH)
    except KitError as error:
        raise LoadCapError(str(error)) from None
    coefficients = extraction_coefficients(rules)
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


def hand_estimate(design, view, name="sink_load", corner="typical", *, folder):
    """Switched capacitance at clk in pF from the sizes: sink gates, and clk wiring when
    extracted."""
    from ..blocks import sink_load

    if view not in VIEWS:
        raise LoadCapError(f"view '{view}' is not one of {', '.join(VIEWS)}")
    cell = design["cells"].get(name)
    if not isinstance(cell, dict) or cell.get("generator") != "sink_load":
        raise LoadCapError(f"{design['path']} has no sink_load cell named {name}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = design["kit_module"]
    size = sink_load.sizes(design, name)
    length = size["length"] / 1000
    gate = 0.0
    for kind in ("nmos", "pmos"):
        width, fingers, count = sink_devices(size, kind, view)
        per_um = gate_capacitance(kind, width, length, fingers, VIEWS[view], corner, folder, kit)
        gate += count * width * (per_um["cgg"] + per_um["cgd_off"])
    wiring = 0.0
    if view == "extracted":
        wiring = wiring_capacitance(sink_load.layout(design, name), kit)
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
    parser.add_argument("--run-dir", required=True, help="folder for the decks and their logs")
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise LoadCapError(f"netlist {netlist} does not exist")
        view = netlist_view(netlist.read_text(), args.cell, args.view)
        folder = Path(args.run_dir)
        design = load_design(args.design)
        value = measure(netlist, args.cell, args.corner, folder, design["kit_module"])
        print(f"view = {view}")
        print(f"load_pf = {value:.4f}")
        estimate = hand_estimate(design, view, args.cell, args.corner, folder=folder / "hand")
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
