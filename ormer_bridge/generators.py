"""The one registry of generators, by the name a cell's table gives as its generator.

Each module gives PARAMETERS (its cell table), layout(design, name) returning a Cell and
schematic(design, name) returning the schematic's text. It may also give USES_RING (true
when it reads the design's [guard_ring] table), views(design, name) with further files to
write beside the schematic, and check(design, name, out) with the geometric check of its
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
}
NEEDED = ("PARAMETERS", "layout", "schematic")
# Cells of a block's design file with no layout yet. ormer_bridge.blocks.clock_driver
# renders their schematics and checks the block's tables as it does so.
BLOCKS = ("clock_driver", "reference_chain", "matched_chain")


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
