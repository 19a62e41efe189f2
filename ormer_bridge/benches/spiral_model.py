"""Sign-off bench spiral_model: the spiral cell as signed off against Magic's extraction of it.

ngspice simulates the spiral cell exactly as $SIGNOFF_NETLIST gives it, for the DC resistance
from LA to LB and the low-frequency capacitance of LA and LB tied together to vss. Beside it,
the cell less its inductor2 instance gives the capacitance written out at each terminal, and
the instance alone gives its own capacitance as placed and with cox=1. The winding's
capacitance must be counted exactly once, by the instance or by the capacitors beside it.
Magic extracts the spiral's GDS in the extraction style of the corner, and the bench prints
each value and the ratios of the cell over the extraction.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..extract import spiral_extract
from ..extract.spiral_extract import ExtractionError
from ..kits import KitError, load_kit
from ..render import render
from ..spice import SpiceError, logical_lines, spice_value
from .reader import ReadError, read_values
from .runner import BenchError, run

CORNER_STYLES = {"typ": "typical", "wcs": "wcs", "bcs": "bcs"}
NOMINAL_TEMP = 27
AC_FREQUENCY = 1e6
NGSPICE_SECONDS = 300
PORTS = ("la", "lb", "vss")
MODEL = "inductor2"
MODEL_PARAMETERS = ("w", "s", "d", "nr_r")
TWO_NODE_ELEMENTS = "crl"
LIBRARY_LINE = re.compile(r"\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
NAMES = ("r_cell", "r_instance", "c_cell", "c_instance", "c_oxide", "c_beside_la", "c_beside_lb")
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")

# A winding counted once by explicit capacitors holds between 2/3 and 3/2 of the model's
# C_ox/2 at each terminal. The composed netlist's capacitors (Magic's typical figure) hold
# 1.05 to 1.28 times it over the three corners, a missing one 0 and a doubled one over 2.
ONCE_WINDOW = (2 / 3, 1.5)
# the instance's share of its cox=1 capacitance read as none or all of it
OFF_SHARE = 0.01
# capacitance beside an instance that counts the winding, as a share of C_ox/2, read as a
# second count
STRAY_SHARE = 0.05
ROUNDING_FARAD = 1e-18


@dataclass
class SpiralCell:
    name: str
    header: list         # tokens of the .subckt line
    ports: list          # port names, lower case, in order
    lines: list          # logical lines of the body other than the model instance
    instance: list       # tokens of the inductor2 instance
    parameters: dict     # its parameters, lower-case name -> text


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def existing_file(name):
    path = Path(environment(name))
    if not path.is_file():
        raise BenchError(f"${name} names {path}, which does not exist")
    return path


def extraction_style(res, cap):
    if res not in CORNER_STYLES:
        raise BenchError(f"$SIGNOFF_RES is '{res}'; the bench knows {', '.join(CORNER_STYLES)}")
    if cap != res:
        raise BenchError(f"$SIGNOFF_RES is {res} but $SIGNOFF_CAP is {cap}; each of Magic's "
                         f"styles used here moves R and C together")
    return CORNER_STYLES[res]


def model_corner(header_text, kit):
    """Section of the kit's resistor corner library in the header, which the model follows."""
    library = kit.CORNER_LIBRARIES["res"]
    sections = []
    for line in header_text.splitlines():
        match = LIBRARY_LINE.match(line.strip())
        if match and Path(match.group(1).strip("\"'")).name.lower() == library.lower():
            sections.append(match.group(2).lower())
    if len(sections) != 1:
        raise BenchError(f"the header includes the kit's {library} {len(sections)} times, "
                         f"not once, so the model's corner is unknown")
    return sections[0]


def positive_value(text):
    try:
        value = spice_value(text)
    except ValueError:
        return None
    return value if value > 0 else None


