"""Small NMOS and PMOS groups with guard rings, drawn for the ring check tests."""

import klayout.db as kdb

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

PITCH = 0.36
CONTACT = 0.16
GATE_LENGTH = 0.13
FINGER_STEP = 0.5
SOURCE_DRAIN = 0.25
ACTIV_HEIGHT = 1.0

# Centre line of a ring around one group, relative to the group's origin.
# At 12 by 8 pitches a ring carries 40 contacts, one of them on each corner.
RING_LEFT = -0.85
RING_BOTTOM = -0.94
RING_SIDES = (12, 8)
RING_CONTACTS = 2 * sum(RING_SIDES)
RING_WIDTH = 0.6

NMOS_ORIGIN = (0.0, 0.0)
PMOS_ORIGIN = (11.0, 0.0)


class Drawing:
    def __init__(self, cell_name="ringtest"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell_name)

    def box(self, layer, left, bottom, right, top, cell=None):
        target = cell if cell is not None else self.top
        target.shapes(self.layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))
        return path

    def transistor(self, origin, fingers, implant, name):
        """Draw a multi-finger device in its own subcell, placed at origin."""
        cell = self.layout.create_cell(name)
        length = 2 * SOURCE_DRAIN + (fingers - 1) * FINGER_STEP + GATE_LENGTH
        self.box(ACTIV, 0, 0, length, ACTIV_HEIGHT, cell)
        for finger in range(fingers):
            left = SOURCE_DRAIN + finger * FINGER_STEP
            self.box(GATPOLY, left, -0.18, left + GATE_LENGTH, ACTIV_HEIGHT + 0.18, cell)
        if implant:
            self.box(PSD, -0.1, -0.1, length + 0.1, ACTIV_HEIGHT + 0.1, cell)
        placement = kdb.DCplxTrans(1.0, 0, False, origin[0], origin[1])
        self.top.insert(kdb.DCellInstArray(cell.cell_index(), placement))
        return length

    def ring(self, origin, kind, open_side=None, dropped=(), band_well=False,
             columns=RING_SIDES[0]):
        """Draw a guard ring whose contacts sit on its centre line at the pitch.

        Contacts are numbered counterclockwise from the lower left corner, so
        index 0 is that corner and index columns is the lower right one.
        """
        left = origin[0] + RING_LEFT
        bottom = origin[1] + RING_BOTTOM
        right = left + columns * PITCH
        top = bottom + RING_SIDES[1] * PITCH
        half = RING_WIDTH / 2
        sides = {
            "bottom": (left - half, bottom - half, right + half, bottom + half),
            "top": (left - half, top - half, right + half, top + half),
            "left": (left - half, bottom - half, left + half, top + half),
            "right": (right - half, bottom - half, right + half, top + half),
        }
        for name, (x0, y0, x1, y1) in sides.items():
            if name == open_side:
                continue
            self.box(ACTIV, x0, y0, x1, y1)
            if kind == "p":
                self.box(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
            elif band_well:
                self.box(NWELL, x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)

        rows = RING_SIDES[1]
        centres = [(left + step * PITCH, bottom) for step in range(columns)]
        centres += [(right, bottom + step * PITCH) for step in range(rows)]
        centres += [(right - step * PITCH, top) for step in range(columns)]
        centres += [(left, top - step * PITCH) for step in range(rows)]
        for index, (x, y) in enumerate(centres):
            if index in dropped:
                continue
            if open_side == "right" and x == right and bottom < y < top:
                continue
            self.box(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        return (left - half - 0.31, bottom - half - 0.31, right + half + 0.31, top + half + 0.31)


def build(path, cell_name="ringtest", nmos_fingers=4, pmos_fingers=3, nmos_ring="p",
          pmos_ring="n", nmos_ring_options=None, pmos_ring_options=None, second_nmos=False,
          second_ring_options=None):
    """Write an NMOS group and a PMOS group, each in its own ring.

    A ring kind of None leaves that ring out. With nmos_ring "n" the NMOS ring is
    an n+ ring on a band of NWell, and with pmos_ring "p" the PMOS ring is a p+
    ring outside a small NWell around the device. With second_nmos, a second
    NMOS group sits in a ring that shares its left side with the first.
    """
    drawing = Drawing(cell_name)

    if nmos_fingers:
        drawing.transistor(NMOS_ORIGIN, nmos_fingers, implant=False, name="nmos_group")
    if nmos_ring:
        options = dict(nmos_ring_options or {})
        if nmos_ring == "n":
            options["band_well"] = True
        drawing.ring(NMOS_ORIGIN, nmos_ring, **options)
    if second_nmos:
        origin = (NMOS_ORIGIN[0] + RING_SIDES[0] * PITCH, NMOS_ORIGIN[1])
        drawing.transistor(origin, nmos_fingers, implant=False, name="nmos_group_2")
        drawing.ring(origin, "p", **(second_ring_options or {}))

    if pmos_fingers:
        length = drawing.transistor(PMOS_ORIGIN, pmos_fingers, implant=True, name="pmos_group")
        if pmos_ring == "p":
            drawing.box(NWELL, PMOS_ORIGIN[0] - 0.31, PMOS_ORIGIN[1] - 0.31,
                        PMOS_ORIGIN[0] + length + 0.31, PMOS_ORIGIN[1] + ACTIV_HEIGHT + 0.31)
    if pmos_ring:
        well = drawing.ring(PMOS_ORIGIN, pmos_ring, **(pmos_ring_options or {}))
        if pmos_ring == "n":
            drawing.box(NWELL, *well)

    return drawing.write(path)


SCHEMATIC = """\
* ring check test cell
.subckt nleg d g s b
XMN0 d g s b sg13_lv_nmos w=2u l=0.13u ng={nmos_per_leg}
.ends nleg

.subckt {cell} a y vdd vss
{legs}XMP0 y a vdd vdd sg13_lv_pmos
+ w=3.0u l=130n ng={pmos_fingers} m=1
XC0 y vss cap_cmim w=5u l=5u
.ends {cell}
"""


def schematic(path, cell_name="ringtest", nmos_per_leg=2, nmos_legs=2, pmos_fingers=3):
    legs = "".join(f"X{leg} y a vss vss nleg\n" for leg in range(nmos_legs))
    path.write_text(SCHEMATIC.format(cell=cell_name, nmos_per_leg=nmos_per_leg,
                                     legs=legs, pmos_fingers=pmos_fingers))
    return path


def edit(path, change):
    """Read a GDS, let change(layout, top cell) alter it, and write it back."""
    layout = kdb.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    layout.write(str(path))
    return path
