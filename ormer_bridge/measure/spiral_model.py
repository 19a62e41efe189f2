"""Sign-off bench spiral_model: the simulated spiral against Magic's extraction of its cell.

ngspice measures the inductor2 instance of the cell that sign-off simulates, with the
parameters $SIGNOFF_NETLIST gives it and its own capacitance on, for the DC resistance from
LA to LB and the low-frequency capacitance from LA and LB tied together to SUB. The cell
itself is simulated beside it, so that its netlist is read and its resistance agrees.
Magic extracts the spiral's GDS in the extraction style of the corner, and the bench prints
each value and the ratios of model over extraction.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ..kits import load_kit
from . import spiral_extract
from .spiral_extract import ExtractionError
from .spice_text import logical_lines

CORNER_STYLES = {"typ": "typical", "wcs": "wcs", "bcs": "bcs"}
NOMINAL_TEMP = 27
AC_FREQUENCY = 1e6
NGSPICE_SECONDS = 300
PORTS = ("la", "lb", "vss")
MODEL = "inductor2"
LIBRARY_LINE = re.compile(r"\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
VALUE_LINE = re.compile(r"^(r_dc|r_cell|c_lf)\s*=\s*(\S+)\s*$")
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


class BenchError(Exception):
    pass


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


def model_corner(header_text):
    """Section of the kit's resistor corner library in the header, which the model follows."""
    sections = []
    for line in header_text.splitlines():
        match = LIBRARY_LINE.match(line.strip())
        if match and Path(match.group(1).strip("\"'")).name.lower() == "cornerres.lib":
            sections.append(match.group(2).lower())
    if len(sections) != 1:
        raise BenchError(f"the header includes the kit's cornerRES.lib {len(sections)} times, "
                         f"not once, so the model's corner is unknown")
    return sections[0]


def cell_ports(netlist_text, cell):
    """Port names of the cell's subcircuit, after checking that it holds the model instance."""
    ports = None
    body = []
    inside = closed = False
    for line in logical_lines(netlist_text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            if ports is not None:
                raise BenchError(f"the netlist defines subcircuit {cell} twice")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            inside = True
        elif inside and keyword.startswith(".ends"):
            inside, closed = False, True
        elif inside:
            body.append(tokens)
    if ports is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    if not closed:
        raise BenchError(f"subcircuit {cell} has no .ends")
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"subcircuit {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    models = [tokens for tokens in body if tokens[0][0].lower() == "x"
              and [token for token in tokens if "=" not in token][-1].lower() == MODEL]
    if len(models) != 1:
        raise BenchError(f"subcircuit {cell} holds {len(models)} {MODEL} instances, so there is "
                         f"no one model to measure")
    parameters = [token for token in models[0] if "=" in token
                  and not token.lower().startswith("cox=")]
    return ports, parameters


def instance(name, parameters, nodes):
    """The cell's model instance with its own parameters, its capacitance on (cox=1)."""
    return f"{name} {' '.join(nodes)} {MODEL} {' '.join(parameters)} cox=1"


def write_deck(folder, header, netlist, parameters, cell, ports):
    deck = folder / "spiral_model.sp"
    lines = [
        "* spiral_model: resistance and capacitance of the simulated spiral",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* Magic's values are nominal, so the corner's temperature is overridden here.",
        f".temp {NOMINAL_TEMP}",
        "",
        "* the pi model as the cell places it, with its own capacitance counted; the cell's",
        "* netlist writes that capacitance out beside the instance instead",
        "* la driven, lb and vss grounded",
        instance("Xresistance", parameters, ["drive", "0", "0"]),
        "Vresistance drive 0 dc 1",
        "",
        "* la and lb tied, vss grounded",
        instance("Xcapacitance", parameters, ["tied", "tied", "0"]),
        "Vcapacitance tied 0 dc 0 ac 1",
        "",
        "* the cell itself, as sign-off simulates it, so that its netlist is read and checked",
        f"Xcell {' '.join({'la': 'cell_drive', 'lb': '0', 'vss': '0'}[port] for port in ports)} {cell}",
        "Vcell cell_drive 0 dc 1",
        "",
        ".control",
        "op",
        "let r_dc = -1 / i(vresistance)",
        "print r_dc",
        "let r_cell = -1 / i(vcell)",
        "print r_cell",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let c_lf = imag(-i(vcapacitance)) / (2 * pi * {AC_FREQUENCY:g})",
        "print c_lf",
        ".endc",
        ".end",
        ""]
    deck.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return deck


def run_ngspice(folder, deck):
    log = folder / "spiral_model.log"
    environment_copy = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                   text=True, stdin=subprocess.DEVNULL, timeout=NGSPICE_SECONDS,
                                   env=environment_copy)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice did not finish within {NGSPICE_SECONDS} s") from error
    output = completed.stdout + completed.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines()
              if line.strip().lower().startswith(("error", "fatal"))]
    if completed.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {completed.returncode}"
        raise BenchError(f"ngspice failed ({first}); log {log}")
    return parse_ngspice(output, log)