def split_instance(tokens, line, cell):
    """Nodes, subcircuit name and parameters of an X line."""
    plain = [token for token in tokens if "=" not in token]
    assigned = [token for token in tokens if "=" in token]
    if tokens[:len(plain)] != plain or len(plain) < 2:
        raise BenchError(f"line '{line}' of subcircuit {cell} is not understood")
    parameters = {}
    for token in assigned:
        key, _, value = token.partition("=")
        if not key or not value or key.lower() in parameters:
            raise BenchError(f"line '{line}' of subcircuit {cell} is not understood")
        parameters[key.lower()] = value
    return [node.lower() for node in plain[1:-1]], plain[-1].lower(), parameters


def check_element(tokens, line, cell):
    """A capacitor, resistor or inductor line: name, two nodes, a value and key=value options."""
    if (len(tokens) < 4 or "=" in "".join(tokens[:4])
            or any("=" not in token for token in tokens[4:])):
        raise BenchError(f"line '{line}' of subcircuit {cell} is not understood")
    try:
        spice_value(tokens[3])
    except ValueError as error:
        raise BenchError(f"line '{line}' of subcircuit {cell} has no value that the bench "
                         f"reads") from error


def read_cell(netlist_text, cell):
    """The cell's subcircuit, every line of its body understood, with its one model instance."""
    header = None
    body = []
    inside = closed = False
    try:
        lines = logical_lines(netlist_text)
    except SpiceError as error:
        raise BenchError(f"the netlist's {error}") from None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            if header is not None:
                raise BenchError(f"the netlist defines subcircuit {cell} twice")
            header = tokens
            inside = True
        elif inside and keyword.startswith(".ends"):
            inside, closed = False, True
        elif inside:
            body.append(line)
    if header is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    if not closed:
        raise BenchError(f"subcircuit {cell} has no .ends")
    ports = [token.lower() for token in header[2:] if "=" not in token]
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"subcircuit {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    instances, others = [], []
    for line in body:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "x":
            nodes, name, parameters = split_instance(tokens, line, cell)
            if name == MODEL:
                instances.append((tokens, nodes, parameters))
                continue
        elif kind in TWO_NODE_ELEMENTS:
            check_element(tokens, line, cell)
        else:
            raise BenchError(f"line '{line}' of subcircuit {cell} is not understood")
        others.append(line)
    if len(instances) != 1:
        raise BenchError(f"subcircuit {cell} holds {len(instances)} {MODEL} instances, so there "
                         f"is no one model to measure")
    tokens, nodes, parameters = instances[0]
    if nodes != list(PORTS):
        raise BenchError(f"the {MODEL} instance {tokens[0]} joins {' '.join(nodes)}, not the "
                         f"cell's {' '.join(PORTS)} in that order")
    check_parameters(tokens[0], parameters)
    return SpiralCell(cell, header, ports, others, tokens, parameters)


def check_parameters(name, parameters):
    missing = [key for key in MODEL_PARAMETERS if key not in parameters]
    if missing:
        raise BenchError(f"the {MODEL} instance {name} has no {', '.join(missing)}; the kit's "
                         f"LVS deck and the schematic need w, s, d and nr_r on it")
    for key in MODEL_PARAMETERS:
        value = positive_value(parameters[key])
        if value is None:
            raise BenchError(f"the {MODEL} instance {name} has {key}={parameters[key]}, which is "
                             f"no positive number")
        if key == "nr_r" and value != int(value):
            raise BenchError(f"the {MODEL} instance {name} has nr_r={parameters[key]}, which is "
                             f"no whole number")
    if "cox" in parameters:
        try:
            spice_value(parameters["cox"])
        except ValueError as error:
            raise BenchError(f"the {MODEL} instance {name} has cox={parameters['cox']}, which "
                             f"is no number") from error


def write_deck(folder, header, netlist, spiral):
    """The cell, the cell less its instance, and the instance alone, in one deck."""
    oxide = {key: value for key, value in spiral.parameters.items() if key != "cox"}
    oxide["cox"] = "1"
    text = render("benches/spiral_model.sp.j2", cell=spiral.name, header=header,
                  netlist=netlist, ports=" ".join(spiral.header[2:]), body=spiral.lines,
                  model=MODEL, instance=spiral.parameters, oxide=oxide,
                  order=spiral.ports, temp=NOMINAL_TEMP, frequency=f"{AC_FREQUENCY:g}")
    deck = folder / "spiral_model.sp"
    deck.write_text(text)
    return deck


