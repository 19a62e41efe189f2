"""Shield and loop check of a spiral cell, from its GDS and its design file.

The strip count of each shield quadrant is worked out from the design file's sizes, and
the Metal1 pieces inside the vss ring's inner square must match it quadrant by quadrant,
each ending on the ring. Every side of the ring must be tied to the substrate through
contacts to p+ diffusion (Activ and pSD outside NWell) under its Metal1. Under or around an inductor any closed conductor is a shorted
turn, so every conductor layer is searched for a hole, and the vias for a loop that
closes through more than one layer.
"""

import argparse
import math
import sys
import tomllib
from collections import deque
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from .ring_check import InputError, Result, load_cell, micron_point

CONDUCTORS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# via, its GDS layer, the conductors it joins from below, the conductor above
VIAS = [
    ("Cont", (6, 0), ("Activ", "GatPoly"), "Metal1"),
    ("Via1", (19, 0), ("Metal1",), "Metal2"),
    ("Via2", (29, 0), ("Metal2",), "Metal3"),
    ("Via3", (49, 0), ("Metal3",), "Metal4"),
    ("Via4", (66, 0), ("Metal4",), "Metal5"),
    ("TopVia1", (125, 0), ("Metal5",), "TopMetal1"),
    ("TopVia2", (133, 0), ("TopMetal1",), "TopMetal2"),
]

IND = (27, 0)
TIE = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0)}
NWELL = (31, 0)

SIZES = ("d_out", "keepout", "corner_clear", "strip_width", "strip_pitch")
QUADRANTS = ("north", "east", "south", "west")


@dataclass(frozen=True)
class Shield:
    ring_inner: Fraction    # half size of the ring's inner edge, um
    strips: int             # in each quadrant


# Expectation from the design file