def parse_ngspice(output, log):
    values = {}
    temperatures = []
    for line in output.splitlines():
        match = VALUE_LINE.match(line.strip())
        if match:
            if match.group(1) in values:
                raise BenchError(f"ngspice printed {match.group(1)} twice; log {log}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"ngspice printed '{line.strip()}', which is no number; "
                                 f"log {log}") from error
        match = TEMP_LINE.search(line)
        if match:
            temperatures.append(float(match.group(1)))
    for name in ("r_dc", "r_cell", "c_lf"):
        if name not in values:
            raise BenchError(f"ngspice printed no {name}; log {log}")
    if abs(values["r_cell"] - values["r_dc"]) > 1e-6 * values["r_dc"]:
        raise BenchError(f"the cell's resistance {values['r_cell']:g} differs from its model "
                         f"instance's {values['r_dc']:g}; log {log}")
    if len(temperatures) != 2 or any(temp != NOMINAL_TEMP for temp in temperatures):
        raise BenchError(f"ngspice ran at {temperatures} C, not at {NOMINAL_TEMP} C twice; "
                         f"log {log}")
    if not values["r_dc"] > 0 or not values["c_lf"] > 0:
        raise BenchError(f"ngspice gave r_dc = {values['r_dc']:g} and c_lf = {values['c_lf']:g}; "
                         f"both must be positive; log {log}")
    return values["r_dc"], values["c_lf"]


def measure(gds, cell, r_from_polygons):
    header = existing_file("SIGNOFF_HEADER")
    netlist = existing_file("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"$SIGNOFF_DIR names {folder}, which is no folder")
    res = environment("SIGNOFF_RES").lower()
    cap = environment("SIGNOFF_CAP").lower()
    corner = os.environ.get("SIGNOFF_CORNER", "(unnamed)")
    style = extraction_style(res, cap)

    model_section = model_corner(header.read_text())
    if model_section != f"res_{res}":
        raise BenchError(f"the model follows {model_section} but the extraction style is {style} "
                         f"(res_{res})")
    ports, parameters = cell_ports(netlist.read_text(), cell)

    deck = write_deck(folder, header.resolve(), netlist.resolve(), parameters, cell, ports)
    r_model, c_model = run_ngspice(folder, deck)

    kit = load_kit("sg13g2")
    polygons = spiral_extract.polygon_resistance(gds, cell, style, kit)
    if r_from_polygons:
        resistance = polygons
    else:
        resistance = spiral_extract.magic_resistance(gds, cell, style, folder / "magic_r", kit)
    capacitance = spiral_extract.magic_capacitance(gds, cell, style, folder / "magic_c", kit)

    style_name = kit.MAGIC_STYLES[style]
    temp = os.environ.get("SIGNOFF_TEMP", "unknown")
    return [
        f"spiral_model at corner {corner} (res {res}, cap {cap}), extraction style {style_name}",
        f"the model is measured at {NOMINAL_TEMP} C (corner temperature {temp} C) because "
        f"Magic's sheet, via and capacitance values are nominal",
        f"r_model_ohm = {r_model:.6g}",
        f"source of r_model_ohm: ngspice DC from LA to LB of the {MODEL} instance of {cell} "
        f"in $SIGNOFF_NETLIST, SUB grounded",
        f"r_extracted_ohm = {resistance.ohm:.6g}",
        f"source of r_extracted_ohm: {resistance.source}",
        f"c_model_ff = {c_model * 1e15:.6g}",
        f"source of c_model_ff: ngspice AC at {AC_FREQUENCY / 1e6:g} MHz from LA and LB of "
        f"that instance, with cox=1, tied to SUB",
        f"c_extracted_ff = {capacitance.farad * 1e15:.6g}",
        f"source of c_extracted_ff: {capacitance.source}",
        f"r_polygons_ohm = {polygons.ohm:.6g}",
        f"source of r_polygons_ohm: {polygons.source}",
        f"r_ratio = {r_model / resistance.ohm:.6g}",
        f"r_ratio_polygons = {r_model / polygons.ohm:.6g}",
        f"c_ratio = {c_model / capacitance.farad:.6g}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.measure.spiral_model")
    parser.add_argument("--gds", default="build/gds/spiral.gds")
    parser.add_argument("--cell", default="spiral")
    parser.add_argument("--r-from-polygons", action="store_true",
                        help="take the extracted R from the drawn polygons, not from Magic")
    args = parser.parse_args(argv)
    try:
        lines = measure(args.gds, args.cell, args.r_from_polygons)
    except (BenchError, ExtractionError) as error:
        print(f"spiral_model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
