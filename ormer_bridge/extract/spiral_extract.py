"""Magic's resistance and capacitance of a spiral winding, and its resistance from the polygons.

Magic extracts a scratch copy of the cell in one of the kit's extraction styles. For R the
copy holds only the winding, and Magic's lumped resistance of the winding net, worked out
from the area and perimeter of each resistance class, is added to that of the TopVia2 cuts.
Two other routes run extresist, on the winding as drawn and on a copy turned by 45 degrees,
and reduce its resistor network by a nodal solve. For C the copy holds the whole cell with
its shield, and ext2spice's capacitors from the winding to the shield and substrate are
summed. The polygon route rasterises the same winding and solves the nodal problem on the
pixels.
"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as sparse_linalg

from ..kits import KitError, load_kit, pdk_path
from ..scratch import ScratchError, clear_folder
from ..spice import spice_value

PIN_DATATYPE = 2
TEXT_DATATYPE = 25
NO_FILL_DATATYPE = 23
WINDING_LAYERS = ("TopMetal2", "TopVia2", "TopMetal1")
WINDING_METALS = ("TopMetal2", "TopMetal1")
NO_FILL_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                  "TopMetal1", "TopMetal2")
TERMINALS = ("la", "lb")
GROUND_NETS = ("vss",)
MAGIC_SECONDS = 120
PIXEL_UM = 0.25

CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ExtractionError(Exception):
    pass


@dataclass
class Network:
    nodes: dict          # name -> (x, y) in Magic's internal units
    resistors: list      # (node, node, ohm)
    unit_nm: float = 0.0


@dataclass
class ExtNets:
    milliohm_per_unit: float     # the file's resistance unit
    unit_nm: float               # the file's length unit
    sheets: list                 # milliohm per square of each resistance class
    nodes: dict                  # name -> (resistance in file units, [(area, perimeter)])
    equivalences: list           # (name, name)


@dataclass
class Resistance:
    ohm: float
    source: str


@dataclass
class Capacitance:
    farad: float
    source: str
    parts: list          # (winding node, ground node, farad)


def magic_style(kit, style):
    if style not in kit.MAGIC_STYLES:
        known = ", ".join(kit.MAGIC_STYLES)
        raise ExtractionError(f"unknown extraction style '{style}'; known styles: {known}")
    return kit.MAGIC_STYLES[style]


# Scratch copies of the cell

def load_flat(gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractionError(f"GDS {gds} does not exist")
    if not CELL_NAME.fullmatch(cell_name):
        raise ExtractionError(f"cell name '{cell_name}' is not a plain identifier")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"GDS {gds} cannot be read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractionError(f"cell {cell_name} is not in {gds}")
    cell.flatten(True)
    return layout, cell


def layer_shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region(), kdb.Texts()
    return kdb.Region(cell.begin_shapes_rec(index)), kdb.Texts(cell.begin_shapes_rec(index))


def find_terminal(kit, layout, cell, name):
    """The metal, label point and pin box of a terminal, found by its text on a winding metal."""
    for metal in WINDING_METALS:
        layer = kit.GDS[metal][0]
        _, texts = layer_shapes(layout, cell, layer, TEXT_DATATYPE)
        points = [text.position() for text in texts.each() if text.string.lower() == name]
        if not points:
            continue
        pins, _ = layer_shapes(layout, cell, layer, PIN_DATATYPE)
        boxes = [pin.bbox() for pin in pins.each() if pin.bbox().contains(points[0])]
        if not boxes:
            raise ExtractionError(f"terminal {name}: its text on {metal} lies on no pin shape")
        return metal, points[0], boxes[0]
    raise ExtractionError(f"terminal {name}: no text '{name}' on TopMetal2 or TopMetal1")


def write_winding_copy(kit, gds, cell_name, path):
    """The winding alone, with a port at la and a plain label at lb.

    Magic 8.3.629 segfaults in extresist when two ports of one net are shorted, and to
    Magic la and lb are one net. A plain label still becomes a node of the network, so
    lb keeps only its text and no pin.
    """
    layout, cell = load_flat(gds, cell_name)
    copy = kdb.Layout()
    copy.dbu = layout.dbu
    target = copy.create_cell(cell_name)
    # shapes as drawn, since Magic's network depends on how the layer is cut up
    for name in WINDING_LAYERS:
        index = layout.find_layer(*kit.GDS[name])
        if index is None or cell.shapes(index).is_empty():
            raise ExtractionError(f"cell {cell_name} has no {name}")
        target.shapes(copy.layer(*kit.GDS[name])).insert(cell.shapes(index))
    for name in TERMINALS:
        metal, point, box = find_terminal(kit, layout, cell, name)
        layer = kit.GDS[metal][0]
        target.shapes(copy.layer(layer, TEXT_DATATYPE)).insert(
            kdb.Text(name, kdb.Trans(point.x, point.y)))
        if name == "la":
            target.shapes(copy.layer(layer, PIN_DATATYPE)).insert(box)
    copy.write(str(path))


def write_shielded_copy(kit, gds, cell_name, path):
    """The whole cell less its no-fill markers.

    Magic reads a no-fill marker as an obstruction type on the plane of its metal. The
    obstruction then borders the winding's edges, so their fringe capacitance is lost,
    and it stands in the shield's gaps, so the area capacitance to the substrate is lost
    too. On the design file's spiral the markers took Magic's figure from 318 to 138 fF.
    """
    layout, cell = load_flat(gds, cell_name)
    for name in NO_FILL_LAYERS:
        index = layout.find_layer(kit.GDS[name][0], NO_FILL_DATATYPE)
        if index is not None:
            cell.clear(index)
    layout.write(str(path))


# Magic

def magic_rcfile(kit):
    try:
        rcfile = pdk_path(kit.MAGICRC)
    except KitError as error:
        raise ExtractionError(str(error)) from None
    if not rcfile.is_file():
        raise ExtractionError(f"the kit's Magic set-up {rcfile} does not exist")
    return rcfile


def run_magic(kit, script, folder, cell_name, timeout=MAGIC_SECONDS):
    folder = Path(folder)
    for suffix in (".ext", ".res.ext", ".spice"):
        (folder / f"{cell_name}{suffix}").unlink(missing_ok=True)
    script_path = folder / "extract.tcl"
    log_path = folder / "magic.log"
    script_path.write_text(script)
    rcfile = magic_rcfile(kit)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script_path.name]
    try:
        with open(log_path, "w") as log:
            completed = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError as error:
        raise ExtractionError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ExtractionError(f"Magic did not finish within {timeout:g} s; "
                              f"log {log_path}") from error
    if completed.returncode in (139, -11):
        raise ExtractionError(f"Magic crashed (segmentation fault, exit {completed.returncode}); "
                              f"log {log_path}")
    if completed.returncode != 0:
        raise ExtractionError(f"Magic exited with {completed.returncode}; log {log_path}")
    return log_path.read_text(errors="replace")


def scratch_folder(folder, gds):
    if not Path(gds).is_file():
        raise ExtractionError(f"GDS {gds} does not exist")
    try:
        return clear_folder(folder, keep=(gds,))
    except ScratchError as error:
        raise ExtractionError(str(error)) from error


def check_style_taken(log, ext_path, style_name):
    if f'Extraction style is now "{style_name}"' not in log:
        raise ExtractionError(f"Magic did not take extraction style {style_name}")
    if not ext_path.is_file():
        raise ExtractionError(f"Magic wrote no {ext_path.name}")
    styles = [line.split(None, 1)[1].strip() for line in ext_path.read_text().splitlines()
              if line.startswith("style ")]
    if styles != [style_name]:
        raise ExtractionError(f"{ext_path.name} was extracted in style {styles}, not {style_name}")


def magic_network(kit, winding_gds, cell_name, style, folder, timeout=MAGIC_SECONDS):
    """Run extresist on a prepared winding copy and read the network it writes."""
    style_name = magic_style(kit, style)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Simplification would fold the network into the one port and leave no resistor.
    # The network is read from the .res.ext, because ext2spice names lb after la (one
    # net to Magic) and adds 0.5 mohm to every resistor.
    script = "\n".join([
        f"gds read {{{Path(winding_gds).resolve()}}}",
        f"load {cell_name}",
        "select top cell",
        f"extract style {style_name}",
        "extract all",
        "extresist tolerance 1",
        "extresist simplify off",
        "extresist all",
        "quit -noprompt",
        ""])
    log = run_magic(kit, script, folder, cell_name, timeout)
    check_style_taken(log, folder / f"{cell_name}.ext", style_name)
    res_path = folder / f"{cell_name}.res.ext"
    if not res_path.is_file():
        raise ExtractionError(f"Magic wrote no resistor network ({res_path.name} is missing)")
    network = parse_res_ext(res_path.read_text())
    if not network.resistors:
        raise ExtractionError(f"Magic gave no resistor network: {res_path.name} holds no resistor")
    return network


def parse_res_ext(text):
    """Nodes and resistors of an extresist network (.res.ext), every line accounted for."""
    nodes = {}
    resistors = []
    unit_nm = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "scale" and len(fields) == 4:
                for value in fields[1:]:
                    float(value)
                unit_nm = float(fields[3]) * 10
            elif fields[0] == "rnode" and len(fields) == 7:
                nodes[unquote(fields[1])] = (int(fields[4]), int(fields[5]))
            elif fields[0] == "resist" and len(fields) == 4:
                ohm = float(fields[3])
                if not ohm > 0:
                    raise ValueError(fields[3])
                resistors.append((unquote(fields[1]), unquote(fields[2]), ohm))
            else:
                raise ValueError(fields[0])
        except ValueError as error:
            raise ExtractionError(f"resistor network line {number} is not understood: "
                                  f"'{line.strip()}'") from error
    return Network(nodes, resistors, unit_nm)


def unquote(text):
    if len(text) < 3 or text[0] != '"' or text[-1] != '"':
        raise ValueError(text)
    return text[1:-1]


def network_arrays(resistors, node_a, node_b):
    """Node numbers and the two ends and conductance of every resistor of a network."""
    names = {}
    for first, second, _ in resistors:
        names.setdefault(first, len(names))
        names.setdefault(second, len(names))
    for node in (node_a, node_b):
        if node not in names:
            raise ExtractionError(f"the resistor network has no node {node}")
    if node_a == node_b:
        raise ExtractionError("the two terminals of the reduction are the same node")
    first = np.array([names[a] for a, _, _ in resistors])
    second = np.array([names[b] for _, b, _ in resistors])
    conductance = 1.0 / np.array([ohm for _, _, ohm in resistors])
    return names, first, second, conductance


def reduce_network(resistors, node_a, node_b):
    """DC resistance between two nodes of a resistor network, by a nodal solve."""
    names, first, second, conductance = network_arrays(resistors, node_a, node_b)
    return solve_between(len(names), first, second, conductance,
                         [names[node_a]], [names[node_b]])


def solve_between(count, first, second, conductance, terminal_a, terminal_b):
    """Resistance between two sets of tied nodes of a conductance graph."""
    return solve_voltages(count, first, second, conductance, terminal_a, terminal_b)[1]


def solve_voltages(count, first, second, conductance, terminal_a, terminal_b):
    """Node voltages with terminal a at 1 V and b at 0 V, and the resistance between them."""
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    matrix = sparse.csr_matrix((values, (rows, columns)), shape=(count, count))

    # only the part connected to terminal a
    _, labels = csgraph.connected_components(
        sparse.csr_matrix((np.ones(len(first)), (first, second)), shape=(count, count)),
        directed=False)
    component = labels[terminal_a[0]]
    if not np.all(labels[terminal_a] == component) or not np.any(labels[terminal_b] == component):
        raise ExtractionError("the two terminals are not connected through the network")
    inside = labels == component
    fixed = np.zeros(count, bool)
    fixed[terminal_a] = True
    fixed[terminal_b] = True
    voltage = np.zeros(count)
    voltage[terminal_a] = 1.0
    free = inside & ~fixed
    if free.any():
        sub = matrix[free][:, free].tocsc()
        voltage[free] = sparse_linalg.spsolve(sub, -(matrix[free][:, fixed] @ voltage[fixed]))
    current = (matrix @ voltage)[terminal_a].sum()
    if not np.isfinite(current) or current <= 0:
        raise ExtractionError("the nodal solve gave no finite current between the terminals")
    return voltage, 1.0 / current


# Magic's lumped resistance

EXT_NODE_FIELDS = 7          # node "name" R C x y type, then area and perimeter per class
EXT_IGNORED = ("timestamp", "version", "tech", "style", "port", "cap")


def parse_ext(text):
    """Resistance classes, nodes and equivalences of a .ext, every line accounted for."""
    scale = sheets = None
    nodes = {}
    equivalences = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "scale" and len(fields) == 4:
                scale = [float(value) for value in fields[1:]]
            elif fields[0] == "resistclasses":
                sheets = [int(value) for value in fields[1:]]
            elif fields[0] in ("node", "substrate"):
                if sheets is None or len(fields) != EXT_NODE_FIELDS + 2 * len(sheets):
                    raise ValueError(fields[0])
                counts = [int(value) for value in fields[EXT_NODE_FIELDS:]]
                resistance = int(fields[2])
                float(fields[3])
                if fields[0] == "node":
                    nodes[unquote(fields[1])] = (resistance, list(zip(counts[::2], counts[1::2])))
            elif fields[0] == "equiv" and len(fields) == 3:
                equivalences.append((unquote(fields[1]), unquote(fields[2])))
            elif fields[0] not in EXT_IGNORED:
                raise ValueError(fields[0])
        except ValueError as error:
            raise ExtractionError(f"extraction file line {number} is not understood: "
                                  f"'{line.strip()}'") from error
    if scale is None or sheets is None:
        raise ExtractionError("the extraction file has no scale or no resistclasses line")
    return ExtNets(scale[0], scale[2] * 10, sheets, nodes, equivalences)


def winding_node(nets):
    """The one node of the winding copy, which la and lb must both name."""
    names = {name: name for name in nets.nodes}

    def root(name):
        while names.setdefault(name, name) != name:
            name = names[name]
        return name

    for first, second in nets.equivalences:
        names[root(first)] = root(second)
    owners = {root(name): name for name in nets.nodes}
    terminals = {terminal: owners.get(root(terminal)) for terminal in TERMINALS}
    for terminal, node in terminals.items():
        if node is None:
            raise ExtractionError(f"Magic's extraction has no node named {terminal}")
    if terminals["la"] != terminals["lb"]:
        raise ExtractionError("Magic extracts la and lb as two nets, so the winding is open")
    if len(nets.nodes) != 1:
        raise ExtractionError(f"Magic finds {len(nets.nodes)} nets in the winding copy, not one")
    return terminals["la"]


def lumped_milliohm(sheets, pairs):
    """Magic's lumped resistance: each class as the rectangle of its area and perimeter."""
    total = 0.0
    for sheet, (area, perimeter) in zip(sheets, pairs):
        if area == 0 and perimeter == 0:
            continue
        discriminant = float(perimeter) ** 2 - 16.0 * area
        if area < 0 or perimeter <= 0 or discriminant <= 0:
            raise ExtractionError(f"area {area} and perimeter {perimeter} of a resistance class "
                                  f"fit no rectangle")
        root = np.sqrt(discriminant)
        total += sheet * (perimeter + root) / (perimeter - root)
    return total


