"""Multi-finger inverter with its fingers spread in groups along an output strap.

Each group is one NMOS and one PMOS device from the kit's generator, stacked in a column,
each inside its own guard ring. Drains are collected by Metal3 straps over each device and
joined by a vertical bar on the strap metal, which also carries the output strap that runs
along all groups. Gates are joined on Metal2 (the input) between the two rings. Sources
drop on Metal2 to the ring on the outer side of the column, which is tied by a via row to
the Metal3 rail (vss at the bottom, vdd at the top).
"""

from ..parameters import CHOICE, COUNT, LENGTH, Parameter, cell_values
from ..render import render
from .cell import Box, Cell, SizeError, to_nm
from .fet import fet_size, place_fet
from .guard_ring import WELL_MARGIN, check_device_gap, draw_ring, ring_geometry, ring_values
from .wiring import RAIL_CLEARANCE, tie_to_ring

STRAP_METALS = ("metal4", "metal5")
COLUMN_SPACE = 600      # between the rings of neighbouring groups
WELL_GAP = 600          # NMOS ring to NWell edge (NW.f needs 0.24)
BUS_HEIGHT = 500
RISER_WIDTH = 300       # under 0.39 um so that Mn.e does not apply at the gate bar
RISER_PITCH = 600


PARAMETERS = (
    Parameter("nmos_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("pmos_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("length", LENGTH, "um", least=("MOS_LENGTH_MIN",)),
    Parameter("nmos_finger_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("pmos_finger_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("groups", COUNT),
    Parameter("strap_metal", CHOICE, choices=STRAP_METALS),
)
USES_RING = True


def check_spacings(kit):
    """The fixed spacings above must hold the kit's rules."""
    grid = round(kit.GRID * 1000)
    rule = {name: to_nm(value, grid) for name, value in kit.RULES.items()}
    needs = [("COLUMN_SPACE", COLUMN_SPACE, max(rule["Act.b"] + 2 * rule["pSD.c1"], rule["M1.e"])),
             ("WELL_GAP", WELL_GAP, max(rule["NW.f"], rule["NW.d"])),
             ("WELL_MARGIN", WELL_MARGIN, rule["NW.e"]),
             ("RISER_PITCH", RISER_PITCH - RISER_WIDTH, rule["Mn.e"])]
    for name, value, least in needs:
        if value < least:
            raise SizeError(f"{name} of {value / 1000} um does not hold the kit's rule "
                            f"({least / 1000} um)")
    if RISER_WIDTH >= rule["Mn.e.width"]:
        raise SizeError("gate risers must stay narrower than the kit's wide-metal width (Mn.e)")


def split_fingers(kind, total_width, finger_width, groups):
    if groups < 1 or int(groups) != groups:
        raise SizeError(f"{kind}: group count {groups} must be a whole number of at least 1")
    if finger_width <= 0:
        raise SizeError(f"{kind}: finger width must be positive")
    fingers, rest = divmod(total_width, finger_width)
    if rest or fingers == 0:
        raise SizeError(f"{kind}: total width {total_width / 1000} um is not a whole number "
                        f"of {finger_width / 1000} um fingers")
    if fingers % groups:
        raise SizeError(f"{kind}: {fingers} fingers do not split into {groups} equal groups")
    return fingers // groups


def inverter_cell(kit, name, nmos_width, pmos_width, length, nmos_finger_width,
                  pmos_finger_width, groups, strap_metal, ring_width, contact_pitch, device_gap,
                  into=None, origin=(0, 0), prefix="x"):
    """The inverter as a cell of its own, or drawn into another cell at origin (nm).

    Drawn into another cell, it makes no ports and returns the boxes of its terminals
    (in, out, vdd, vss) for the caller to wire; alone, it returns the cell.
    """
    grid = round(kit.GRID * 1000)
    check_spacings(kit)
    if strap_metal not in STRAP_METALS:
        raise SizeError(f"strap metal '{strap_metal}' is not one of {STRAP_METALS}")
    length = to_nm(length, grid, "length")
    wn, wp = to_nm(nmos_finger_width, grid, "NMOS finger width"), to_nm(pmos_finger_width, grid, "PMOS finger width")
    nf_n = split_fingers("nmos", to_nm(nmos_width, grid, "NMOS width"), wn, groups)
    nf_p = split_fingers("pmos", to_nm(pmos_width, grid, "PMOS width"), wp, groups)
    ring_width = to_nm(ring_width, grid, "ring width")
    pitch = to_nm(contact_pitch, grid, "contact pitch")
    gap = check_device_gap(kit, to_nm(device_gap, grid, "device gap"))

    # ring boxes of one column, with the NMOS ring's outer corner at the origin
    size_n = fet_size(kit, "nmos", wn, length, nf_n)[0]
    size_p = fet_size(kit, "pmos", wp, length, nf_p)[0]
    grown_n, outer_n = ring_geometry(kit, Box(0, 0, *size_n).grown(gap), ring_width, pitch)
    grown_p, outer_p = ring_geometry(kit, Box(0, 0, *size_p).grown(gap), ring_width, pitch)
    column = max(outer_n.width, outer_p.width)

    def centred(width):
        return ((column - width) // 2 // grid) * grid

    dev_n = (centred(outer_n.width) - outer_n.x1, -outer_n.y1)
    well_bottom = outer_n.height + WELL_GAP
    ring_p_bottom = well_bottom + WELL_MARGIN
    dev_p = (centred(outer_p.width) - outer_p.x1, ring_p_bottom - outer_p.y1)
    middle = (outer_n.height + ring_p_bottom) // 2 // grid * grid

    cell = into if into is not None else Cell(name, kit)
    ox, oy = origin
    dev_n = (dev_n[0], dev_n[1] + oy)
    dev_p = (dev_p[0], dev_p[1] + oy)
    well_bottom += oy
    ring_p_bottom += oy
    middle += oy
    via_top = kit.VIAS[("metal3", "metal4")]
    input_bus = output_bus = None
    bars = []
    for group in range(groups):
        x0 = ox + group * (column + COLUMN_SPACE)
        n = place_fet(cell, kit, f"{prefix}mn{group}", "nmos", wn, length, nf_n, x0 + dev_n[0], dev_n[1])
        p = place_fet(cell, kit, f"{prefix}mp{group}", "pmos", wp, length, nf_p, x0 + dev_p[0], dev_p[1])
        ring_n = draw_ring(cell, kit, "n", n.box.grown(gap), ring_width, pitch)
        ring_p = draw_ring(cell, kit, "p", p.box.grown(gap), ring_width, pitch)

        # sources to the outer ring sides, which the via rows tie to the rails
        tie_to_ring(cell, kit, n, ring_n, n.sources, upward=False)
        tie_to_ring(cell, kit, p, ring_p, p.sources, upward=True)

        # drains onto a Metal3 strap over each device
        straps = []
        for fet in (n, p):
            strap = Box(fet.drains[0] - 300, fet.strip_y[0], fet.drains[-1] + 300, fet.strip_y[1])
            cell.paint("metal3", strap)
            for x in fet.drains:
                cell.paint(kit.VIAS[("metal2", "metal3")],
                           Box(x - 100, strap.y1 + 50, x + 100, strap.y2 - 50))
            straps.append(strap)

        # output bar from strap to strap on the strap metal
        half = min(straps[0].width, straps[1].width, 2000) // 2 // grid * grid
        bar = Box(n.box.cx - half, straps[0].y1, n.box.cx + half, straps[1].y2)
        cell.paint("metal4", bar)
        for strap in straps:
            landing = Box(bar.x1 + 50, strap.y1 + 50, bar.x2 - 50, strap.y2 - 50)
            cell.paint(via_top, landing)
            if strap_metal == "metal5":
                cell.paint(kit.VIAS[("metal4", "metal5")], landing)
        if strap_metal == "metal5":
            cell.paint("metal5", bar)
        bars.append(bar)

        # gate risers from the NMOS gate bar to the PMOS gate bar. The generator's bar
        # has via pads standing 45 nm proud of it, which leave Metal2 notches under
        # M2.b beside a riser, so the bar is filled out to its pads first.
        cell.paint("metal2", n.gate_bar)
        cell.paint("metal2", p.gate_bar)
        x = n.gate_bar.x1
        risers = []
        while x + RISER_WIDTH <= n.gate_bar.x2:
            risers.append(Box(x, n.gate_bar.y1, x + RISER_WIDTH, p.gate_bar.y2))
            x += RISER_PITCH
        if not risers:
            raise SizeError(f"{name}: the NMOS gate bar is too short for a gate riser")
        for riser in risers:
            cell.paint("metal2", riser)
        span = Box(risers[0].x1, middle - BUS_HEIGHT // 2, risers[-1].x2, middle + BUS_HEIGHT // 2)
        input_bus = span if input_bus is None else input_bus.union(span)
        span = Box(bar.x1, middle - BUS_HEIGHT // 2, bar.x2, middle + BUS_HEIGHT // 2)
        output_bus = span if output_bus is None else output_bus.union(span)

    width = groups * column + (groups - 1) * COLUMN_SPACE
    vss_rail = Box(ox, oy, ox + width, n.box.y1 - RAIL_CLEARANCE)
    vdd_rail = Box(ox, p.box.y2 + RAIL_CLEARANCE, ox + width, ring_p_bottom + outer_p.height)
    cell.paint("metal3", vss_rail)
    cell.paint("metal3", vdd_rail)
    cell.paint("metal2", input_bus)
    cell.paint(strap_metal, output_bus)
    well = Box(ox - WELL_MARGIN, well_bottom, ox + width + WELL_MARGIN, vdd_rail.y2 + WELL_MARGIN)
    cell.paint(kit.NWELL, well)
    if into is not None:
        return {"in": input_bus, "out": output_bus, "vdd": vdd_rail, "vss": vss_rail,
                "bbox": Box(ox, oy, ox + width, well.y2), "well": well,
                "nmos_fingers": nf_n, "pmos_fingers": nf_p}

    cell.port("in", "metal2", input_bus, "input")
    cell.port("out", strap_metal, output_bus, "output")
    cell.port("vdd", "metal3", vdd_rail)
    cell.port("vss", "metal3", vss_rail)
    cell.groups = {"nmos_fingers": nf_n, "pmos_fingers": nf_p}
    return cell


def layout(design, name):
    spec = cell_values(design, name, PARAMETERS)
    ring = ring_values(design, [name])
    return inverter_cell(design["kit_module"], name, **spec, ring_width=ring["width"],
                         contact_pitch=ring["contact_pitch"], device_gap=ring["device_gap"])


def schematic(design, name):
    kit = design["kit_module"]
    spec = cell_values(design, name, PARAMETERS)
    groups = spec["groups"]
    grid = round(kit.GRID * 1000)
    fingers = {kind: split_fingers(kind, to_nm(spec[f"{kind}_width"], grid, f"{kind} width"),
                                   to_nm(spec[f"{kind}_finger_width"], grid, f"{kind} finger width"),
                                   groups)
               for kind in ("nmos", "pmos")}
    return render("cells/inverter.spice.j2", name=name, groups=groups, length=f"{spec['length']:g}",
                  nmos_model=kit.DEVICES["nmos"]["model"], pmos_model=kit.DEVICES["pmos"]["model"],
                  nmos_fingers=fingers["nmos"], pmos_fingers=fingers["pmos"],
                  nmos_group_width=f"{spec['nmos_width'] / groups:g}",
                  pmos_group_width=f"{spec['pmos_width'] / groups:g}")