def run_ngspice(folder, deck, kit=None):
    log = folder / "spiral_model.log"
    return parse_ngspice(run(folder, deck.name, NGSPICE_SECONDS, kit), log)


def parse_ngspice(output, log):
    try:
        values = read_values(output, NAMES, "ngspice", "printed", finite=False)
    except ReadError as error:
        raise BenchError(f"{error}; log {log}") from None
    temperatures = [float(match.group(1)) for match in TEMP_LINE.finditer(output)]
    if len(temperatures) != 2 or any(temp != NOMINAL_TEMP for temp in temperatures):
        raise BenchError(f"ngspice ran at {temperatures} C, not at {NOMINAL_TEMP} C twice; "
                         f"log {log}")
    if abs(values["c_cell"]) < ROUNDING_FARAD:
        raise BenchError(f"the cell holds no capacitance from LA and LB to vss "
                         f"(c_cell = {values['c_cell']:g}), so the winding's capacitance is "
                         f"missing at LA and LB; log {log}")
    for name in ("r_cell", "r_instance", "c_cell", "c_oxide"):
        if not values[name] > 0:
            raise BenchError(f"ngspice gave {name} = {values[name]:g}, which must be positive; "
                             f"log {log}")
    # below an attofarad is the solver's rounding, read as none
    for name in ("c_instance", "c_beside_la", "c_beside_lb"):
        if not values[name] >= -ROUNDING_FARAD:
            raise BenchError(f"ngspice gave {name} = {values[name]:g}, which must not be "
                             f"negative; log {log}")
        if abs(values[name]) < ROUNDING_FARAD:
            values[name] = 0.0
    return values


def judge(values, instance_name="XL1"):
    """Fail unless the cell's R is its instance's and the winding's C is counted exactly once."""
    r_cell, r_instance = values["r_cell"], values["r_instance"]
    if abs(r_cell - r_instance) > 1e-6 * r_instance:
        raise BenchError(f"the cell's resistance from LA to LB, {r_cell:g} ohm, differs from its "
                         f"{MODEL} instance's {r_instance:g} ohm, so something else stands in "
                         f"series or in parallel")
    half = values["c_oxide"] / 2
    own = values["c_instance"] / values["c_oxide"]
    shares = {"LA": values["c_beside_la"] / half, "LB": values["c_beside_lb"] / half}
    beside = (f"the capacitors beside it hold {values['c_beside_la'] * 1e15:.4g} fF at LA and "
              f"{values['c_beside_lb'] * 1e15:.4g} fF at LB, against the model's C_ox/2 of "
              f"{half * 1e15:.4g} fF")
    if abs(own - 1) <= OFF_SHARE:
        if max(shares.values()) > STRAY_SHARE:
            raise BenchError(f"the winding's capacitance is counted twice: the {MODEL} instance "
                             f"{instance_name} counts its own ({values['c_instance'] * 1e15:.4g} "
                             f"fF, cox on) and {beside}")
    elif own <= OFF_SHARE:
        for terminal, share in shares.items():
            if not ONCE_WINDOW[0] <= share <= ONCE_WINDOW[1]:
                state = "missing" if share < ONCE_WINDOW[0] else "counted more than once"
                raise BenchError(f"the winding's capacitance at {terminal} is {state}: the "
                                 f"{MODEL} instance {instance_name} counts none of its own "
                                 f"(cox=0) and {beside}; {ONCE_WINDOW[0]:.3g} to "
                                 f"{ONCE_WINDOW[1]:.3g} times that is one count")
    else:
        raise BenchError(f"the {MODEL} instance {instance_name} counts {own:.3g} of its own "
                         f"capacitance ({values['c_instance'] * 1e15:.4g} of "
                         f"{values['c_oxide'] * 1e15:.4g} fF), neither none nor all of it, "
                         f"and {beside}")