def lumped_resistance(ext_text, drawn_um2):
    """Magic's lumped resistance of the winding net in milliohm, from a .ext.

    The value is checked against the one Magic prints, rounded to its resistance unit, and
    the net's area against the drawn area of its layers.
    """
    nets = parse_ext(ext_text)
    printed, pairs = nets.nodes[winding_node(nets)]
    milliohm = lumped_milliohm(nets.sheets, pairs)
    if abs(milliohm / nets.milliohm_per_unit - printed) > 0.5 + 1e-4 * printed:
        raise ExtractionError(f"the lumped resistance worked out from Magic's areas and "
                              f"perimeters, {milliohm / 1000:.4g} ohm, does not round to the "
                              f"{printed * nets.milliohm_per_unit / 1000:g} ohm Magic prints")
    extracted_um2 = sum(area for area, _ in pairs) * (nets.unit_nm * 1e-3) ** 2
    if abs(extracted_um2 - drawn_um2) > 1e-4 * drawn_um2:
        raise ExtractionError(f"Magic's winding net covers {extracted_um2:.6g} um2, but its "
                              f"drawn layers cover {drawn_um2:.6g} um2")
    return milliohm


def via_array(kit, winding_gds, cell_name):
    """Cut count of the copy's TopVia2 array, and the drawn area of its two metals."""
    layout, cell = load_flat(winding_gds, cell_name)
    regions = {name: layer_shapes(layout, cell, *kit.GDS[name])[0].merged()
               for name in WINDING_LAYERS}
    cuts = regions["TopVia2"]
    landing = (regions["TopMetal2"] & regions["TopMetal1"]).merged()
    if not (cuts - landing).is_empty():
        raise ExtractionError("a TopVia2 cut is not covered by both TopMetal1 and TopMetal2")
    if landing.interacting(cuts).count() != 1:
        raise ExtractionError("the TopVia2 cuts are not one array between the winding and "
                              "the underpass")
    drawn_um2 = (regions["TopMetal2"].area() + regions["TopMetal1"].area()) * layout.dbu ** 2
    return cuts.count(), drawn_um2


