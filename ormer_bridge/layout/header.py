"""Wide switch array: the header Mph in PMOS, and the shorting switch Mns in NMOS.

The fingers are split into groups, each one generated device inside its own guard ring, and
the groups are placed in rows and columns. In every group the drains are collected by a
Metal3 strap over the device and lifted to a Metal4 bar, and the bars of a column join in a
Metal4 stripe that runs to the drain bus above the array. Sources drop on Metal2 to the
ring side away from the gate, where a via row ties them and the ring (the body) to a Metal3
source rail; the rails meet in a Metal3 spine on the right. The gate bars face the other
way, and Metal2 risers take them to a gate bus under (PMOS) or over (NMOS) each row, which
meet in a Metal2 spine on the left. Metal strips stay under the kit's 30 um width without
slits (Slt.c).
"""

from ..parameters import CHOICE, COUNT, LENGTH, Parameter, cell_values
from ..render import render
from .cell import Box, Cell, SizeError, to_nm
from .fet import fet_size, place_fet
from .guard_ring import WELL_MARGIN, check_device_gap, draw_ring, ring_geometry, ring_values
from .inverter import COLUMN_SPACE, RISER_PITCH, RISER_WIDTH, check_spacings, split_fingers
from .wiring import tie_to_ring

BUS_HEIGHT = 1500
BUS_GAP = 600          # gate bus to ring, and between rows
SPINE_WIDTH = 3000
SPINE_GAP = 1000
STRIPE_MAX = 20000     # Metal4 stripes stay well under Slt.c

