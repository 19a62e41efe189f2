"""Closed guard rings: a p+ substrate ring around NMOS and an n+ well ring around PMOS.

The ring's centre line is made a whole number of contact pitches on each side, by
growing the box it surrounds, so contacts sit at exactly the pitch all the way round.
The sign-off cells guard_ring_n and guard_ring_p each hold one small device of the ring's
type with its body on the ring's net, so that LVS shows the ring is the body.
"""

from ..design import DesignError
from ..parameters import (CHOICE, LENGTH, NET, Parameter, cell_values, check_nm, check_table,
                          grid_nm, kit_value)
from ..render import render
from .cell import Box, Cell, SizeError, to_nm
from .fet import place_fet

KINDS = ("n", "p")
DEVICES = {"n": "nmos", "p": "pmos"}
WELL_MARGIN = 300       # NWell beyond an n+ ring (NW.e needs 0.24)


def device_gap_least(kit):
    """Least gap (nm) from a generated device's box to the inner edge of its ring.

    An NMOS device's Activ reaches the sides of its box, so the gap is its Activ space to
    the ring (Act.b), and the ring's pSD, which Magic draws pSD.c1 beyond the ring's Activ,
    must stay pSD.d from that N+ Activ. The device's Metal1 (M1.e) and its gate (pSD.j) sit
    far enough inside the box to need a smaller gap, and so does every layer of a PMOS
    device in its NWell.
    """
    def rule(name):
        return round(kit_value(kit, name) * 1000)

    needs = [(rule("Act.b"), "Act.b"), (rule("pSD.d") + rule("pSD.c1"), "pSD.d + pSD.c1")]
    least = max(value for value, _ in needs)
    return least, " and ".join(text for value, text in needs if value == least)


RING_PARAMETERS = (
    Parameter("width", LENGTH, "um", least=("Cnt.a", "Cnt.c", "Cnt.c"), steps=2),
    Parameter("contact_pitch", LENGTH, "um", least=("Cnt.a", "Cnt.b")),
    Parameter("device_gap", LENGTH, "um", least=device_gap_least),
)
RING = {parameter.key: parameter for parameter in RING_PARAMETERS}

PARAMETERS = (
    Parameter("kind", CHOICE, choices=KINDS),
    Parameter("device_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("device_length", LENGTH, "um", least=("MOS_LENGTH_MIN",)),
    Parameter("port", NET),
)
USES_RING = True
DEVICE_PORTS = ("d", "g", "s")


def ring_values(design, readers=()):
    """The design's [guard_ring] table, checked; readers name the cells that need it."""
    if "guard_ring" not in design:
        cells = ", ".join(readers) or "a cell"
        raise DesignError(f"the design has no [guard_ring] table, which {cells} reads")
    return check_table(design["kit_module"], design["guard_ring"], RING_PARAMETERS,
                       "[guard_ring]")


def check_device_gap(kit, gap_nm):
    return check_nm(kit, RING["device_gap"], gap_nm, "device gap")


def ring_geometry(kit, inner, width_nm, pitch_nm):
    """Return the grown inner box and the outer box of a ring around inner."""
    grid = grid_nm(kit)
    check_nm(kit, RING["width"], width_nm, "ring width")
    check_nm(kit, RING["contact_pitch"], pitch_nm, "contact pitch")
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


def guard_ring_cell(kit, name, kind, device_width, device_length, width, pitch, device_gap,
                    port):
    """Sign-off cell: one device of the ring's type inside the ring, its body on the port.

    The device's drain, gate and source are labelled d, g and s on their Metal2, and the
    ring's port on its Metal1 corner. Sizes in um.
    """
    grid = grid_nm(kit)
    if kind not in KINDS:
        raise SizeError(f"{name}: ring kind '{kind}' is not one of {KINDS}")
    if port in DEVICE_PORTS:
        raise SizeError(f"{name}: the ring's port '{port}' is also a device port")
    gap = check_device_gap(kit, to_nm(device_gap, grid, "device gap"))
    cell = Cell(name, kit)
    fet = place_fet(cell, kit, "xm0", DEVICES[kind], to_nm(device_width, grid, "device width"),
                    to_nm(device_length, grid, "device length"), 1, 0, 0)
    grown, outer = draw_ring(cell, kit, kind, fet.box.grown(gap), to_nm(width, grid, "ring width"),
                             to_nm(pitch, grid, "contact pitch"))

    strip = to_nm(kit.FET["strip_width"], grid) // 2
    drain, source = (Box(x - strip, fet.strip_y[0], x + strip, fet.strip_y[1])
                     for x in (fet.drains[0], fet.sources[0]))
    for box in (drain, fet.gate_bar, source):
        cell.paint("metal2", box)
    cell.port("d", "metal2", drain)
    cell.port("g", "metal2", fet.gate_bar, "input")
    cell.port("s", "metal2", source)
    cell.port(port, "metal1", Box(outer.x1, outer.y1, grown.x1, grown.y1))
    return cell


def layout(design, name):
    spec = cell_values(design, name, PARAMETERS)
    ring = ring_values(design, [name])
    return guard_ring_cell(design["kit_module"], name, spec["kind"], spec["device_width"],
                           spec["device_length"], ring["width"], ring["contact_pitch"],
                           ring["device_gap"], spec["port"])


def schematic(design, name):
    spec = cell_values(design, name, PARAMETERS)
    device = DEVICES[spec["kind"]]
    return render("cells/guard_ring.spice.j2", name=name, kind=spec["kind"], port=spec["port"],
                  model=design["kit_module"].DEVICES[device]["model"],
                  width=f"{spec['device_width']:g}", length=f"{spec['device_length']:g}")
