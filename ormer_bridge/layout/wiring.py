"""Wiring shared by the generators that place devices inside guard rings."""

from .cell import Box

RAIL_CLEARANCE = 100    # Metal2 and rails stop this far outside a device box


def tie_to_ring(cell, kit, fet, ring, strips, upward):
    """Take strips on Metal2 to the ring side beyond the device and tie that side to Metal3.

    With upward the top side is used (PMOS groups, whose gate bar is at the bottom), else
    the bottom side. The via row joins the ring's Metal1, the strips' Metal2 and a Metal3
    rail above it, so sources and body share one path. Returns the Metal2 region.
    """
    grown, outer = ring
    if upward:
        region = Box(grown.x1, fet.box.y2 + RAIL_CLEARANCE, grown.x2, outer.y2)
        centre = (outer.y2 + grown.y2) // 2
    else:
        region = Box(grown.x1, outer.y1, grown.x2, fet.box.y1 - RAIL_CLEARANCE)
        centre = (outer.y1 + grown.y1) // 2
    cell.paint("metal2", region)
    for x in strips:
        if upward:
            cell.paint("metal2", Box(x - 100, fet.strip_y[1] - 100, x + 100, region.y1 + 100))
        else:
            cell.paint("metal2", Box(x - 100, region.y2 - 100, x + 100, fet.strip_y[0] + 100))
    row = Box(grown.x1 + 200, centre - 100, grown.x2 - 200, centre + 100)
    cell.paint(kit.VIAS[("metal1", "metal2")], row)
    cell.paint(kit.VIAS[("metal2", "metal3")], row)
    return region
