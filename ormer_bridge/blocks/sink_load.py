"""The clock load: sink inverters on an H-tree mesh, each driving a MOS gate capacitance.

Each sink is one inverter from the inverter generator followed by load columns, each
column an NMOS capacitor to vss below and a PMOS capacitor to vdd_sink above, so that the
sink's rails, rings and middle band run straight through the row. The capacitors use the
sink's finger widths at a longer length, and their gates join on Metal2 and rise to the
sink's Metal4 output strap. Sinks sit in a grid of translated copies, each fed at the left
end of its input bus from a Metal5 H-tree whose every leaf is the same length from the
clk pin at the tree's root.
"""

from ..layout.cell import Box, Cell, SizeError, to_nm
from ..layout.fet import fet_size, place_fet
from ..layout.guard_ring import WELL_MARGIN, check_device_gap, draw_ring, ring_geometry, ring_values
from ..layout.inverter import (COLUMN_SPACE, RISER_PITCH, RISER_WIDTH,
                               WELL_GAP, inverter_cell, split_fingers)
from ..layout.wiring import RAIL_CLEARANCE, tie_to_ring
from ..parameters import COUNT, LENGTH, Parameter, cell_values
from ..render import render

STRAP_METAL = "metal4"
MESH_METAL = "metal5"
BUS_HEIGHT = 500
SINK_SPACE = 4000       # between neighbouring sinks in a row; holds the right one's tap
ROW_SPACE = 2000        # from one row's NWell to the next row's vss rail
TAP_GAP = 800           # input tap to the rails and rings of its own sink
SUPPLY_WIDTH = 3000
SUPPLY_SPACE = 1500