def read_sizes(design_path, cell_in_design):
    try:
        design = tomllib.loads(Path(design_path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"design file {design_path} can't be read ({error})") from None
    cells = design.get("cells")
    spec = cells.get(cell_in_design) if isinstance(cells, dict) else None
    if not isinstance(spec, dict):
        raise InputError(f"design file {design_path} has no [cells.{cell_in_design}] table")

    sizes = {}
    for name in SIZES:
        if name not in spec:
            raise InputError(f"[cells.{cell_in_design}] in {design_path} has no {name}")
        value = spec[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(f"[cells.{cell_in_design}] {name} = {value!r} is not a length")
        if value < 0 or (value == 0 and name != "keepout"):
            raise InputError(f"[cells.{cell_in_design}] {name} = {value} must be positive")
        # The decimal as written, so that the floor below is exact.
        sizes[name] = Fraction(str(value))
    return sizes


def expected_shield(sizes):
    ring_inner = sizes["d_out"] / 2 + sizes["keepout"]
    room = ring_inner - sizes["corner_clear"] - sizes["strip_width"] / 2
    reach = math.floor(room / sizes["strip_pitch"])
    if reach < 0:
        raise InputError(f"a ring inner half size of {float(ring_inner):g} um leaves no room for "
                         f"a strip past the corner clearance")
    return Shield(ring_inner, 2 * reach + 1)


# Layout

def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def required_region(layout, cell, name, layer):
    region = layer_region(layout, cell, layer)
    if region is None:
        raise InputError(f"layer {name} ({layer[0]}/{layer[1]}) is not in the GDS")
    if region.is_empty():
        raise InputError(f"cell {cell.name} has no shapes on {name} ({layer[0]}/{layer[1]})")
    return region


def to_dbu(length_um, dbu):
    value = length_um / Fraction(str(dbu))
    if value.denominator != 1:
        raise InputError(f"{float(length_um):g} um is off the GDS database grid of {dbu:g} um")
    return int(value)


def box_text(layout, box):
    return (f"{micron_point(layout, (box.left, box.bottom))}-"
            f"{micron_point(layout, (box.right, box.top))}")


def centre_text(layout, box):
    return micron_point(layout, ((box.left + box.right) / 2, (box.bottom + box.top) / 2))


def quadrant_of(box):
    # doubled centre, so that it stays an integer
    x, y = box.left + box.right, box.bottom + box.top
    if y > abs(x):
        return "north"
    if y < -abs(x):
        return "south"
    if x > abs(y):
        return "east"
    if x < -abs(y):
        return "west"
    return None


def check_strips(layout, metal1, ind, shield):
    problems = []
    r = to_dbu(shield.ring_inner, layout.dbu)
    square = kdb.Region(kdb.Box(-r, -r, r, r))
    if not (square - ind).is_empty():
        problems.append(f"IND does not cover the vss ring's inner square "
                        f"{box_text(layout, square.bbox())} um")

    # The vss ring
    ring = ((metal1 & ind) - square).merged()
    if ring.is_empty():
        problems.append("no Metal1 vss ring lies between the inner square and the IND edge")
    elif ring.count() > 1:
        problems.append(f"the Metal1 vss ring is in {ring.count()} pieces, one expected")

    # Strips by quadrant
    strips = {quadrant: [] for quadrant in QUADRANTS}
    for polygon in (metal1 & square).merged().each():
        quadrant = quadrant_of(polygon.bbox())
        if quadrant is None:
            problems.append(f"Metal1 piece at {centre_text(layout, polygon.bbox())} um lies on "
                            f"a diagonal, in no quadrant")
        else:
            strips[quadrant].append(polygon)
    for quadrant in QUADRANTS:
        found = len(strips[quadrant])
        if found != shield.strips:
            problems.append(f"{quadrant} quadrant: {found} strips, {shield.strips} expected "
                            f"from the design file")

    # Outer ends on the ring
    outward = {
        "north": (kdb.Vector(0, 1), kdb.Box(-r, r, r, r + 1)),
        "south": (kdb.Vector(0, 1), kdb.Box(-r, -r - 1, r, -r)),
        "east": (kdb.Vector(1, 0), kdb.Box(r, -r, r + 1, r)),
        "west": (kdb.Vector(1, 0), kdb.Box(-r - 1, -r, -r, r)),
    }
    for quadrant in QUADRANTS:
        grow, band = outward[quadrant]
        off = []
        for polygon in strips[quadrant]:
            end = kdb.Region(polygon).sized(grow) & kdb.Region(band)
            if end.is_empty() or not (end - ring).is_empty():
                off.append(polygon.bbox())
        if off:
            first = min(off, key=lambda box: (box.left, box.bottom))
            problems.append(f"{quadrant} quadrant: {len(off)} of {len(strips[quadrant])} strips "
                            f"do not reach the vss ring, first at {centre_text(layout, first)} um")
    return problems


# Substrate tie

def check_tie(layout, cell, metal1, ind, shield):
    """Problems of the vss ring's substrate tie: contacts to p+ diffusion on every side."""
    r = to_dbu(shield.ring_inner, layout.dbu)
    ring = ((metal1 & ind) - kdb.Region(kdb.Box(-r, -r, r, r))).merged()
    if ring.is_empty():
        return []
    layers = {}
    missing = []
    for name, layer in TIE.items():
        region = layer_region(layout, cell, layer)
        if region is None or (region & ring).is_empty():
            missing.append(name)
        layers[name] = region if region is not None else kdb.Region()
    if missing:
        return [f"the vss ring has no substrate tie: no {' and no '.join(missing)} under its Metal1"]

    nwell = layer_region(layout, cell, NWELL) or kdb.Region()
    diffusion = (layers["Activ"] & layers["pSD"] & ring) - nwell
    contacts = layers["Cont"].inside(diffusion)
    far = ind.bbox().enlarged(1, 1)
    sides = {"north": kdb.Box(far.left, r, far.right, far.top),
             "east": kdb.Box(r, far.bottom, far.right, far.top),
             "south": kdb.Box(far.left, far.bottom, far.right, -r),
             "west": kdb.Box(far.left, far.bottom, -r, far.top)}
    bare = [side for side, box in sides.items() if contacts.inside(kdb.Region(box)).is_empty()]
    if bare:
        return [f"the vss ring has no contact to p+ diffusion on its {', '.join(bare)} "
                f"side{'s' if len(bare) > 1 else ''}"]
    return []


# Loops

def near(region, ind):
    return not region.interacting(ind).is_empty()


def layer_holes(layout, regions, ind):
    problems = []
    for name, region in regions.items():
        for polygon in region.each():
            if not polygon.holes():
                continue
            under = near(kdb.Region(polygon), ind)
            for index in range(polygon.holes()):
                hole = kdb.Polygon(list(polygon.each_point_hole(index)))
                if under or near(kdb.Region(hole), ind):
                    problems.append(f"{name} loop around {box_text(layout, hole.bbox())} um")
    return problems


def via_loops(layout, cell, regions, ind):
    """Loops that close through vias: cycles of a graph whose nodes are the merged pieces
    of each conductor and whose edges are the separate overlaps that carry a via."""
    pieces = dict(regions)
    # A channel is not counted as a conductor, so that a multi-finger device whose
    # sources share one Metal1 bus is not taken for a loop.
    if "Activ" in pieces and "GatPoly" in pieces:
        pieces["Activ"] = (pieces["Activ"] - pieces["GatPoly"]).merged()
    nodes = []
    members = {}
    for name, region in pieces.items():
        members[name] = []
        for polygon in region.each():
            members[name].append((len(nodes), polygon))
            nodes.append((name, polygon))

    def owner(name, joint):
        box = joint.bbox()
        for node, polygon in members[name]:
            if polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2):
                if (kdb.Region(joint) - kdb.Region(polygon)).is_empty():
                    return node
        raise InputError(f"a {name} overlap at {centre_text(layout, box)} um lies in no "
                         f"{name} piece")

    edges = []
    for via_name, layer, lowers, upper in VIAS:
        via = layer_region(layout, cell, layer)
        if via is None or via.is_empty() or upper not in pieces:
            continue
        for lower in lowers:
            if lower not in pieces:
                continue
            joints = (pieces[lower] & pieces[upper]).merged().interacting(via)
            for joint in joints.each():
                edges.append((owner(lower, joint), owner(upper, joint), via_name))

    # Spanning forest. An edge that joins a tree to itself closes one loop.
    root = list(range(len(nodes)))

    def find(node):
        while root[node] != node:
            root[node] = root[root[node]]
            node = root[node]
        return node

    tree = {node: [] for node in range(len(nodes))}
    problems = []
    for first, second, via_name in edges:
        if find(first) != find(second):
            root[find(first)] = find(second)
            tree[first].append((second, via_name))
            tree[second].append((first, via_name))
            continue
        path, vias = tree_path(tree, first, second)
        vias.add(via_name)
        box = kdb.Box()
        for node in path:
            box += nodes[node][1].bbox()
        if near(kdb.Region(box), ind):
            layers = sorted({nodes[node][0] for node in path}, key=list(CONDUCTORS).index)
            problems.append(f"loop of {' and '.join(layers)} through "
                            f"{' and '.join(sorted(vias))} around {box_text(layout, box)} um")
    return problems


def tree_path(tree, start, goal):
    previous = {start: None}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        if node == goal:
            break
        for neighbour, via_name in tree[node]:
            if neighbour not in previous:
                previous[neighbour] = (node, via_name)
                queue.append(neighbour)
    path, vias = [goal], set()
    while previous[path[-1]] is not None:
        node, via_name = previous[path[-1]]
        path.append(node)
        vias.add(via_name)
    return path, vias


def check_loops(layout, cell, ind):
    regions = {}
    for name, layer in CONDUCTORS.items():
        region = layer_region(layout, cell, layer)
        if region is not None and not region.is_empty():
            regions[name] = region
    return layer_holes(layout, regions, ind) + via_loops(layout, cell, regions, ind)


# Verdict

def verdict(cell_name, problems):
    if not problems:
        return f"shield_check {cell_name}: PASS"
    noun = "problem" if len(problems) == 1 else "problems"
    return f"shield_check {cell_name}: FAIL ({len(problems)} {noun})"


def check(gds_path, cell_name, design_path, cell_in_design=None):
    cell_in_design = cell_in_design or cell_name
    try:
        shield = expected_shield(read_sizes(design_path, cell_in_design))
        layout, cell = load_cell(gds_path, cell_name)
        ind = required_region(layout, cell, "IND", IND)
        metal1 = required_region(layout, cell, "Metal1", CONDUCTORS["Metal1"])
        problems = (check_strips(layout, metal1, ind, shield)
                    + check_tie(layout, cell, metal1, ind, shield) + check_loops(layout, cell, ind))
    except InputError as error:
        lines = [f"input error: {error}", verdict(cell_name, ["input"])]
        return Result(False, lines, input_error=True)

    lines = [f"{cell_name}: {shield.strips} strips expected in each quadrant inside a ring of "
             f"inner half size {float(shield.ring_inner):g} um ([cells.{cell_in_design}])"]
    lines += problems
    lines.append(verdict(cell_name, problems))
    return Result(not problems, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="shield_check",
        description="Check a spiral cell's ground shield and its freedom from closed loops.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--design", required=True)
    parser.add_argument("--design-cell", help="the cell's table in the design file (default: --cell)")
    arguments = parser.parse_args(argv)

    result = check(arguments.gds, arguments.cell, arguments.design, arguments.design_cell)
    for line in result.lines:
        print(line)
    if result.input_error:
        return 2
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
