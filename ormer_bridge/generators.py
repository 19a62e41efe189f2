"""The one registry of generators, by the name a cell's table gives as its generator.

Each module gives PARAMETERS (its cell table), layout(design, name) returning a Cell, or
layout = None while the cell is not drawn yet, and schematic(design, name) returning the
schematic's text. It may also give TABLES (the top-level tables of the design file it
reads besides its cell table), USES_RING (true when it reads the design's [guard_ring]
table), views(design, name) with further files to write beside the schematic, by path
under the build folder, and check(design, name, out) with the geometric check of its
built layout.
"""

import importlib

from .design import DesignError

MODULES = {
    "inverter": "ormer_bridge.layout.inverter",
    "guard_ring": "ormer_bridge.layout.guard_ring",
    "spiral": "ormer_bridge.layout.spiral",
    "header_array": "ormer_bridge.layout.header",
    "decap_array": "ormer_bridge.layout.decap",
    "sink_load": "ormer_bridge.blocks.sink_load",
    "clock_driver": "ormer_bridge.blocks.clock_driver",
    "reference_chain": "ormer_bridge.blocks.reference_chain",
    "matched_chain": "ormer_bridge.blocks.matched_chain",
}
NEEDED = ("PARAMETERS", "layout", "schematic")


def names():
    return list(MODULES)


def generator(name):
    if not isinstance(name, str) or name not in MODULES:
        raise DesignError(f"unknown generator {name!r}; known: {', '.join(MODULES)}")
    module = importlib.import_module(MODULES[name])
    missing = [attribute for attribute in NEEDED if not hasattr(module, attribute)]
    if missing:
        raise DesignError(f"generator {name} ({MODULES[name]}) gives no {', '.join(missing)}")
    return module


def of_cell(design, name):
    """The generator module of a cell of a loaded design."""
    cells = design.get("cells")
    if not isinstance(cells, dict) or name not in cells:
        raise DesignError(f"cell {name} is not in the design")
    table = cells[name]
    if not isinstance(table, dict) or "generator" not in table:
        raise DesignError(f"[cells.{name}] has no generator")
    try:
        return generator(table["generator"])
    except DesignError as error:
        raise DesignError(f"[cells.{name}] generator: {error}") from None


def drawn(design, name):
    """Whether the registry draws a layout of the cell."""
    return of_cell(design, name).layout is not None


def layout_of(design, name):
    """The layout function of a cell; a cell that is not drawn yet is refused by name."""
    module = of_cell(design, name)
    if module.layout is None:
        raise DesignError(f"cell {name}: generator {design['cells'][name]['generator']} "
                          f"draws no layout yet")
    return module.layout