PARAMETERS = (
    Parameter("kind", CHOICE, choices=("nmos", "pmos")),
    Parameter("width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("finger_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("fingers_per_group", COUNT),
    Parameter("rows", COUNT),
    Parameter("columns", COUNT),
    Parameter("length", LENGTH, "um", least=("MOS_LENGTH_MIN",)),
)
USES_RING = True


def switch_cell(kit, name, kind, width, finger_width, fingers_per_group, rows, columns, length,
                ring_width, contact_pitch, device_gap):
    grid = round(kit.GRID * 1000)
    check_spacings(kit)
    if kind not in ("nmos", "pmos"):
        raise SizeError(f"{name}: switch kind '{kind}' is not nmos or pmos")
    for label, count in (("row", rows), ("column", columns), ("fingers per group", fingers_per_group)):
        if count < 1 or int(count) != count:
            raise SizeError(f"{name}: {label} count {count} must be a whole number of at least 1")
    wf = to_nm(finger_width, grid, "finger width")
    length = to_nm(length, grid, "length")
    groups = rows * columns
    nf = split_fingers(kind, to_nm(width, grid, "width"), wf, groups)
    if nf != fingers_per_group:
        raise SizeError(f"{name}: {width} um in {groups} groups of {finger_width} um fingers is "
                        f"{nf} fingers a group, not {fingers_per_group}")
    ring_width = to_nm(ring_width, grid, "ring width")
    pitch = to_nm(contact_pitch, grid, "contact pitch")
    gap = check_device_gap(kit, to_nm(device_gap, grid, "device gap"))

    size = fet_size(kit, kind, wf, length, nf)[0]
    grown, outer = ring_geometry(kit, Box(0, 0, *size).grown(gap), ring_width, pitch)
    column_pitch = outer.width + COLUMN_SPACE
    row_pitch = outer.height + BUS_HEIGHT + 2 * BUS_GAP
    array_width = columns * column_pitch - COLUMN_SPACE
    pmos = kind == "pmos"

    cell = Cell(name, kit)
    gate_buses, source_rails, drain_bars = [], [], {c: [] for c in range(columns)}
    for row in range(rows):
        base = row * row_pitch
        # PMOS rows: gate bus, then the ring; NMOS rows: the ring, then the gate bus
        ring_bottom = base + (BUS_HEIGHT + BUS_GAP if pmos else 0)
        bus = (Box(0, base, array_width, base + BUS_HEIGHT) if pmos else
               Box(0, ring_bottom + outer.height + BUS_GAP,
                   array_width, ring_bottom + outer.height + BUS_GAP + BUS_HEIGHT))
        gate_buses.append(bus)
        for column in range(columns):
            x = column * column_pitch - outer.x1
            y = ring_bottom - outer.y1
            fet = place_fet(cell, kit, f"x{row}_{column}", kind, wf, length, nf, x, y)
            ring_grown, ring_outer = draw_ring(cell, kit, "p" if pmos else "n",
                                              fet.box.grown(gap), ring_width, pitch)

            # sources to the ring side away from the gate, and the via row there
            region = tie_to_ring(cell, kit, fet, (ring_grown, ring_outer), fet.sources, upward=pmos)
            if column == 0:
                source_rails.append(Box(0, region.y1, array_width, region.y2))

            # drains: Metal3 strap, Metal4 bar
            strap = Box(fet.drains[0] - 300, fet.strip_y[0], fet.drains[-1] + 300, fet.strip_y[1])
            cell.paint("metal3", strap)
            for xd in fet.drains:
                cell.paint(kit.VIAS[("metal2", "metal3")], Box(xd - 100, strap.y1 + 50, xd + 100, strap.y2 - 50))
            half = min(strap.width, STRIPE_MAX) // 2 // grid * grid
            bar = Box(strap.cx - half, strap.y1, strap.cx + half, strap.y2)
            cell.paint(kit.VIAS[("metal3", "metal4")], Box(bar.x1 + 50, bar.y1 + 50, bar.x2 - 50, bar.y2 - 50))
            drain_bars[column].append(bar)

            # gate bar filled out to its pads, risers to the row's gate bus
            cell.paint("metal2", fet.gate_bar)
            xr = fet.gate_bar.x1
            while xr + RISER_WIDTH <= fet.gate_bar.x2:
                if pmos:
                    cell.paint("metal2", Box(xr, bus.y2 - 100, xr + RISER_WIDTH, fet.gate_bar.y2))
                else:
                    cell.paint("metal2", Box(xr, fet.gate_bar.y1, xr + RISER_WIDTH, bus.y1 + 100))
                xr += RISER_PITCH
        cell.paint("metal2", bus)

    for rail in source_rails:
        cell.paint("metal3", Box(rail.x1, rail.y1, array_width + SPINE_GAP + SPINE_WIDTH, rail.y2))

    top = rows * row_pitch - BUS_GAP
    drain_bus = Box(0, top + BUS_GAP, array_width, top + BUS_GAP + BUS_HEIGHT)
    for column, bars in drain_bars.items():
        stripe = Box(min(b.x1 for b in bars), min(b.y1 for b in bars), max(b.x2 for b in bars), drain_bus.y2)
        cell.paint("metal4", stripe)
    cell.paint("metal4", drain_bus)

    gate_spine = Box(-SPINE_GAP - SPINE_WIDTH, gate_buses[0].y1, -SPINE_GAP, gate_buses[-1].y2)
    for bus in gate_buses:
        cell.paint("metal2", Box(gate_spine.x1, bus.y1, bus.x1, bus.y2))
    cell.paint("metal2", gate_spine)
    source_spine = Box(array_width + SPINE_GAP, min(r.y1 for r in source_rails),
                       array_width + SPINE_GAP + SPINE_WIDTH, max(r.y2 for r in source_rails))
    cell.paint("metal3", source_spine)
    if pmos:
        cell.paint(kit.NWELL, Box(-WELL_MARGIN, gate_buses[0].y2 + BUS_GAP - WELL_MARGIN,
                                  array_width + WELL_MARGIN, source_rails[-1].y2 + WELL_MARGIN))

    cell.port("d", "metal4", drain_bus)
    cell.port("g", "metal2", gate_spine, "input")
    cell.port("s", "metal3", source_spine)
    cell.groups = {"fingers": nf, "groups": groups}
    return cell


def layout(design, name):
    spec = cell_values(design, name, PARAMETERS)
    ring = ring_values(design, [name])
    return switch_cell(design["kit_module"], name, **spec, ring_width=ring["width"],
                       contact_pitch=ring["contact_pitch"], device_gap=ring["device_gap"])


def schematic(design, name):
    kit = design["kit_module"]
    spec = cell_values(design, name, PARAMETERS)
    grid = round(kit.GRID * 1000)
    groups = spec["rows"] * spec["columns"]
    nf = split_fingers(spec["kind"], to_nm(spec["width"], grid, "width"),
                       to_nm(spec["finger_width"], grid, "finger width"), groups)
    return render("cells/header_array.spice.j2", name=name, kind=spec["kind"], groups=groups,
                  model=kit.DEVICES[spec["kind"]]["model"], length=f"{spec['length']:g}",
                  group_width=f"{spec['width'] / groups:g}", fingers=nf)