def magic_resistance(gds, cell_name, style, folder, kit, timeout=MAGIC_SECONDS):
    """Magic's lumped resistance of the winding and the resistance of its via array.

    Magic fits one rectangle to the area and perimeter of each resistance class of a net.
    For a band of constant width that is the band's centre-line length over its width,
    whatever its bends, so unlike extresist it does not depend on how the 45 degree sides
    are cut into tiles. The value counts all of the net's metal, so it stands for the
    resistance between la and lb only when they sit at the two ends of the winding.
    Magic prints it rounded to whole ohms, so it is worked out again here from the same
    areas and perimeters. It leaves out contacts, so the cuts are added at the style's
    value, which holds only when la and lb are on different metals.
    """
    style_name = magic_style(kit, style)
    folder = scratch_folder(folder, gds)
    winding = folder / "winding.gds"
    write_winding_copy(kit, gds, cell_name, winding)
    layout, cell = load_flat(gds, cell_name)
    metals = {find_terminal(kit, layout, cell, name)[0] for name in TERMINALS}
    if len(metals) != 2:
        raise ExtractionError(f"la and lb are both on {metals.pop()}, so the TopVia2 cuts are "
                              f"not in series between them")
    cut_count, drawn_um2 = via_array(kit, winding, cell_name)

    script = "\n".join([
        f"gds read {{{winding.resolve()}}}",
        f"load {cell_name}",
        "select top cell",
        f"extract style {style_name}",
        "extract all",
        "quit -noprompt",
        ""])
    log = run_magic(kit, script, folder, cell_name, timeout)
    ext_path = folder / f"{cell_name}.ext"
    check_style_taken(log, ext_path, style_name)
    milliohm = lumped_resistance(ext_path.read_text(), drawn_um2)
    source = (f"Magic's lumped resistance in style {style_name} of the winding alone "
              f"(TopMetal2, TopVia2, TopMetal1), from the area and perimeter of each "
              f"resistance class, plus {cut_count} TopVia2 cuts in parallel")
    return Resistance(milliohm / 1000 + kit.VIA_RESISTANCE["TopVia2"][style] / cut_count,
                      source)