def measure_cell(header, netlist, cell, folder, kit=None):
    """The spiral cell of netlist, simulated in folder and judged."""
    spiral = read_cell(Path(netlist).read_text(errors="replace"), cell)
    deck = write_deck(Path(folder), Path(header).resolve(), Path(netlist).resolve(), spiral)
    values = run_ngspice(Path(folder), deck, kit)
    judge(values, spiral.instance[0])
    return spiral, values


def measure(gds, cell, r_from_polygons, kit):
    header = existing_file("SIGNOFF_HEADER")
    netlist = existing_file("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"$SIGNOFF_DIR names {folder}, which is no folder")
    res = environment("SIGNOFF_RES").lower()
    cap = environment("SIGNOFF_CAP").lower()
    corner = os.environ.get("SIGNOFF_CORNER", "(unnamed)")
    style = extraction_style(res, cap)

    model_section = model_corner(header.read_text(), kit)
    if model_section != f"res_{res}":
        raise BenchError(f"the model follows {model_section} but the extraction style is {style} "
                         f"(res_{res})")
    spiral, values = measure_cell(header, netlist, cell, folder, kit)

    polygons = spiral_extract.polygon_resistance(gds, cell, style, kit)
    if r_from_polygons:
        resistance = polygons
    else:
        resistance = spiral_extract.magic_resistance(gds, cell, style, folder / "magic_r", kit)
    capacitance = spiral_extract.magic_capacitance(gds, cell, style, folder / "magic_c", kit)

    r_model, c_model, c_oxide = values["r_cell"], values["c_cell"], values["c_oxide"]
    style_name = kit.MAGIC_STYLES[style]
    temp = os.environ.get("SIGNOFF_TEMP", "unknown")
    return [
        f"spiral_model at corner {corner} (res {res}, cap {cap}), extraction style {style_name}",
        f"the cell is measured at {NOMINAL_TEMP} C (corner temperature {temp} C) because "
        f"Magic's sheet, via and capacitance values are nominal",
        f"r_model_ohm = {r_model:.6g}",
        f"source of r_model_ohm: ngspice DC from LA to LB of subcircuit {cell} in "
        f"$SIGNOFF_NETLIST, vss grounded",
        f"r_extracted_ohm = {resistance.ohm:.6g}",
        f"source of r_extracted_ohm: {resistance.source}",
        f"c_model_ff = {c_model * 1e15:.6g}",
        f"source of c_model_ff: ngspice AC at {AC_FREQUENCY / 1e6:g} MHz from LA and LB of "
        f"subcircuit {cell} tied, to vss",
        f"c_instance_ff = {values['c_instance'] * 1e15:.6g}",
        f"c_beside_la_ff = {values['c_beside_la'] * 1e15:.6g}",
        f"c_beside_lb_ff = {values['c_beside_lb'] * 1e15:.6g}",
        f"c_oxide_ff = {c_oxide * 1e15:.6g}",
        f"source of c_instance_ff and c_oxide_ff: the {MODEL} instance {spiral.instance[0]} "
        f"alone, with LA and LB tied, as placed and with cox=1",
        f"source of c_beside_la_ff and c_beside_lb_ff: subcircuit {cell} less that instance, "
        f"one terminal driven, the other and vss grounded",
        f"c_extracted_ff = {capacitance.farad * 1e15:.6g}",
        f"source of c_extracted_ff: {capacitance.source}",
        f"r_polygons_ohm = {polygons.ohm:.6g}",
        f"source of r_polygons_ohm: {polygons.source}",
        f"r_ratio = {r_model / resistance.ohm:.6g}",
        f"r_ratio_polygons = {r_model / polygons.ohm:.6g}",
        f"c_ratio = {c_oxide / capacitance.farad:.6g}",
        f"c_ratio_cell = {c_model / capacitance.farad:.6g}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.benches.spiral_model")
    parser.add_argument("--kit", required=True, help="kit name, as a design file gives it")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", default="spiral")
    parser.add_argument("--r-from-polygons", action="store_true",
                        help="take the extracted R from the drawn polygons, not from Magic")
    args = parser.parse_args(argv)
    try:
        lines = measure(args.gds, args.cell, args.r_from_polygons, load_kit(args.kit))
    except (BenchError, ExtractionError, KitError) as error:
        print(f"spiral_model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
