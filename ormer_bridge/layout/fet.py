"""A multi-finger MOS device from Magic's sg13g2 generator, with the geometry our wiring needs.

The generator draws Metal2 strips over every source and drain column and a Metal2 gate
bar over the poly contacts (on top for NMOS, at the bottom for PMOS). Even strips are the
drain side of the generator's first finger, odd strips the source side.
"""

from dataclasses import dataclass

from .cell import Box, SizeError, to_nm


@dataclass(frozen=True)
class Fet:
    kind: str          # "nmos" or "pmos"
    width: int         # finger width, nm
    length: int        # nm
    fingers: int
    box: Box           # bounding box of the generated cell, placed
    activ: Box
    strips: tuple      # centre x of each Metal2 source/drain strip
    strip_y: tuple     # (bottom, top) of the part of every strip that is always Metal2
    gate_bar: Box

    @property
    def drains(self):
        return self.strips[0::2]

    @property
    def sources(self):
        return self.strips[1::2]


def fet_size(kit, kind, finger_width, length, fingers):
    """Bounding box size (nm) of a generated device, and the offsets of its parts."""
    grid = round(kit.GRID * 1000)
    geometry = {key: to_nm(value, grid) for key, value in kit.FET.items()}
    if fingers < 1 or int(fingers) != fingers:
        raise SizeError(f"{kind}: finger count {fingers} must be a whole number of at least 1")
    if finger_width < to_nm(kit.MOS_WIDTH_MIN, grid):
        raise SizeError(f"{kind}: finger width {finger_width / 1000} um is below the kit "
                        f"minimum of {kit.MOS_WIDTH_MIN} um")
    if length < to_nm(kit.MOS_LENGTH_MIN, grid):
        raise SizeError(f"{kind}: length {length / 1000} um is below the kit minimum of "
                        f"{kit.MOS_LENGTH_MIN} um (Gat.a1)")
    if length >= 420:
        raise SizeError(f"{kind}: the generator places gate vias differently from 0.42 um "
                        "on, which this wiring does not model")
    # A drain via with its Metal3 end caps must fit on a strip (Vn.a, Vn.c1).
    least = (to_nm(kit.RULES["Vn.a"], grid) + 2 * to_nm(kit.RULES["Vn.c1"], grid)
             + 2 * geometry["strip_inset"])
    if finger_width < least:
        raise SizeError(f"{kind}: finger width {finger_width / 1000} um leaves no room for "
                        f"the drain vias; use at least {least / 1000} um")
    pitch = length + geometry["sd_pitch_extra"]
    activ_width = fingers * pitch + 2 * geometry["contact_to_activ"]
    if kind == "nmos":
        offset = (0, geometry["nmos_activ_bottom"])
        size = (activ_width, geometry["nmos_activ_bottom"] + finger_width
                + geometry["nmos_top_above_activ"])
    elif kind == "pmos":
        margin = geometry["pmos_well_margin"]
        offset = (margin, geometry["pmos_activ_bottom"])
        size = (activ_width + 2 * margin, geometry["pmos_activ_bottom"] + finger_width + margin)
    else:
        raise SizeError(f"unknown device kind '{kind}'")
    return size, offset, pitch, geometry


def place_fet(cell, kit, instance, kind, finger_width, length, fingers, x, y):
    """Place a device with its bounding box's lower left at (x, y); all sizes in nm."""
    size, offset, pitch, geometry = fet_size(kit, kind, finger_width, length, fingers)
    box = Box(x, y, x + size[0], y + size[1])
    activ = Box(x + offset[0], y + offset[1],
                x + offset[0] + fingers * pitch + 2 * geometry["contact_to_activ"],
                y + offset[1] + finger_width)
    first = activ.x1 + geometry["contact_to_activ"]
    strips = tuple(first + k * pitch for k in range(fingers + 1))
    strip_y = (activ.y1 + geometry["strip_inset"], activ.y2 - geometry["strip_inset"])
    edge = geometry["gate_bar_edge"]
    bar_x = (activ.x1 + geometry["contact_to_activ"], activ.x2 - geometry["contact_to_activ"])
    if kind == "nmos":
        gate_bar = Box(bar_x[0], box.y2 - edge - geometry["gate_bar_height"], bar_x[1], box.y2 - edge)
    else:
        gate_bar = Box(bar_x[0], box.y1 + edge, bar_x[1], box.y1 + edge + geometry["gate_bar_height"])

    params = {"w": f"{finger_width / 1000:g}", "l": f"{length / 1000:g}", "nf": fingers, "m": 1,
              "guard": 0, "topc": 1 if kind == "nmos" else 0, "botc": 0 if kind == "nmos" else 1,
              "gate_ring": 0, "conn_gates": 1, "full_metal": 1, "viasrc": 100, "viadrn": 100,
              "viagate": 100, "doports": 0}
    cell.device(instance, kit.DEVICES[kind]["generator"], params, x, y, size)
    return Fet(kind, finger_width, length, fingers, box, activ, strips, strip_y, gate_bar)