# extresist

def extresist_resistance(gds, cell_name, style, folder, kit, timeout=MAGIC_SECONDS):
    style_name = magic_style(kit, style)
    folder = scratch_folder(folder, gds)
    winding = folder / "winding.gds"
    write_winding_copy(kit, gds, cell_name, winding)
    # Magic takes the current in each tile along its longer spread of breakpoints, and
    # it cuts a 45 degree side into thin tiles, so those sides read several times their
    # drawn resistance.
    network = magic_network(kit, winding, cell_name, style, folder, timeout)
    ohm = reduce_network(network.resistors, *TERMINALS)
    source = (f"Magic extresist in style {style_name} on the winding alone (TopMetal2, "
              f"TopVia2, TopMetal1), {len(network.resistors)} resistors reduced between la and lb")
    return Resistance(ohm, source)


def turn(point):
    """45 degrees counter-clockwise at a scale of sqrt(2), which keeps every vertex on the
    grid and every 45 degree edge exact. A sheet's squares do not change with the scale."""
    return kdb.Point(point.x - point.y, point.x + point.y)


def write_turned_copy(kit, gds, cell_name, path):
    """The winding turned by 45 degrees, with la as a port and lb on an upright stub.

    A point label on a split tile gives extresist no node, so lb moves onto a TopMetal1
    stub that sticks out of the end of its metal, past the side of the copy its pin
    touches, where the turned frame leaves the stub upright.
    """
    layout, cell = load_flat(gds, cell_name)
    copy = kdb.Layout()
    copy.dbu = layout.dbu
    target = copy.create_cell(cell_name)
    for name in ("TopMetal2", "TopMetal1"):
        shapes = target.shapes(copy.layer(*kit.GDS[name]))
        for polygon in layer_shapes(layout, cell, *kit.GDS[name])[0].merged().each():
            turned = kdb.Polygon([turn(point) for point in polygon.each_point_hull()])
            for hole in range(polygon.holes()):
                turned.insert_hole([turn(point) for point in polygon.each_point_hole(hole)])
            shapes.insert(turned)
    # each cut stays an upright square of its own size at its turned centre
    cuts, _ = layer_shapes(layout, cell, *kit.GDS["TopVia2"])
    for cut in cuts.each():
        box = cut.bbox()
        centre = turn(box.center())
        half = kdb.Vector(box.width() // 2, box.height() // 2)
        target.shapes(copy.layer(*kit.GDS["TopVia2"])).insert(
            kdb.Box(centre - half, centre + half))

    outline = layer_shapes(layout, cell, *kit.GDS["TopMetal2"])[0].bbox() + \
        layer_shapes(layout, cell, *kit.GDS["TopMetal1"])[0].bbox()
    metal, point, box = find_terminal(kit, layout, cell, "la")
    layer = kit.GDS[metal][0]
    centre = turn(point)
    half = kdb.Vector(round(1.0 / layout.dbu), round(1.0 / layout.dbu))
    target.shapes(copy.layer(layer, TEXT_DATATYPE)).insert(kdb.Text("la", kdb.Trans(centre)))
    target.shapes(copy.layer(layer, PIN_DATATYPE)).insert(kdb.Box(centre - half, centre + half))

    metal, point, box = find_terminal(kit, layout, cell, "lb")
    sides = {(1, 0): box.right == outline.right, (-1, 0): box.left == outline.left,
             (0, 1): box.top == outline.top, (0, -1): box.bottom == outline.bottom}
    outward = [side for side, touches in sides.items() if touches]
    if len(outward) > 1:
        # a pin on a straight lead also touches the lead's sides; its end is its short side
        outward = [(dx, dy) for dx, dy in outward if (dx != 0) == (box.width() < box.height())]
    if len(outward) != 1:
        raise ExtractionError("the pin of lb touches no one side of the winding copy")
    dx, dy = outward[0]
    across = box.height() if dx else box.width()
    face = kdb.Point(box.right if dx > 0 else box.left if dx < 0 else box.center().x,
                     box.top if dy > 0 else box.bottom if dy < 0 else box.center().y)
    direction = turn(kdb.Point(dx, dy))
    # the stub reaches a tenth of the pin's width back over the metal to join it
    inside, outside = across // 10, across
    corner = turn(face) - kdb.Vector(direction.x * inside, direction.y * inside)
    far = turn(face) + kdb.Vector(direction.x * outside, direction.y * outside)
    layer = kit.GDS[metal]
    target.shapes(copy.layer(*layer)).insert(kdb.Box(corner, far))
    label = turn(face) + kdb.Vector(direction.x * outside // 2, direction.y * outside // 2)
    target.shapes(copy.layer(layer[0], TEXT_DATATYPE)).insert(kdb.Text("lb", kdb.Trans(label)))
    copy.write(str(path))


def resistor_powers(network):
    """Each resistor's share of the la to lb resistance, and its midpoint in nm."""
    names, first, second, conductance = network_arrays(network.resistors, *TERMINALS)
    missing = [name for name in names if name not in network.nodes]
    if missing:
        raise ExtractionError(f"the resistor network has no position for node {missing[0]}")
    voltage, total = solve_voltages(len(names), first, second, conductance,
                                    [names["la"]], [names["lb"]])
    position = np.array([network.nodes[name] for name in names], float) * network.unit_nm
    middle = (position[first] + position[second]) / 2
    # at one ampere the power of a resistor is its share of the total resistance
    return (voltage[first] - voltage[second]) ** 2 * conductance * total ** 2, middle


def diagonal_mask(kit, layout, cell, points):
    """Points on the 45 degree sides or in the jogs, cut from the rest at the bisectors.

    The 45 degree edges of the winding are centred on the octagon, and a corner's bisector
    runs at an odd multiple of 22.5 degrees from that centre. Those of the edges that lie
    in a straight side's sector belong to jogs, and their bounding box is the jog band.
    """
    scale = layout.dbu * 1000
    edges = [edge for edge in layer_shapes(layout, cell, *kit.GDS["TopMetal2"])[0]
             .merged().edges().each() if edge.dx() and abs(edge.dx()) == abs(edge.dy())]
    if not edges:
        raise ExtractionError("the winding has no 45 degree edge")
    ends = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in edges],
                    float) * scale
    corners = np.concatenate([ends[:, :2], ends[:, 2:]])
    centre = (corners.min(axis=0) + corners.max(axis=0)) / 2
    angles = np.arange(8) * np.pi / 4
    normals = np.stack([np.cos(angles), np.sin(angles)], 1)

    def sector(where):
        return np.argmax((where - centre) @ normals.T, axis=1)

    mask = sector(points) % 2 == 1
    edge_sector = sector((ends[:, :2] + ends[:, 2:]) / 2)
    for straight in range(0, 8, 2):
        jogs = ends[edge_sector == straight]
        if not len(jogs):
            continue
        low = np.minimum(jogs[:, :2], jogs[:, 2:]).min(axis=0)
        high = np.maximum(jogs[:, :2], jogs[:, 2:]).max(axis=0)
        mask |= np.all((points >= low) & (points <= high), axis=1)
    return mask