# The mesh is centred on the kit grid, so its width is an even number of grid steps.
PARAMETERS = (
    Parameter("sinks", COUNT),
    Parameter("columns", COUNT),
    Parameter("nmos_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("pmos_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("length", LENGTH, "um", least=("MOS_LENGTH_MIN",)),
    Parameter("nmos_finger_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("pmos_finger_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("groups", COUNT),
    Parameter("load_nmos_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("load_pmos_width", LENGTH, "um", least=("MOS_WIDTH_MIN",)),
    Parameter("load_length", LENGTH, "um", least=("MOS_LENGTH_MIN",)),
    Parameter("load_groups", COUNT),
    Parameter("mesh_width", LENGTH, "um", least=("Mn.a",), steps=2),
)
USES_RING = True


def power_of_two(value):
    return value >= 1 and value & (value - 1) == 0


def sizes(design, name):
    """Read and check the cell's sizes; all lengths in nm from here on."""
    kit = design["kit_module"]
    spec = cell_values(design, name, PARAMETERS)
    grid = round(kit.GRID * 1000)
    sinks, columns = spec["sinks"], spec["columns"]
    if sinks % columns:
        raise SizeError(f"{name}: {sinks} sinks do not fill rows of {columns}")
    rows = sinks // columns
    square = max(columns, rows) <= 2 * min(columns, rows)
    if not (power_of_two(columns) and power_of_two(rows) and square):
        raise SizeError(f"{name}: a grid of {columns} by {rows} sinks (columns by rows); both "
                        f"must be powers of two within a factor of two of each other for every "
                        f"leaf of the H-tree to be the same length")

    ring = ring_values(design, [name])
    values = dict(
        sinks=sinks, columns=columns, rows=rows, groups=spec["groups"],
        load_groups=spec["load_groups"],
        nmos_width=to_nm(spec["nmos_width"], grid, "NMOS width"),
        pmos_width=to_nm(spec["pmos_width"], grid, "PMOS width"),
        nmos_finger=to_nm(spec["nmos_finger_width"], grid, "NMOS finger width"),
        pmos_finger=to_nm(spec["pmos_finger_width"], grid, "PMOS finger width"),
        length=to_nm(spec["length"], grid, "length"),
        load_nmos_width=to_nm(spec["load_nmos_width"], grid, "load NMOS width"),
        load_pmos_width=to_nm(spec["load_pmos_width"], grid, "load PMOS width"),
        load_length=to_nm(spec["load_length"], grid, "load length"),
        mesh_width=to_nm(spec["mesh_width"], grid, "mesh width"),
        ring_width=to_nm(ring["width"], grid, "ring width"),
        pitch=to_nm(ring["contact_pitch"], grid, "contact pitch"),
        gap=check_device_gap(kit, to_nm(ring["device_gap"], grid, "device gap")))
    values["nmos_fingers"] = split_fingers("nmos", values["nmos_width"], values["nmos_finger"],
                                           values["groups"])
    values["pmos_fingers"] = split_fingers("pmos", values["pmos_width"], values["pmos_finger"],
                                           values["groups"])
    values["load_nmos_fingers"] = split_fingers("load nmos", values["load_nmos_width"],
                                                values["nmos_finger"], values["load_groups"])
    values["load_pmos_fingers"] = split_fingers("load pmos", values["load_pmos_width"],
                                                values["pmos_finger"], values["load_groups"])
    return values


def via_stack(cell, kit, box, bottom, top):
    """Vias from metal{bottom} up to metal{top} over box, which every metal between covers."""
    for level in range(bottom, top + 1):
        cell.paint(f"metal{level}", box)
    inner = box.grown(-100)
    for level in range(bottom, top):
        cell.paint(kit.VIAS[(f"metal{level}", f"metal{level + 1}")], inner)


def load_column(cell, kit, size, x0, oy, middle, prefix):
    """One load column at x0; returns its gate bus, its right edge and both device boxes."""
    grid = round(kit.GRID * 1000)
    finger_n, finger_p = size["nmos_finger"], size["pmos_finger"]
    length, gap = size["load_length"], size["gap"]
    ring_width, pitch = size["ring_width"], size["pitch"]
    nf_n, nf_p = size["load_nmos_fingers"], size["load_pmos_fingers"]

    # same finger widths as the sink, so these rings stand exactly where the sink's do
    size_n = fet_size(kit, "nmos", finger_n, length, nf_n)[0]
    size_p = fet_size(kit, "pmos", finger_p, length, nf_p)[0]
    outer_n = ring_geometry(kit, Box(0, 0, *size_n).grown(gap), ring_width, pitch)[1]
    outer_p = ring_geometry(kit, Box(0, 0, *size_p).grown(gap), ring_width, pitch)[1]
    column = max(outer_n.width, outer_p.width)
    ring_p_bottom = oy + outer_n.height + WELL_GAP + WELL_MARGIN

    def centred(width):
        return ((column - width) // 2 // grid) * grid

    n = place_fet(cell, kit, f"{prefix}n", "nmos", finger_n, length, nf_n,
                  x0 + centred(outer_n.width) - outer_n.x1, oy - outer_n.y1)
    p = place_fet(cell, kit, f"{prefix}p", "pmos", finger_p, length, nf_p,
                  x0 + centred(outer_p.width) - outer_p.x1, ring_p_bottom - outer_p.y1)
    ring_n = draw_ring(cell, kit, "n", n.box.grown(gap), ring_width, pitch)
    ring_p = draw_ring(cell, kit, "p", p.box.grown(gap), ring_width, pitch)

    # every source and drain strip to the outer ring side, as the sink's sources go
    tie_to_ring(cell, kit, n, ring_n, n.strips, upward=False)
    tie_to_ring(cell, kit, p, ring_p, p.strips, upward=True)

    # gates joined by risers where both gate bars run
    cell.paint("metal2", n.gate_bar)
    cell.paint("metal2", p.gate_bar)
    left, right = max(n.gate_bar.x1, p.gate_bar.x1), min(n.gate_bar.x2, p.gate_bar.x2)
    risers = []
    x = left
    while x + RISER_WIDTH <= right:
        risers.append(Box(x, n.gate_bar.y1, x + RISER_WIDTH, p.gate_bar.y2))
        x += RISER_PITCH
    if not risers:
        raise SizeError(f"{prefix}: the load's gate bars are too short for a gate riser")
    for riser in risers:
        cell.paint("metal2", riser)
    bus = Box(risers[0].x1, middle - BUS_HEIGHT // 2, risers[-1].x2, middle + BUS_HEIGHT // 2)
    cell.paint("metal2", bus)
    return bus, x0 + column, (n.box, p.box)


def draw_sink(cell, kit, size, origin, index):
    """Sink inverter and its load columns at origin; returns the boxes the array wires."""
    ox, oy = origin
    sink = inverter_cell(kit, f"sink{index}", size["nmos_width"] / 1000, size["pmos_width"] / 1000,
                         size["length"] / 1000, size["nmos_finger"] / 1000,
                         size["pmos_finger"] / 1000, size["groups"], STRAP_METAL,
                         size["ring_width"] / 1000, size["pitch"] / 1000, size["gap"] / 1000,
                         into=cell, origin=origin, prefix=f"xs{index}")
    middle = sink["in"].cy

    x = sink["bbox"].x2 + COLUMN_SPACE
    buses = []
    for group in range(size["load_groups"]):
        bus, right, (n_box, p_box) = load_column(cell, kit, size, x, oy, middle,
                                                 f"xc{index}g{group}")
        if (n_box.y1 - RAIL_CLEARANCE != sink["vss"].y2
                or p_box.y2 + RAIL_CLEARANCE != sink["vdd"].y1):
            raise SizeError(f"sink {index}: load devices do not line up with the sink's rails")
        buses.append(bus)
        x = right + COLUMN_SPACE
    right = x - COLUMN_SPACE

    # load gates up to the Metal4 output strap, which runs on over the load columns
    for bus in buses:
        row = Box(bus.x1 + 100, middle - 100, bus.x2 - 100, middle + 100)
        cell.paint(kit.VIAS[("metal2", "metal3")], row)
        cell.paint(kit.VIAS[("metal3", "metal4")], row)
    output = Box(sink["out"].x1, sink["out"].y1, buses[-1].x2, sink["out"].y2)
    cell.paint(STRAP_METAL, output)

    # rails and NWell through the load columns
    vss = Box(sink["vss"].x1, sink["vss"].y1, right, sink["vss"].y2)
    vdd = Box(sink["vdd"].x1, sink["vdd"].y1, right, sink["vdd"].y2)
    cell.paint("metal3", vss)
    cell.paint("metal3", vdd)
    well = sink["well"]
    cell.paint(kit.NWELL, Box(well.x1, well.y1, right + WELL_MARGIN, well.y2))

    # input tap left of the sink, from Metal2 up to the mesh
    half = size["mesh_width"] // 2
    tap = Box(ox - TAP_GAP - 2 * half, middle - half, ox - TAP_GAP, middle + half)
    via_stack(cell, kit, tap, 2, 5)
    bridge = Box(tap.x2 - 100, sink["in"].y1, sink["in"].x1 + 100, sink["in"].y2)
    cell.paint("metal2", bridge)
    wiring = {f"metal{level}": [tap] for level in range(2, 6)}
    wiring["metal2"] += [bridge, sink["in"]]
    return {"tap": tap, "in": sink["in"], "vss": vss, "vdd": vdd, "wiring": wiring,
            "bbox": Box(tap.x1, oy, right + WELL_MARGIN, well.y2)}


def h_tree(cell, points, columns, rows, width, bars, split_columns):
    """Join a grid of leaf points, column-major, by equal paths; returns the root.

    The split alternates between columns and rows, so that no bar lies on the line of the
    bar above it, where the two would merge into one wire and short-cut the inner leaves.
    """
    if len(points) == 1:
        return points[0]
    if split_columns:
        half = len(points) // 2
        first = h_tree(cell, points[:half], columns // 2, rows, width, bars, False)
        second = h_tree(cell, points[half:], columns // 2, rows, width, bars, False)
    else:
        first = h_tree(cell, [p for k, p in enumerate(points) if k % rows < rows // 2],
                       columns, rows // 2, width, bars, True)
        second = h_tree(cell, [p for k, p in enumerate(points) if k % rows >= rows // 2],
                        columns, rows // 2, width, bars, True)
    if first[0] != second[0] and first[1] != second[1]:
        raise SizeError("H-tree branches do not line up")
    half = width // 2
    bar = Box(min(first[0], second[0]) - half, min(first[1], second[1]) - half,
              max(first[0], second[0]) + half, max(first[1], second[1]) + half)
    cell.paint(MESH_METAL, bar)
    bars.append(bar)
    return ((first[0] + second[0]) // 2, (first[1] + second[1]) // 2)


def far_sink(size):
    """Index of the sink labelled far: the last one, top right, since every leaf is equal."""
    return size["sinks"] - 1


def layout(design, name):
    kit = design["kit_module"]
    grid = round(kit.GRID * 1000)
    size = sizes(design, name)

    # one sink drawn aside gives the pitch of the grid
    probe = draw_sink(Cell("probe", kit), kit, size, (0, 0), 0)
    width, height = probe["bbox"].width, probe["bbox"].height
    # Steps are whole pairs of grid steps, so every branch point of the tree is on grid.
    step_x = -(-(width + SINK_SPACE) // (2 * grid)) * 2 * grid
    step_y = -(-(height + ROW_SPACE) // (2 * grid)) * 2 * grid
    tap_offset = -probe["bbox"].x1

    cell = Cell(name, kit)
    sinks = []
    for column in range(size["columns"]):
        for row in range(size["rows"]):
            index = column * size["rows"] + row
            origin = (tap_offset + column * step_x, row * step_y)
            sinks.append(draw_sink(cell, kit, size, origin, index))

    # rails across each row of sinks, and the supply straps at the two ends
    right = max(sink["bbox"].x2 for sink in sinks)
    vss_strap_x = -SUPPLY_SPACE - SUPPLY_WIDTH
    vdd_strap_x = right + SUPPLY_SPACE
    bottom, top = min(s["vss"].y1 for s in sinks), max(s["vdd"].y2 for s in sinks)
    vss_strap = Box(vss_strap_x, bottom, vss_strap_x + SUPPLY_WIDTH, top)
    vdd_strap = Box(vdd_strap_x, bottom, vdd_strap_x + SUPPLY_WIDTH, top)
    cell.paint(STRAP_METAL, vss_strap)
    cell.paint(STRAP_METAL, vdd_strap)
    for row in range(size["rows"]):
        members = [sinks[column * size["rows"] + row] for column in range(size["columns"])]
        vss = Box(vss_strap.x1, members[0]["vss"].y1, members[-1]["vss"].x2, members[0]["vss"].y2)
        vdd = Box(members[0]["vdd"].x1, members[0]["vdd"].y1, vdd_strap.x2, members[0]["vdd"].y2)
        cell.paint("metal3", vss)
        cell.paint("metal3", vdd)
        for rail, strap in ((vss, vss_strap), (vdd, vdd_strap)):
            landing = Box(strap.x1, rail.y1, strap.x2, rail.y2).grown(-100)
            cell.paint(kit.VIAS[("metal3", "metal4")], landing)

    # the mesh from the clk pin at the root to every tap
    leaves = [(sink["tap"].cx // grid * grid, sink["tap"].cy // grid * grid) for sink in sinks]
    bars = []
    root = h_tree(cell, leaves, size["columns"], size["rows"], size["mesh_width"], bars,
                  size["columns"] >= size["rows"])
    half = size["mesh_width"] // 2
    pin = Box(root[0] - half, root[1] - half, root[0] + half, root[1] + half)

    cell.port("clk", MESH_METAL, pin, "input")
    cell.port("vdd_sink", STRAP_METAL, vdd_strap)
    cell.port("vss", STRAP_METAL, vss_strap)
    cell.label("far", "metal2", sinks[far_sink(size)]["in"])
    cell.clk_boxes = {layer: [box for sink in sinks for box in sink["wiring"][layer]]
                      for layer in sinks[0]["wiring"]}
    cell.clk_boxes[MESH_METAL] += bars + [pin]
    return cell


def schematic(design, name):
    kit = design["kit_module"]
    size = sizes(design, name)
    groups, load_groups = size["groups"], size["load_groups"]

    def um(nm):
        return f"{nm / 1000:g}"

    return render("cells/sink_load.spice.j2", name=name, sinks=size["sinks"], groups=groups,
                  load_groups=load_groups,
                  nmos_model=kit.DEVICES["nmos"]["model"], pmos_model=kit.DEVICES["pmos"]["model"],
                  length=um(size["length"]), load_length=um(size["load_length"]),
                  nmos_width=um(size["nmos_width"] // groups),
                  pmos_width=um(size["pmos_width"] // groups),
                  nmos_fingers=size["nmos_fingers"], pmos_fingers=size["pmos_fingers"],
                  load_nmos_width=um(size["load_nmos_width"] // load_groups),
                  load_pmos_width=um(size["load_pmos_width"] // load_groups),
                  load_nmos_fingers=size["load_nmos_fingers"],
                  load_pmos_fingers=size["load_pmos_fingers"])
