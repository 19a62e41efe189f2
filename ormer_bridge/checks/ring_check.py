"""Guard-ring check of a GDS cell against the MOS devices of its schematic.

The schematic gives the number of NMOS and PMOS gate fingers, and the flattened
cell must hold exactly that many gate regions of each type. Every gate must lie
in the hole of a closed ring of its own type (a p+ substrate ring for NMOS, an
n+ well ring for PMOS). The contacts of each such ring are ordered along their
row around the hole, and no step along that row may exceed the contact pitch.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..spice import SpiceError, numbered_lines, spice_value

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}

MOS_MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_hv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_pmos": "pmos",
}

RING_NAMES = {"nmos": "p+ substrate ring", "pmos": "n+ well ring"}
TYPE_NAMES = {"nmos": "NMOS", "pmos": "PMOS"}

PITCH_TOLERANCE_UM = 0.01
CORNER_ALLOWANCE = 8


class InputError(Exception):
    pass


@dataclass
class Result:
    ok: bool
    lines: list[str] = field(default_factory=list)
    input_error: bool = False


@dataclass
class Instance:
    line_number: int
    target: str
    multiplier: int | None


# Schematic

def whole_count(text):
    value = spice_value(text)
    if value < 1 or value != int(value):
        raise ValueError(text)
    return int(value)


def logical_lines(text):
    try:
        return numbered_lines(text)
    except SpiceError as error:
        raise InputError(f"schematic {error}") from None


def parse_device(number, tokens):
    """Return (type, fingers) for a MOS line, an Instance for a subcircuit call, or None."""
    positional = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise InputError(f"schematic line {number}: garbled parameter '{token}'")
            parameters[key.lower()] = value
        elif parameters:
            raise InputError(f"schematic line {number}: '{token}' follows the parameters")
        else:
            positional.append(token)

    if len(positional) < 2:
        return None
    model = positional[-1].lower()
    nets = positional[1:-1]

    if model not in MOS_MODELS:
        if tokens[0][0] in "xX":
            try:
                multiplier = whole_count(parameters.get("m", "1"))
            except ValueError:
                multiplier = None
            return Instance(number, model, multiplier)
        return None

    if len(nets) != 4:
        raise InputError(
            f"schematic line {number}: {tokens[0]} has {len(nets)} nets, a MOS device has 4"
        )
    for name in ("w", "l"):
        if name not in parameters:
            raise InputError(f"schematic line {number}: {tokens[0]} has no {name}")
        try:
            size = spice_value(parameters[name])
        except ValueError:
            raise InputError(
                f"schematic line {number}: {tokens[0]} has an unreadable {name}={parameters[name]}"
            ) from None
        if size <= 0:
            raise InputError(f"schematic line {number}: {tokens[0]} has {name}={parameters[name]}")
    counts = {}
    for name in ("ng", "m"):
        try:
            counts[name] = whole_count(parameters.get(name, "1"))
        except ValueError:
            raise InputError(
                f"schematic line {number}: {tokens[0]} has an unreadable {name}={parameters[name]}"
            ) from None
    return MOS_MODELS[model], counts["ng"] * counts["m"]


def read_subcircuits(schematic_path):
    path = Path(schematic_path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"schematic {schematic_path} can't be read ({error})") from None

    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f"schematic line {number}: .subckt inside another .subckt")
            if len(tokens) < 2:
                raise InputError(f"schematic line {number}: .subckt without a name")
            name = tokens[1].lower()
            if name in subcircuits:
                raise InputError(f"schematic line {number}: subcircuit {tokens[1]} defined twice")
            current = subcircuits[name] = []
        elif keyword == ".ends":
            if current is None:
                raise InputError(f"schematic line {number}: .ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            entry = parse_device(number, tokens)
            if entry is not None:
                current.append(entry)
    if current is not None:
        raise InputError("schematic ends inside a .subckt")
    return subcircuits


def expected_fingers(subcircuits, name, stack=()):
    if name in stack:
        raise InputError(f"subcircuit {name} instantiates itself")
    totals = {"nmos": 0, "pmos": 0}
    for entry in subcircuits[name]:
        if isinstance(entry, Instance):
            if entry.target not in subcircuits:
                continue
            if entry.multiplier is None:
                raise InputError(
                    f"schematic line {entry.line_number}: unreadable m of {entry.target}"
                )
            inner = expected_fingers(subcircuits, entry.target, stack + (name,))
            for kind in totals:
                totals[kind] += inner[kind] * entry.multiplier
        else:
            kind, count = entry
            totals[kind] += count
    return totals


def schematic_fingers(schematic_path, cell_name):
    subcircuits = read_subcircuits(schematic_path)
    if cell_name.lower() not in subcircuits:
        raise InputError(f"schematic {schematic_path} has no subcircuit {cell_name}")
    return expected_fingers(subcircuits, cell_name.lower())


# Layout

def load_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise InputError(f"GDS {gds_path} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise InputError(f"GDS {gds_path} can't be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"cell {cell_name} is not in {gds_path}")
    return layout, cell


def layer_regions(layout, cell, required, problems):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            if name in required:
                problems.append(f"layer {name} ({layer}/{datatype}) is not in the GDS")
            regions[name] = kdb.Region()
        else:
            regions[name] = kdb.Region(cell.begin_shapes_rec(index))
    return regions


def hole_polygons(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def contour_edges(points):
    edges = []
    start = 0.0
    for index, first in enumerate(points):
        second = points[(index + 1) % len(points)]
        length = math.hypot(second.x - first.x, second.y - first.y)
        if length > 0:
            edges.append((first, second, start, length))
            start += length
    return edges, start


def distance_to_contour(edges, point):
    best = math.inf
    for first, second, _, length in edges:
        dx = (second.x - first.x) / length
        dy = (second.y - first.y) / length
        along = min(max((point[0] - first.x) * dx + (point[1] - first.y) * dy, 0.0), length)
        across = math.hypot(point[0] - first.x - along * dx, point[1] - first.y - along * dy)
        best = min(best, across)
    return best


def position_along(edges, total, point):
    """Sort key of a point projected onto a closed contour.

    Points outside a convex corner all project onto its vertex, so they are
    ordered among themselves by the angle they make around it.
    """
    best = None
    for index, (first, second, start, length) in enumerate(edges):
        dx = (second.x - first.x) / length
        dy = (second.y - first.y) / length
        along = (point[0] - first.x) * dx + (point[1] - first.y) * dy
        clamped = min(max(along, 0.0), length)
        distance = math.hypot(
            point[0] - first.x - clamped * dx, point[1] - first.y - clamped * dy
        )
        if best is None or distance < best[0]:
            best = (distance, index, clamped)

    _, index, clamped = best
    first, second, start, length = edges[index]
    if 0.0 < clamped < length:
        return (start + clamped, 0.0)

    vertex_edge = index if clamped == 0.0 else (index + 1) % len(edges)
    incoming = edges[vertex_edge - 1]
    outgoing = edges[vertex_edge]
    vertex = outgoing[0]
    offset_x = point[0] - vertex.x
    offset_y = point[1] - vertex.y
    past_incoming = (
        offset_x * (incoming[1].x - incoming[0].x) + offset_y * (incoming[1].y - incoming[0].y)
    ) / incoming[3]
    before_outgoing = -(
        offset_x * (outgoing[1].x - outgoing[0].x) + offset_y * (outgoing[1].y - outgoing[0].y)
    ) / outgoing[3]
    spread = past_incoming + before_outgoing
    fraction = past_incoming / spread if spread > 0 else 0.5
    return (outgoing[2] % total, fraction)


def micron_point(layout, point):
    return f"({point[0] * layout.dbu:.3f}, {point[1] * layout.dbu:.3f})"


def box_centre(box):
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def check_loop(layout, ring, hole_index, contacts, pitch_dbu, tolerance_dbu, ring_name):
    """Problems of the contacts around one hole of a ring polygon."""
    holes = hole_polygons(ring)
    hole = holes[hole_index]
    hole_edges = [contour_edges(list(other.each_point_hull()))[0] for other in holes]

    # Contacts of this loop
    if len(holes) == 1:
        members = list(contacts)
    else:
        members = []
        for centre in contacts:
            distances = [distance_to_contour(edges, centre) for edges in hole_edges]
            if distances[hole_index] <= min(distances) + tolerance_dbu:
                members.append(centre)

    box = hole.bbox()
    lower_left = micron_point(layout, (box.left, box.bottom))
    upper_right = micron_point(layout, (box.right, box.top))
    where = f"{ring_name} around {lower_left}-{upper_right}"
    if not members:
        return [f"{where} carries no contacts"]

    # Contact row, and the centre line's length
    offsets = sorted(distance_to_contour(hole_edges[hole_index], centre) for centre in members)
    row = hole.sized(round(offsets[len(offsets) // 2]))
    if len(holes) == 1:
        hull = kdb.Polygon(list(ring.each_point_hull()))
        centre_line = (hull.perimeter() + hole.perimeter()) / 2
    else:
        centre_line = row.perimeter()

    problems = []
    needed = centre_line / pitch_dbu - CORNER_ALLOWANCE
    if len(members) < needed:
        problems.append(
            f"{where} carries {len(members)} contacts, at least {math.ceil(needed)} needed for "
            f"{centre_line * layout.dbu:.3f} um of centre line at "
            f"{pitch_dbu * layout.dbu:.3f} um pitch"
        )

    # Largest gap along the contact row
    edges, total = contour_edges(list(row.each_point_hull()))
    ordered = sorted(members, key=lambda centre: position_along(edges, total, centre))
    positions = [position_along(edges, total, centre)[0] for centre in ordered]
    if len(ordered) > 1:
        worst = None
        for index in range(len(ordered)):
            following = (index + 1) % len(ordered)
            gap = positions[following] - positions[index]
            if following == 0:
                gap += total
            if worst is None or gap > worst[0]:
                worst = (gap, ordered[index], ordered[following])
        gap, before, after = worst
        limit = pitch_dbu + tolerance_dbu
        if gap > limit:
            problems.append(
                f"{where} has a contact gap of {gap * layout.dbu:.3f} um along its contact row "
                f"between {micron_point(layout, before)} and {micron_point(layout, after)}, "
                f"limit {limit * layout.dbu:.3f} um"
            )
    return problems


def check_layout(layout, cell, expected, pitch_um):
    problems = []
    required = set()
    if expected["nmos"] or expected["pmos"]:
        required |= {"Activ", "GatPoly", "Cont", "pSD"}
    if expected["pmos"]:
        required.add("NWell")
    regions = layer_regions(layout, cell, required, problems)
    activ, gatpoly, nwell, psd = (regions[name] for name in ("Activ", "GatPoly", "NWell", "pSD"))

    # Gates by type
    gates = (gatpoly & activ).merged()
    typed_gates = {"nmos": gates.outside(nwell), "pmos": gates.inside(nwell)}
    for polygon in gates.not_outside(nwell).not_inside(nwell).each():
        centre = micron_point(layout, box_centre(polygon.bbox()))
        problems.append(f"gate at {centre} crosses the NWell edge")
    for kind, region in typed_gates.items():
        found = region.count()
        if found != expected[kind]:
            problems.append(
                f"{TYPE_NAMES[kind]} gates: {found} in the layout, "
                f"{expected[kind]} from the schematic"
            )

    # Closed rings
    rings = {
        "nmos": ((activ & psd) - nwell - gatpoly).merged(),
        "pmos": ((activ & nwell) - psd - gatpoly).merged(),
    }
    loops = {kind: [] for kind in rings}
    for kind, region in rings.items():
        for polygon in region.each():
            for index, hole in enumerate(hole_polygons(polygon)):
                loops[kind].append((polygon, index, kdb.Region(hole)))

    pitch_dbu = round(pitch_um / layout.dbu)
    tolerance_dbu = round(PITCH_TOLERANCE_UM / layout.dbu)
    contacts = regions["Cont"].merged()
    other = {"nmos": "pmos", "pmos": "nmos"}

    for kind, region in typed_gates.items():
        gates_of_kind = list(region.each())

        # Holes that enclose gates
        enclosed = set()
        used = []
        for polygon, index, hole in loops[kind]:
            inside = set(region.inside(hole).each())
            if inside:
                enclosed |= inside
                used.append((polygon, index))
        wrong = set()
        for _, _, hole in loops[other[kind]]:
            wrong |= set(region.inside(hole).each())

        misses = {}
        for gate in gates_of_kind:
            if gate in enclosed:
                continue
            if gate in wrong:
                reason = f"lie only in a closed {RING_NAMES[other[kind]]}"
            elif any(gate.bbox().inside(polygon.bbox()) for polygon in rings[kind].each()):
                reason = f"lie in an open {RING_NAMES[kind]}"
            else:
                reason = f"lie in no closed {RING_NAMES[kind]}"
            misses.setdefault(reason, []).append(gate)
        for reason, missed in misses.items():
            first = micron_point(layout, box_centre(missed[0].bbox()))
            problems.append(
                f"{TYPE_NAMES[kind]}: {len(missed)} of {len(gates_of_kind)} gates {reason}, "
                f"first at {first} um"
            )

        # Contacts of every ring that holds a gate
        for polygon, index in used:
            inside = contacts.inside(kdb.Region(polygon))
            centres = [box_centre(contact.bbox()) for contact in inside.each()]
            problems += check_loop(
                layout, polygon, index, centres, pitch_dbu, tolerance_dbu, RING_NAMES[kind]
            )
    return problems


def check(gds_path, cell_name, schematic_path, pitch_um):
    try:
        if not 0 < pitch_um < math.inf:
            raise InputError(f"contact pitch {pitch_um} um is not a positive length")
        expected = schematic_fingers(schematic_path, cell_name)
        layout, cell = load_cell(gds_path, cell_name)
        if round(pitch_um / layout.dbu) < 1:
            raise InputError(f"contact pitch {pitch_um} um is below the database unit")
    except InputError as error:
        lines = [f"input error: {error}", f"ring_check {cell_name}: FAIL (1 problem)"]
        return Result(False, lines, input_error=True)

    if expected["nmos"] == 0 and expected["pmos"] == 0:
        lines = [f"{cell_name}: the schematic has no MOS device, so no guard ring is required"]
    else:
        lines = [
            f"{cell_name}: {expected['nmos']} NMOS and {expected['pmos']} PMOS gates expected "
            f"from the schematic"
        ]
    problems = check_layout(layout, cell, expected, pitch_um)
    lines += problems
    if problems:
        noun = "problem" if len(problems) == 1 else "problems"
        lines.append(f"ring_check {cell_name}: FAIL ({len(problems)} {noun})")
    else:
        lines.append(f"ring_check {cell_name}: PASS")
    return Result(not problems, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ring_check", description="Check the guard rings of a GDS cell against its schematic."
    )
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--pitch", required=True, type=float, help="contact pitch in um")
    arguments = parser.parse_args(argv)

    result = check(arguments.gds, arguments.cell, arguments.schematic, arguments.pitch)
    for line in result.lines:
        print(line)
    if result.input_error:
        return 2
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
