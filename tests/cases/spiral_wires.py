"""Small TopMetal2 and TopMetal1 cells for the winding extraction tests, sizes in um."""

import klayout.db as kdb

TOP_METAL2 = 134
TOP_METAL1 = 126
TOP_VIA2 = 133
METAL1 = 8
LAYERS = {"TopMetal2": TOP_METAL2, "TopMetal1": TOP_METAL1, "Metal1": METAL1}
CUT = 0.9


def box(x1, y1, x2, y2):
    return kdb.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def build(path, cell="wire", top_metal2=(), top_metal1=(), cuts=(), metal1=(), pins=None,
          texts=None):
    """Write a one-cell GDS.

    top_metal2, top_metal1 and metal1 hold boxes (x1, y1, x2, y2); cuts holds the lower
    left corners of TopVia2 cuts; pins maps a name to (metal, box) and draws the pin with
    its text at the centre; texts maps a name to (metal, x, y) for a text without a pin.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in ((TOP_METAL2, top_metal2), (TOP_METAL1, top_metal1), (METAL1, metal1)):
        for shape in boxes:
            top.shapes(layout.layer(layer, 0)).insert(box(*shape))
    for x, y in cuts:
        top.shapes(layout.layer(TOP_VIA2, 0)).insert(box(x, y, x + CUT, y + CUT))
    for name, (metal, shape) in (pins or {}).items():
        pin = box(*shape)
        top.shapes(layout.layer(LAYERS[metal], 2)).insert(pin)
        centre = pin.center()
        top.shapes(layout.layer(LAYERS[metal], 25)).insert(
            kdb.Text(name, kdb.Trans(centre.x, centre.y)))
    for name, (metal, x, y) in (texts or {}).items():
        top.shapes(layout.layer(LAYERS[metal], 25)).insert(
            kdb.Text(name, kdb.Trans(round(x * 1000), round(y * 1000))))
    layout.write(str(path))
    return path


def straight(path, length=250.0, width=10.0, pin=2.0):
    """A straight TopMetal2 wire with la and lb pins at its ends.

    A TopMetal1 stub with one cut hangs under the middle, so the polygon route finds
    all three layers, and it carries no current.
    """
    middle = length / 2
    return build(path, top_metal2=[(0, 0, length, width)],
                 top_metal1=[(middle - 1, 1, middle + 1, 3)], cuts=[(middle - 0.45, 1.55)],
                 pins={"la": ("TopMetal2", (0, 0, pin, width)),
                       "lb": ("TopMetal2", (length - pin, 0, length, width))})


def bend_with_underpass(path, two_ports=False):
    """TopMetal2 from la to a 2x2 array of cuts, then TopMetal1 to lb, all Manhattan."""
    pins = {"la": ("TopMetal2", (0, 0, 2, 10))}
    texts = {}
    if two_ports:
        pins["lb"] = ("TopMetal1", (88, 100, 98, 102))
    else:
        texts["lb"] = ("TopMetal1", 93, 101)
    return build(path, top_metal2=[(0, 0, 100, 10)], top_metal1=[(88, -2, 98, 102)],
                 cuts=[(90.5, 1.5), (92.5, 1.5), (90.5, 3.5), (92.5, 3.5)],
                 pins=pins, texts=texts)


def two_layers(path, cell="wire", top_metal2_length=100.0, top_metal1_length=100.0):
    """TopMetal2 from la to a 2x2 array of cuts, then TopMetal1 on to lb, both 10 um wide.

    Each metal is one rectangle, so its squares are its length over 10 um.
    """
    start = top_metal2_length - 12
    end = start + top_metal1_length
    cuts = [(start + x, y) for x in (2.5, 4.5) for y in (1.5, 3.5)]
    return build(path, cell, top_metal2=[(0, 0, top_metal2_length, 10)],
                 top_metal1=[(start, 0, end, 10)], cuts=cuts,
                 pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                       "lb": ("TopMetal1", (end - 2, 0, end, 10))})