def turned_resistance(gds, cell_name, style, folder, kit, timeout=MAGIC_SECONDS):
    """extresist on the winding as drawn for its straight sides, lead, underpass and vias,
    and on a copy turned by 45 degrees for its diagonal sides and jogs, summed in series.

    Each network is solved for one ampere, and every resistor's power goes to the region
    of its midpoint. The regions are cut at the corners' bisectors, which are
    equipotentials of a bend between two sides of equal width.
    """
    style_name = magic_style(kit, style)
    folder = Path(folder)
    drawn_folder, turned_folder = folder / "drawn", folder / "turned"
    for path in (drawn_folder, turned_folder):
        path.mkdir(parents=True, exist_ok=True)
    drawn_gds = drawn_folder / "winding.gds"
    write_winding_copy(kit, gds, cell_name, drawn_gds)
    layout, cell = load_flat(gds, cell_name)
    diagonal_mask(kit, layout, cell, np.zeros((0, 2)))
    turned_gds = turned_folder / "winding.gds"
    write_turned_copy(kit, gds, cell_name, turned_gds)

    drawn_power, drawn_middle = resistor_powers(
        magic_network(kit, drawn_gds, cell_name, style, drawn_folder, timeout))
    turned_power, turned_middle = resistor_powers(
        magic_network(kit, turned_gds, cell_name, style, turned_folder, timeout))
    turned_middle = np.stack([turned_middle[:, 0] + turned_middle[:, 1],
                              turned_middle[:, 1] - turned_middle[:, 0]], 1) / 2
    straight = drawn_power[~diagonal_mask(kit, layout, cell, drawn_middle)].sum()
    diagonal = turned_power[diagonal_mask(kit, layout, cell, turned_middle)].sum()
    source = (f"Magic extresist in style {style_name}, {straight:.4g} ohm of straight sides, "
              f"lead, underpass and vias from the winding as drawn and {diagonal:.4g} ohm of "
              f"diagonal sides and jogs from the winding turned by 45 degrees")
    return Resistance(straight + diagonal, source)


