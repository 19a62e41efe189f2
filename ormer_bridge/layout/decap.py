"""Decap array: cap_cmim units from Magic's sg13g2 capacitor generator in rows and columns.

Each unit is its own generated cell, with a Metal5 bottom plate beyond the MIM and a
TopMetal1 top plate just inside it. The bottom plates of a column abut, so every
column is one Metal5 strip, and all columns stand on a Metal5 bus below the array (bot).
A TopMetal1 strap as wide as the top plates runs up each column across the MIM edges to
a TopMetal1 bus above the array (top).
"""

from ..parameters import COUNT, LENGTH, Parameter, cell_values
from ..render import render
from .cell import Box, Cell, SizeError, to_nm

NEEDED_RULES = ("MIM.a", "MIM.b", "MIM.c", "MIM.e", "Mn.f", "TM1.a", "TM1.b")

COLUMN_GAP = 600

# The unit sides also stay within the generator's range, checked with the kit's device table.
PARAMETERS = (
    Parameter("rows", COUNT),
    Parameter("columns", COUNT),
    Parameter("unit_width", LENGTH, "um", least=("MIM.a",), steps=2),
    Parameter("unit_length", LENGTH, "um", least=("MIM.a",), steps=2),
    Parameter("bus_width", LENGTH, "um", least=("TM1.a",)),
)


def um_text(nm):
    return f"{nm / 1000:g}"


def kit_rules(kit):
    grid = round(kit.GRID * 1000)
    rules = kit.RULES
    missing = [name for name in NEEDED_RULES if name not in rules]
    if missing:
        raise SizeError(f"decap_array: the kit table has no {', '.join(missing)}")
    return {name: to_nm(rules[name], grid) for name in NEEDED_RULES}


def generator_of(kit):
    device = getattr(kit, "DEVICES", {}).get("cap_cmim")
    if device is None:
        raise SizeError(f"decap_array: no cap_cmim generator is known for kit "
                        f"'{getattr(kit, 'NAME', None)}'")
    return device


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizeError(f"decap_array: {what} must be a whole number of at least 1, not {value!r}")
    return value


def unit_size(kit, value, what):
    """A unit side in nm, on an even number of grid steps, within the generator's range."""
    grid = round(kit.GRID * 1000)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"decap_array: {what} must be a length in um, not {value!r}")
    size = to_nm(value, grid, what)
    device = generator_of(kit)
    rules = kit_rules(kit)
    least = max(rules["MIM.a"], device["unit_min"])
    if size < least:
        raise SizeError(f"decap_array: {what} {value} um is below the kit minimum of "
                        f"{least / 1000:g} um (MIM.a, and the generator's own minimum)")
    if size > device["unit_max"]:
        raise SizeError(f"decap_array: {what} {value} um is above the generator's maximum "
                        f"of {device['unit_max'] / 1000:g} um")
    # The generator centres the plates on the unit, so half of each side must be on the grid.
    if size % (2 * grid):
        raise SizeError(f"decap_array: {what} {value} um must be an even number of "
                        f"{grid / 1000:g} um grid steps")
    return size


def check_spacings(kit, device):
    rules = kit_rules(kit)
    margin, inset = device["plate_margin"], device["contact_inset"]
    needs = [("the generator's Metal5 margin", margin, rules["MIM.c"]),
             ("MIM space along a column", 2 * margin, rules["MIM.b"]),
             ("COLUMN_GAP", COLUMN_GAP, rules["Mn.f"]),
             ("TopMetal1 space across columns", COLUMN_GAP + 2 * (margin + inset), rules["TM1.b"])]
    for what, value, least in needs:
        if value < least:
            raise SizeError(f"decap_array: {what} of {value / 1000:g} um does not hold the "
                            f"kit's rule ({least / 1000:g} um)")


def checked_sizes(kit, rows, columns, unit_width, unit_length, bus_width):
    """Counts, and lengths in nm, refused where the kit or the generator cannot take them."""
    grid = round(kit.GRID * 1000)
    device = generator_of(kit)
    check_spacings(kit, device)
    width = unit_size(kit, unit_width, "unit width")
    length = unit_size(kit, unit_length, "unit length")
    if isinstance(bus_width, bool) or not isinstance(bus_width, (int, float)):
        raise SizeError(f"decap_array: bus width must be a length in um, not {bus_width!r}")
    bus = to_nm(bus_width, grid, "bus width")
    least = kit_rules(kit)["TM1.a"]
    if bus < least:
        raise SizeError(f"decap_array: bus width {bus_width} um is below TM1.a "
                        f"({least / 1000:g} um)")
    return dict(rows=count(rows, "rows"), columns=count(columns, "columns"),
                width=width, length=length, bus=bus)


def section(design, name):
    return cell_values(design, name, PARAMETERS)


def decap_cell(kit, name, rows, columns, unit_width, unit_length, bus_width):
    """The array with the bot bus's lower left corner at the origin; lengths in um."""
    size = checked_sizes(kit, rows, columns, unit_width, unit_length, bus_width)
    rows, columns, bus = size["rows"], size["columns"], size["bus"]
    device = generator_of(kit)
    margin, inset = device["plate_margin"], device["contact_inset"]
    plate = (size["width"] + 2 * margin, size["length"] + 2 * margin)
    pitch = plate[0] + COLUMN_GAP
    params = {"w": um_text(size["width"]), "l": um_text(size["length"]), "nx": 1, "ny": 1,
              "guard": 0, "doports": 0}

    cell = Cell(name, kit)
    span = columns * pitch - COLUMN_GAP
    array_top = bus + rows * plate[1]
    top_bus_bottom = array_top - margin + kit_rules(kit)["MIM.e"]
    top_bus = Box(0, top_bus_bottom, span, top_bus_bottom + bus)
    bot_bus = Box(0, 0, span, bus)

    for column in range(columns):
        x = column * pitch
        for row in range(rows):
            cell.device(f"xc{row}_{column}", device["generator"], params,
                        x, bus + row * plate[1], plate)

        # plates of a column joined on both sides
        cell.paint("metal5", Box(x, bus, x + plate[0], array_top))
        cell.paint(kit.TOP_METAL1, Box(x + margin + inset, bus + margin + inset,
                                       x + plate[0] - margin - inset, top_bus.y1))

    cell.paint(kit.TOP_METAL1, top_bus)
    cell.paint("metal5", bot_bus)
    cell.port("top", kit.TOP_METAL1, top_bus)
    cell.port("bot", "metal5", bot_bus)
    return cell


def layout(design, name):
    return decap_cell(design["kit_module"], name, **section(design, name))


def schematic(design, name):
    kit = design["kit_module"]
    size = checked_sizes(kit, **section(design, name))
    return render("cells/decap_array.spice.j2", name=name, rows=size["rows"],
                  columns=size["columns"], model=generator_of(kit)["model"],
                  width=um_text(size["width"]), length=um_text(size["length"]))
