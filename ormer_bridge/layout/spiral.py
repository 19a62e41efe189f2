"""Octagonal spiral on TopMetal2 with a TopMetal1 underpass and a patterned ground shield.

Turn k (0 outermost) fills the band between two regular octagons whose flat-to-flat sizes
are d_out - 2k(w + s) and that less 2w. The turns are cut by a horizontal band of height
w + s on the east side, and 45 degree jogs in that band step each turn to the next one
inward, so every edge is horizontal, vertical or diagonal with its vertices on the grid.
The outer end leaves east on TopMetal2 (LA); the inner end drops through TopVia2 to a
TopMetal1 underpass that leaves east under the turns (LB).

The shield is a comb of Metal1 strips in four quadrants, each strip perpendicular to the
winding above it, all tied to a vss ring outside the winding. The ring sits on p+
substrate diffusion with contacts, and it is cut at its south-west corner so that neither
the ring nor its diffusion is a shorted turn around the spiral.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from ..parameters import COUNT, LENGTH, Parameter, cell_values, check_nm, grid_nm, kit_value
from ..render import render
from .cell import Box, Cell, SizeError, to_nm

CONTACT_PITCH = 360
PIN_LENGTH = 2000


def slot_least(kit):
    """Least slot (nm). A strip's corner meets the next quadrant's strip across the diagonal
    a slot away in both x and y, so the corners are the slot times sqrt(2) apart (M1.b)."""
    return math.ceil(kit_value(kit, "M1.b") * 1000 / math.sqrt(2)), "M1.b over sqrt(2)"


def ring_width_least(kit):
    """Least width (nm) of the shield's ring.

    It holds a contact and its Activ enclosure (Cnt.a, Cnt.c). Where two sides meet, the
    row of the side that runs through the corner lies half a ring width outside the end of
    the other side, whose first contact starts Cnt.c inside that end. The two rows keep
    Cnt.b apart, whatever their offset along the sides, from Cnt.a + 2 Cnt.b - 2 Cnt.c on.
    """
    def rule(name):
        return round(kit_value(kit, name) * 1000)

    needs = [(rule("Cnt.a") + 2 * rule("Cnt.c"), "Cnt.a + 2 Cnt.c"),
             (rule("Cnt.a") + 2 * rule("Cnt.b") - 2 * rule("Cnt.c"), "Cnt.a + 2 Cnt.b - 2 Cnt.c")]
    return max(needs)


# Width and space also hold on the 45 degree jogs, which the generator checks.
PARAMETERS = (
    Parameter("turns", COUNT),
    Parameter("width", LENGTH, "um", least=("TM2.a",)),
    Parameter("space", LENGTH, "um", least=("TM2.b",)),
    Parameter("d_out", LENGTH, "um", steps=2),
    Parameter("underpass_width", LENGTH, "um", least=("TM1.a",)),
    Parameter("keepout", LENGTH, "um", zero=True),
    Parameter("ring_width", LENGTH, "um", least=ring_width_least, steps=2),
    Parameter("ring_gap", LENGTH, "um"),
    Parameter("strip_width", LENGTH, "um", least=("M1.a",), steps=2),
    Parameter("strip_pitch", LENGTH, "um"),
    Parameter("slot", LENGTH, "um", least=slot_least),
    Parameter("corner_clear", LENGTH, "um"),
)
SHIELD = {parameter.key: parameter for parameter in PARAMETERS}


@dataclass(frozen=True)
class Spiral:
    turns: int
    width: int
    space: int
    d_out: int
    underpass_width: int
    keepout: int
    winding: tuple          # TopMetal2 polygons, each a tuple of points
    lead_a: Box             # TopMetal2 from the outer turn to the east edge
    underpass: Box          # TopMetal1 from the inner end to the east edge
    via: Box                # TopVia2 region at the inner end
    ring_inner: int         # half size of the shield ring's inner edge
    outer: Box              # IND: the ring's outer edge
    centre_length: int      # TopMetal2 centre line, outer lead to inner via, jogs included
    jog_squares: float      # squares added by the jogs beyond their centre-line length

    @property
    def d_in(self):
        return self.d_out - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.space


def octagon(half, grid):
    """Regular octagon with flat-to-flat size 2*half, corners cut on the grid."""
    cut = int(round(half * (2 - math.sqrt(2)) / grid)) * grid
    a = half - cut
    return [(half, -a), (half, a), (a, half), (-a, half), (-half, a), (-half, -a),
            (-a, -half), (a, -half)]


def spiral_geometry(kit, turns, width, space, d_out, underpass_width, keepout, ring_width,
                    **shield):
    grid = round(kit.GRID * 1000)
    w = to_nm(width, grid, "spiral width")
    s = to_nm(space, grid, "spiral space")
    d = to_nm(d_out, grid, "outer diameter")
    wu = to_nm(underpass_width, grid, "underpass width")
    keep = to_nm(keepout, grid, "keep-out")
    rule = {name: to_nm(value, grid) for name, value in kit.RULES.items()}
    if turns < 1 or int(turns) != turns:
        raise SizeError(f"spiral: turn count {turns} must be a whole number of at least 1")
    # A jog is a 45 degree parallelogram, so its width and the space between jogs are
    # the drawn ones over sqrt(2).
    if w * math.sqrt(0.5) < rule["TM2.a"]:
        raise SizeError(f"spiral: width {width} um leaves jogs under TM2.a; use at least 2.83 um")
    if s * math.sqrt(0.5) < rule["TM2.b"]:
        raise SizeError(f"spiral: space {space} um leaves jogs under TM2.b; use at least 2.83 um")
    if wu < rule["TM1.a"]:
        raise SizeError(f"spiral: underpass width {underpass_width} um is below TM1.a")
    via_size = rule["TV2.a"] + 2 * max(rule["TV2.c"], rule["TV2.d"])
    if min(w, wu) < via_size:
        raise SizeError(f"spiral: width and underpass width must hold a TopVia2 with its "
                        f"enclosures ({via_size / 1000} um)")
    pitch = w + s
    half = d // 2
    if d % (2 * grid):
        raise SizeError("spiral: outer diameter must be an even number of grid steps")
    inner_half = half - (turns - 1) * pitch - w
    band = (-(pitch // 2 // grid) * grid, 0)
    band = (band[0], band[0] + pitch)
    # the inner turn's east side must hold the band and the via below it
    inner_side = inner_half - int(round(inner_half * (2 - math.sqrt(2)) / grid)) * grid
    if inner_side < band[1] + s or -inner_side > band[0] - wu - s:
        raise SizeError(f"spiral: inner diameter {2 * inner_half / 1000} um is too small for "
                        f"{turns} turns of {width} um at {space} um space")

    winding = []
    length = 0.0
    for turn in range(turns):
        outer = octagon(half - turn * pitch, grid)
        inner = octagon(half - turn * pitch - w, grid)
        for side in range(1, 8):
            winding.append((outer[side], outer[(side + 1) % 8], inner[(side + 1) % 8], inner[side]))
        # east side, split by the band
        (xo, yo_low), (_, yo_high) = outer[0], outer[1]
        (xi, yi_low), (_, yi_high) = inner[0], inner[1]
        winding.append(((xo, yo_low), (xo, band[0]), (xi, band[0]), (xi, yi_low)))
        winding.append(((xo, band[1]), (xo, yo_high), (xi, yi_high), (xi, band[1])))
        centre = (half - turn * pitch) - w / 2
        length += 16 * (math.sqrt(2) - 1) * centre - pitch
        if turn < turns - 1:
            winding.append(((xo, band[0]), (xo - pitch, band[1]), (xi - pitch, band[1]),
                            (xi, band[0])))
            length += pitch * math.sqrt(2)

    ring_inner = half + keep
    edge = ring_inner + to_nm(ring_width, grid, "ring width")
    lead_a = Box(half - w, band[1], edge, band[1] + w)
    x_inner = half - (turns - 1) * pitch
    underpass = Box(x_inner - w, band[0] - wu, edge, band[0])
    # Magic keeps its cut array the enclosure (TV2.c, TV2.d) inside the painted region
    via = Box(x_inner - w, band[0] - wu, x_inner, band[0])
    length += (edge - (half - w / 2))          # outer lead
    # a jog's squares: sqrt(2) * pitch long over w / sqrt(2) wide
    jog_squares = (turns - 1) * (2 * pitch / w - math.sqrt(2) * pitch / w)
    return Spiral(turns, w, s, d, wu, keep, tuple(winding), lead_a, underpass, via,
                  ring_inner, Box(-edge, -edge, edge, edge), int(round(length)), jog_squares)


def check_shield(kit, ring_width, strip_width, strip_pitch, slot):
    """The shield's sizes (nm) against the kit's rules.

    Every strip ends on the ring, so the space between two strips is a notch of one
    Metal1 shape, which M1.b bounds (M1.e covers the space between separate lines).
    """
    check_nm(kit, SHIELD["ring_width"], ring_width, "shield ring width")
    check_nm(kit, SHIELD["strip_width"], strip_width, "strip width")
    check_nm(kit, SHIELD["slot"], slot, "slot")
    least = round(kit_value(kit, "M1.b") * 1000)
    if strip_pitch - strip_width < least:
        raise SizeError(f"shield: strip space {(strip_pitch - strip_width) / 1000:g} um (strip "
                        f"pitch less strip width) is below M1.b ({least / 1000:g} um)")


def shield_strips(ring_inner, strip_width, strip_pitch, slot, corner_clear):
    """Metal1 strips of the four quadrants, as (quadrant, Box), all sizes in nm.

    North and south strips run north-south, east and west strips east-west, so each is
    perpendicular to the winding above it. A strip starts clear of the diagonals by the
    slot and ends on the ring's inner edge.
    """
    if strip_width <= 0 or strip_pitch <= strip_width or slot <= 0 or corner_clear <= 0:
        raise SizeError("shield: strip width, pitch, slot and corner clearance must be "
                        "positive, and the pitch wider than a strip")
    strips = []
    reach = (ring_inner - corner_clear - strip_width // 2) // strip_pitch
    for index in range(-reach, reach + 1):
        centre = index * strip_pitch
        low, high = centre - strip_width // 2, centre + strip_width // 2
        start = abs(centre) + strip_width // 2 + slot
        strips.append(("north", Box(low, start, high, ring_inner)))
        strips.append(("south", Box(low, -ring_inner, high, -start)))
        strips.append(("east", Box(start, low, ring_inner, high)))
        strips.append(("west", Box(-ring_inner, low, -start, high)))
    return strips


def spiral_cell(kit, name, turns, width, space, d_out, underpass_width, keepout, ring_width,
                ring_gap, strip_width, strip_pitch, slot, corner_clear):
    grid = round(kit.GRID * 1000)
    geometry = spiral_geometry(kit, turns, width, space, d_out, underpass_width, keepout,
                               ring_width)
    ring_gap, strip_width, strip_pitch, slot, corner_clear, ring_width = (
        to_nm(value, grid, "shield size")
        for value in (ring_gap, strip_width, strip_pitch, slot, corner_clear, ring_width))
    if ring_gap >= corner_clear:
        raise SizeError("shield: the ring's cut must be shorter than the strips' corner clearance")
    check_shield(kit, ring_width, strip_width, strip_pitch, slot)
    cell = Cell(name, kit)

    for points in geometry.winding:
        cell.polygon(kit.TOP_METAL2, points)
    cell.paint(kit.TOP_METAL2, geometry.lead_a)
    cell.paint(kit.TOP_METAL1, geometry.underpass)
    cell.paint(kit.TOP_VIA2, geometry.via)

    # shield ring on p+ diffusion, cut at the south-west corner
    r = geometry.ring_inner
    e = r + ring_width
    sides = [Box(-e + ring_gap, -e, e, -r),      # south, short of the corner
             Box(-e, r, e, e),                   # north
             Box(-e, -r + ring_gap, -r, r),      # west, short of the corner
             Box(r, -r, e, r)]                   # east
    half = to_nm(kit.RULES["Cnt.a"], grid) // 2
    for side in sides:
        cell.paint(kit.PTAP_DIFF, side)
        cell.paint("metal1", side)
        long_x = side.width > side.height
        start, stop = (side.x1, side.x2) if long_x else (side.y1, side.y2)
        across = side.cy if long_x else side.cx
        first = start + half + to_nm(kit.RULES["Cnt.c"], grid)
        for along in range(first, stop - half - to_nm(kit.RULES["Cnt.c"], grid) + 1, CONTACT_PITCH):
            x, y = (along, across) if long_x else (across, along)
            cell.paint(kit.PTAP_CONTACT, Box(x - half, y - half, x + half, y + half))
    for _, strip in shield_strips(r, strip_width, strip_pitch, slot, corner_clear):
        cell.paint("metal1", strip)

    block = r - 500
    cell.paint(kit.PWELL_BLOCK, Box(-block, -block, block, block))
    cell.paint(kit.INDUCTOR_MARK, geometry.outer)

    pin_a = Box(geometry.outer.x2 - PIN_LENGTH, geometry.lead_a.y1, geometry.outer.x2, geometry.lead_a.y2)
    pin_b = Box(geometry.outer.x2 - PIN_LENGTH, geometry.underpass.y1, geometry.outer.x2, geometry.underpass.y2)
    cell.port("LA", kit.TOP_METAL2, pin_a)
    cell.port("LB", kit.TOP_METAL1, pin_b)
    cell.port("vss", "metal1", sides[1])
    # recognition of the kit's inductor2 device, drawn on the GDS by mark_inductor
    cell.marks = {"pins": {"LA": pin_a, "LB": pin_b}, "device": "inductor2",
                  "device_at": Box(-1000, -1000, 1000, 1000)}
    cell.geometry = geometry
    return cell


def deck_parameters(geometry, dbu=0.001):
    """w, s, d (um) and nr_r of the spiral as the kit's KLayout LVS deck measures an inductor2.

    The deck takes the narrowest width and space of TopMetal2 inside IND with projection
    metrics (the jogs make both smaller than drawn), counts the separate TopMetal2 pieces as
    turns, and forms d from the sides of the core's bounding box that no pin touches.
    """
    import klayout.db as kdb

    scale = round(0.001 / dbu)

    def region(boxes=(), polygons=()):
        result = kdb.Region()
        for box in boxes:
            result.insert(kdb.Box(box.x1 * scale, box.y1 * scale, box.x2 * scale, box.y2 * scale))
        for points in polygons:
            result.insert(kdb.Polygon([kdb.Point(x * scale, y * scale) for x, y in points]))
        return result.merged()

    tm2 = region([geometry.lead_a], geometry.winding)
    core = (tm2 + region([geometry.underpass])).merged()
    outer = geometry.outer
    marker_length = max(outer.width, outer.height) * scale
    projection = kdb.Metrics.Projection
    widths = [pair.distance() for pair in
              tm2.width_check(marker_length, metrics=projection, min_projection=10)]
    widths = [value for value in widths if value > 0]
    spaces = [pair.distance() for pair in tm2.space_check(marker_length, metrics=projection)]
    width = min(widths) if widths else 0
    space = min(spaces) if spaces else 0
    turns = tm2.count()
    pins = region([Box(outer.x2 - 1, geometry.lead_a.y1, outer.x2, geometry.lead_a.y2),
                   Box(outer.x2 - 1, geometry.underpass.y1, outer.x2, geometry.underpass.y2)])
    extents = core.extents().edges()
    free = extents.not_interacting(extents.interacting(pins))
    diameter = free.length() - 2 * (turns - 1) * space - 2 * turns * width
    return {"w": width * dbu, "s": space * dbu, "d": max(diameter, 0) * dbu, "nr_r": turns}


def sizes_of(design, name):
    return cell_values(design, name, PARAMETERS)


def layout(design, name):
    return spiral_cell(design["kit_module"], name, **sizes_of(design, name))


def schematic(design, name, template="cells/spiral.spice.j2"):
    sizes = sizes_of(design, name)
    geometry = spiral_geometry(design["kit_module"], **sizes)
    deck = {key: f"{value:g}" for key, value in deck_parameters(geometry).items()}
    return render(template, name=name, deck=deck, **sizes)


def views(design, name):
    """The CDL that the kit's KLayout LVS deck reads, beside the SPICE schematic."""
    return {Path("klayout", f"{name}.cdl"): schematic(design, name, "cells/spiral.cdl.j2")}


def check(design, name, out):
    from ..checks import shield_check

    return shield_check.check(Path(out, "gds", f"{name}.gds"), name, design["path"], name)