def parse_capacitors(text):
    """Capacitors of a parasitic-only ext2spice netlist, every line accounted for."""
    capacitors = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends",
                                                                             ".end"):
            continue
        try:
            if fields[0][0].upper() != "C" or len(fields) < 4:
                raise ValueError(fields[0])
            if len(fields) > 4 and not fields[4].startswith("*"):
                raise ValueError(fields[4])
            capacitors.append((fields[1], fields[2], spice_value(fields[3])))
        except ValueError as error:
            raise ExtractionError(f"capacitance netlist line {number} is not understood: "
                                  f"'{line.strip()}'") from error
    return capacitors


def substrate_name(ext_text):
    for line in ext_text.splitlines():
        fields = line.split()
        if fields and fields[0] == "substrate" and len(fields) > 1:
            return unquote(fields[1]).rstrip("!")
    raise ExtractionError("Magic's extraction names no substrate node")


def magic_capacitance(gds, cell_name, style, folder, kit, timeout=MAGIC_SECONDS):
    style_name = magic_style(kit, style)
    folder = scratch_folder(folder, gds)
    shielded = folder / "shielded.gds"
    write_shielded_copy(kit, gds, cell_name, shielded)
    script = "\n".join([
        f"gds read {{{shielded.resolve()}}}",
        f"load {cell_name}",
        "select top cell",
        f"extract style {style_name}",
        "extract all",
        "ext2spice cthresh 0",
        "ext2spice",
        "quit -noprompt",
        ""])
    log = run_magic(kit, script, folder, cell_name, timeout)
    ext_path = folder / f"{cell_name}.ext"
    check_style_taken(log, ext_path, style_name)
    spice_path = folder / f"{cell_name}.spice"
    if not spice_path.is_file():
        raise ExtractionError(f"Magic wrote no {spice_path.name}")
    capacitors = parse_capacitors(spice_path.read_text())

    # The sum takes every capacitor between the winding and vss or the substrate node.
    # To Magic la and lb are one net with the underpass and vias, and its capacitors hold
    # the area, fringe and overlap capacitance to the shield strips, the ring and the
    # substrate. Capacitance between vss and the substrate is left out. The cell has no
    # other net, so a capacitor from the winding to any other net fails the extraction.
    winding = set(TERMINALS)
    ground = set(GROUND_NETS) | {substrate_name(ext_path.read_text())}
    parts = []
    for first, second, farad in capacitors:
        ends = {first.lower(), second.lower()}
        if not ends & winding:
            continue
        other = ends - winding
        if not other:
            continue
        if not other <= ground:
            raise ExtractionError(f"capacitance from the winding to net {sorted(other)[0]}, "
                                  f"which is neither vss nor the substrate")
        parts.append((first, second, farad))
    if not parts:
        raise ExtractionError(f"Magic gave no capacitance from the winding in {spice_path.name}")
    source = (f"Magic extract in style {style_name} on the whole cell without its no-fill "
              f"markers, sum of {len(parts)} capacitance(s) from the winding to vss and "
              f"the substrate")
    return Capacitance(sum(farad for _, _, farad in parts), source, parts)


