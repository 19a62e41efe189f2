"""Closed guard rings: a p+ substrate ring around NMOS and an n+ well ring around PMOS.

The ring's centre line is made a whole number of contact pitches on each side, by
growing the box it surrounds, so contacts sit at exactly the pitch all the way round.
"""

from .cell import Box, Cell, SizeError, to_nm

KINDS = ("n", "p")
WELL_MARGIN = 300       # NWell beyond an n+ ring (NW.e needs 0.24)


def ring_geometry(kit, inner, width_nm, pitch_nm):
    """Return the grown inner box and the outer box of a ring around inner."""
    grid = round(kit.GRID * 1000)
    contact = to_nm(kit.RULES["Cnt.a"], grid)
    enclosure = to_nm(kit.RULES["Cnt.c"], grid)
    if width_nm < contact + 2 * enclosure:
        raise SizeError(f"ring width {width_nm / 1000} um is below a contact and its Activ "
                        f"enclosure ({(contact + 2 * enclosure) / 1000} um, Cnt.a and Cnt.c)")
    if pitch_nm < contact + to_nm(kit.RULES["Cnt.b"], grid):
        raise SizeError(f"contact pitch {pitch_nm / 1000} um is below Cnt.a plus Cnt.b")
    if inner.width <= 0 or inner.height <= 0:
        raise SizeError("a ring needs a box of positive size to surround")

    def grow_to_pitch(length):
        centre_line = length + width_nm
        steps = -(-centre_line // pitch_nm)
        return steps * pitch_nm - centre_line

    extra_x = grow_to_pitch(inner.width)
    extra_y = grow_to_pitch(inner.height)
    left = (extra_x // 2 // grid) * grid
    bottom = (extra_y // 2 // grid) * grid
    grown = Box(inner.x1 - left, inner.y1 - bottom,
                inner.x2 + extra_x - left, inner.y2 + extra_y - bottom)
    return grown, grown.grown(width_nm)


def draw_ring(cell, kit, kind, inner, width_nm, pitch_nm):
    """Draw a closed ring around inner; returns (grown inner box, outer box)."""
    if kind not in KINDS:
        raise SizeError(f"ring kind '{kind}' is not one of {KINDS}")
    grid = round(kit.GRID * 1000)
    grown, outer = ring_geometry(kit, inner, width_nm, pitch_nm)
    diff, contact = ((kit.PTAP_DIFF, kit.PTAP_CONTACT) if kind == "n"
                     else (kit.NTAP_DIFF, kit.NTAP_CONTACT))
    sides = [Box(outer.x1, outer.y1, outer.x2, grown.y1),   # bottom
             Box(outer.x1, grown.y2, outer.x2, outer.y2),   # top
             Box(outer.x1, grown.y1, grown.x1, grown.y2),   # left
             Box(grown.x2, grown.y1, outer.x2, grown.y2)]   # right
    for side in sides:
        cell.paint(diff, side)
        cell.paint("metal1", side)

    # contacts on the centre line, corners included, at exactly the pitch
    half = to_nm(kit.RULES["Cnt.a"], grid) // 2
    line = grown.grown(width_nm // 2)
    if (width_nm // 2) % grid:
        raise SizeError(f"ring width {width_nm / 1000} um must be an even number of grid steps")
    for x in range(line.x1, line.x2 + 1, pitch_nm):
        for y in (line.y1, line.y2):
            cell.paint(contact, Box(x - half, y - half, x + half, y + half))
    for y in range(line.y1 + pitch_nm, line.y2, pitch_nm):
        for x in (line.x1, line.x2):
            cell.paint(contact, Box(x - half, y - half, x + half, y + half))

    if kind == "p":
        if WELL_MARGIN < to_nm(kit.RULES["NW.e"], grid):
            raise SizeError("the NWell margin around an n+ ring is below NW.e")
        cell.paint(kit.NWELL, outer.grown(WELL_MARGIN))
    return grown, outer


def guard_ring_cell(kit, name, kind, inner_width, inner_height, width, pitch, port):
    """Sign-off cell: a ring around an empty box, with its one labelled port."""
    grid = round(kit.GRID * 1000)
    cell = Cell(name, kit)
    inner = Box(0, 0, to_nm(inner_width, grid, "inner width"),
                to_nm(inner_height, grid, "inner height"))
    grown, outer = draw_ring(cell, kit, kind, inner, to_nm(width, grid, "ring width"),
                             to_nm(pitch, grid, "contact pitch"))
    cell.port(port, "metal1", Box(outer.x1, outer.y1, grown.x1, grown.y1))
    return cell
