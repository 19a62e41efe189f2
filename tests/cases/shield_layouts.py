"""A small spiral cell with its patterned ground shield, drawn for the shield check tests."""

import klayout.db as kdb

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
PSD = (14, 0)
IND = (27, 0)
TOP_METAL1 = (126, 0)
TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)

CELL = "shieldtest"

# R = 20 / 2 + 3 = 13 um, and floor((13 - 4 - 0.5) / 2) = 4 gives 9 strips a quadrant.
SIZES = {
    "d_out": 20.0,
    "keepout": 3.0,
    "ring_width": 2.0,
    "ring_gap": 3.0,
    "strip_width": 1.0,
    "strip_pitch": 2.0,
    "slot": 1.0,
    "corner_clear": 4.0,
}
RING_INNER = 13.0
REACH = 4
STRIPS = 2 * REACH + 1
CONTACT = 0.16
CONTACT_PITCH = 0.36


def design(path, cell_name=CELL, **changes):
    """Write a design file; a size changed to None is left out."""
    sizes = dict(SIZES, **changes)
    lines = ['kit = "sg13g2"', "", f"[cells.{cell_name}]", 'generator = "spiral"', "turns = 1"]
    lines += [f"{name} = {value!r}" for name, value in sizes.items() if value is not None]
    path.write_text("\n".join(lines) + "\n")
    return path


class Drawing:
    def __init__(self, cell_name=CELL):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell_name)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top))

    def frame(self, layer, inner, width, cuts=()):
        """A square ring with its inner edge at +-inner, cut at the named corners."""
        outer = inner + width
        gap = {corner: length for corner, length in cuts}
        sw, ne = gap.get("south-west", 0), gap.get("north-east", 0)
        self.box(layer, -outer + sw, -outer, outer, -inner)              # south
        self.box(layer, -outer, inner, outer - ne, outer)                # north
        self.box(layer, -outer, -inner + sw, -inner, inner)              # west
        self.box(layer, inner, -inner, outer, inner - ne)                # east
        return outer

    def contacts(self, line):
        """Contacts at the pitch along a square centre line, wherever Activ and Metal1 meet."""
        region = kdb.Region(self.top.begin_shapes_rec(self.layout.layer(*ACTIV)))
        region &= kdb.Region(self.top.begin_shapes_rec(self.layout.layer(*METAL1)))
        half = CONTACT / 2
        for step in range(int(2 * line / CONTACT_PITCH) + 1):
            along = -line + step * CONTACT_PITCH
            for x, y in ((along, -line), (along, line), (-line, along), (line, along)):
                box = kdb.DBox(x - half, y - half, x + half, y + half).to_itype(self.layout.dbu)
                if (kdb.Region(box) - region).is_empty():
                    self.top.shapes(self.layout.layer(*CONT)).insert(box)

    def write(self, path):
        self.layout.write(str(path))
        return path


def strip_boxes(ring_inner=RING_INNER, reach=REACH, width=1.0, pitch=2.0, slot=1.0):
    """(quadrant, index, box) of every strip, each from the slot to the ring."""
    for index in range(-reach, reach + 1):
        centre = index * pitch
        low, high = centre - width / 2, centre + width / 2
        start = abs(centre) + width / 2 + slot
        yield "north", index, (low, start, high, ring_inner)
        yield "south", index, (low, -ring_inner, high, -start)
        yield "east", index, (start, low, ring_inner, high)
        yield "west", index, (-ring_inner, low, -start, high)


def shortened(quadrant, box, length):
    left, bottom, right, top = box
    if quadrant == "north":
        return left, bottom, right, top - length
    if quadrant == "south":
        return left, bottom + length, right, top
    if quadrant == "east":
        return left, bottom, right - length, top
    return left + length, bottom, right, top


def build(path, cell_name=CELL, dropped=(), extra=(), short=None, ring_cuts=(("south-west", 3.0),),
          ring_offset=0.0, activ_cuts=(("south-west", 3.0),), ind=True, metal1=True,
          ind_inner=None, loops=(), bridge=False, diagonal=False, tie=("Activ", "pSD", "Cont")):
    """Write the test cell: winding, shield, vss ring on p+ diffusion, IND.

    dropped holds (quadrant, index) strips left out, extra the quadrants that get one
    strip beyond the outermost, and short maps (quadrant, index) to the length by which
    that strip stops short of the ring. The Metal1 ring and its Activ ring are cut at
    the corners named with their gap lengths; no cuts close them. ring_offset moves the
    ring's inner edge outward, away from the strips' ends. loops adds closed square rings
    as (layer, inner half size, width), bridge joins the Metal1 ring across its cut on
    Metal2, and diagonal adds a Metal1 piece centred on the north-east diagonal. tie names
    the layers of the ring's substrate tie that are drawn.
    """
    drawing = Drawing(cell_name)
    short = short or {}
    width = SIZES["ring_width"]

    # Winding: one open turn, its inner end dropping to a TopMetal1 underpass
    drawing.box(TOP_METAL2, -9, -9, 9, -8)
    drawing.box(TOP_METAL2, -9, 8, 9, 9)
    drawing.box(TOP_METAL2, -9, -8, -8, 8)
    drawing.box(TOP_METAL2, 8, 1, 9, 8)
    drawing.box(TOP_METAL2, 8, -8, 9, -1)
    drawing.box(TOP_METAL2, 9, 1, 15, 2)
    drawing.box(TOP_VIA2, 8.2, -1.8, 8.8, -1.2)
    drawing.box(TOP_METAL1, 8, -2, 15, -1)

    # Shield strips
    if metal1:
        for quadrant, index, box in strip_boxes():
            if (quadrant, index) in dropped:
                continue
            if (quadrant, index) in short:
                box = shortened(quadrant, box, short[(quadrant, index)])
            drawing.box(METAL1, *box)
        for quadrant, index, box in strip_boxes(reach=REACH + 1):
            if quadrant in extra and index == REACH + 1:
                drawing.box(METAL1, *box)
        if diagonal:
            drawing.box(METAL1, 5.0, 5.0, 5.4, 5.4)

    # vss ring on Metal1 over p+ diffusion, contacts along the diffusion's centre line
    inner = RING_INNER + ring_offset
    if metal1:
        drawing.frame(METAL1, inner, width, ring_cuts)
    if activ_cuts is not None:
        drawing.frame(ACTIV, inner, width, activ_cuts)
        drawing.frame(PSD, inner, width, activ_cuts)
        if "Cont" in tie:
            drawing.contacts(inner + width / 2)
        for name, layer in (("Activ", ACTIV), ("pSD", PSD)):
            if name not in tie:
                drawing.top.shapes(drawing.layout.layer(*layer)).clear()
    outer = inner + width
    if bridge:
        drawing.box(METAL2, -outer, -outer, -inner + 3.0, -inner)
        drawing.box(METAL2, -outer, -outer, -inner, -inner + 5.0)
        drawing.box(VIA1, -inner + 2.0, -outer + 0.5, -inner + 2.5, -outer + 1.0)
        drawing.box(VIA1, -outer + 0.5, -inner + 4.0, -outer + 1.0, -inner + 4.5)

    for layer, half, ring_width in loops:
        drawing.frame(layer, half, ring_width)

    if ind:
        half = outer if ind_inner is None else ind_inner
        drawing.box(IND, -half, -half, half, half)
    return drawing.write(path)


def edit(path, change):
    """Read a GDS, let change(layout, top cell) alter it, and write it back."""
    layout = kdb.Layout()
    layout.read(str(path))
    change(layout, layout.top_cell())
    layout.write(str(path))
    return path