# Drawn polygons

@dataclass
class PolygonResistance:
    ohm: float
    fine_ohm: float
    coarse_ohm: float
    source: str


def pixel_resistance(kit, regions, terminals, style, pixel):
    """Resistance between the terminals on a square pixel grid of the given size (dbu)."""
    metals = {"TopMetal2": regions["TopMetal2"], "TopMetal1": regions["TopMetal1"]}
    bounds = (metals["TopMetal2"] + metals["TopMetal1"]).bbox()
    columns = bounds.width() // pixel + 1
    rows = bounds.height() // pixel + 1
    origin = kdb.Point(bounds.left, bounds.bottom)
    step = kdb.Vector(pixel, pixel)

    def coverage(region):
        return np.array(region.rasterize(origin, step, columns, rows)) / float(pixel * pixel)

    index = {}
    count = 0
    for name, region in metals.items():
        inside = coverage(region) > 0.5
        numbers = -np.ones(inside.shape, dtype=np.int64)
        numbers[inside] = np.arange(count, count + inside.sum())
        count += int(inside.sum())
        index[name] = numbers

    first, second, conductance = [], [], []
    for name, numbers in index.items():
        sheet = kit.SHEET_RESISTANCE[name][style]
        for left, right in (((slice(None), slice(None, -1)), (slice(None), slice(1, None))),
                            ((slice(None, -1), slice(None)), (slice(1, None), slice(None)))):
            a, b = numbers[left], numbers[right]
            both = (a >= 0) & (b >= 0)
            first.append(a[both])
            second.append(b[both])
            conductance.append(np.full(int(both.sum()), 1.0 / sheet))

    # each via cut's conductance spread over the pixels it covers
    cuts = regions["TopVia2"]
    areas = {polygon.area() for polygon in cuts.each()}
    if len(areas) != 1:
        raise ExtractionError("TopVia2 cuts are not all of one size")
    cut_fraction = coverage(cuts) * pixel * pixel / areas.pop()
    upper, lower = index["TopMetal2"], index["TopMetal1"]
    joined = (cut_fraction > 0) & (upper >= 0) & (lower >= 0)
    via_conductance = cut_fraction[joined] / kit.VIA_RESISTANCE["TopVia2"][style]
    if abs(cut_fraction[joined].sum() - cuts.count()) > 1e-6 * cuts.count():
        raise ExtractionError("a TopVia2 cut is not covered by both TopMetal1 and TopMetal2")
    first.append(upper[joined])
    second.append(lower[joined])
    conductance.append(via_conductance)

    # a terminal is every pixel of its metal whose centre lies in the pin
    centres_x = bounds.left + (np.arange(columns) + 0.5) * pixel
    centres_y = bounds.bottom + (np.arange(rows) + 0.5) * pixel
    ends = []
    for metal, box in terminals:
        in_x = (centres_x >= box.left) & (centres_x <= box.right)
        in_y = (centres_y >= box.bottom) & (centres_y <= box.top)
        chosen = index[metal][np.ix_(in_y, in_x)]
        chosen = np.unique(chosen[chosen >= 0])
        if not len(chosen):
            raise ExtractionError(f"a terminal pin holds no {metal} pixel")
        ends.append(chosen)
    return solve_between(count, np.concatenate(first), np.concatenate(second),
                         np.concatenate(conductance), ends[0], ends[1])


