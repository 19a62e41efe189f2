"""Layers that Magic cannot write, drawn on its GDS with KLayout.

The kit's LVS deck recognises an inductor2 device by pin rectangles on IND:pin, their
names on IND:text, and the device name on TEXT inside IND.
"""

import klayout.db as kdb


def add_marks(gds_path, cell_name, kit, marks):
    layout = kdb.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"cell {cell_name} is not in {gds_path}")
    scale = round(0.001 / layout.dbu)

    def box(b):
        return kdb.Box(b.x1 * scale, b.y1 * scale, b.x2 * scale, b.y2 * scale)

    pin_layer = layout.layer(*kit.GDS["IND.pin"])
    text_layer = layout.layer(*kit.GDS["IND.text"])
    for name, pin in marks["pins"].items():
        cell.shapes(pin_layer).insert(box(pin))
        centre = box(pin).center()
        cell.shapes(text_layer).insert(kdb.Text(name, kdb.Trans(centre.x, centre.y)))
    at = box(marks["device_at"]).center()
    cell.shapes(layout.layer(*kit.GDS["TEXT"])).insert(
        kdb.Text(marks["device"], kdb.Trans(at.x, at.y)))
    layout.write(str(gds_path))