def polygon_resistance(gds, cell_name, style, kit, pixel_um=PIXEL_UM):
    """R from the drawn TopMetal2, TopVia2 and TopMetal1, on pixels of pixel_um and twice that.

    The staircase of the 45 degree sides and the pin edges make the pixel solve converge
    in the first order of the pixel size, so the two solves are extrapolated to zero size.
    """
    style_name = magic_style(kit, style)
    layout, cell = load_flat(gds, cell_name)
    regions = {}
    for name in WINDING_LAYERS:
        shapes, _ = layer_shapes(layout, cell, *kit.GDS[name])
        regions[name] = shapes.merged()
        if regions[name].is_empty():
            raise ExtractionError(f"cell {cell_name} has no {name}")
    terminals = []
    for name in TERMINALS:
        metal, _, box = find_terminal(kit, layout, cell, name)
        terminals.append((metal, box))
    pixel = round(pixel_um / layout.dbu)
    if pixel < 1:
        raise ExtractionError(f"pixel size {pixel_um} um is below the database unit")
    fine = pixel_resistance(kit, regions, terminals, style, pixel)
    coarse = pixel_resistance(kit, regions, terminals, style, 2 * pixel)
    ohm = 2 * fine - coarse
    source = (f"nodal solve on the drawn polygons at {pixel_um:g} and {2 * pixel_um:g} um "
              f"pixels, extrapolated to zero, with the sheet and via values of style {style_name}")
    return PolygonResistance(ohm, fine, coarse, source)


ROUTES = ("lumped", "extresist", "turned", "polygons")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.extract.spiral_extract")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("style", help="typical, wcs or bcs")
    parser.add_argument("--kit", required=True, help="kit name, as a design file gives it")
    parser.add_argument("--work", required=True, help="scratch folder")
    parser.add_argument("--r-route", choices=ROUTES, default="lumped",
                        help="Magic's lumped resistance (the bench's), extresist on the winding "
                        "as drawn, extresist on it and on a turned copy, or the drawn polygons")
    args = parser.parse_args(argv)
    work = Path(args.work)
    try:
        kit = load_kit(args.kit)
        if args.r_route == "polygons":
            resistance = polygon_resistance(args.gds, args.cell, args.style, kit)
        else:
            route = {"lumped": magic_resistance, "extresist": extresist_resistance,
                     "turned": turned_resistance}[args.r_route]
            resistance = route(args.gds, args.cell, args.style, work / "r", kit)
        capacitance = magic_capacitance(args.gds, args.cell, args.style, work / "c", kit)
    except (ExtractionError, KitError) as error:
        print(f"spiral_extract: {error}", file=sys.stderr)
        return 1
    print(f"r_ohm = {resistance.ohm:.6g}")
    print(f"source of r_ohm: {resistance.source}")
    print(f"c_ff = {capacitance.farad * 1e15:.6g}")
    print(f"source of c_ff: {capacitance.source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
