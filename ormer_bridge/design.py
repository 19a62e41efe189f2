"""Design files: the one set of sizes that layouts, schematics and benches are made from."""

import tomllib
from pathlib import Path

from .kits import load_kit


class DesignError(ValueError):
    pass


TOP_KEYS = ("kit", "guard_ring", "cells")
# tables of a block's design file, which the block's own module checks as it renders them
BLOCK_KEYS = ("load", "devices", "driver", "reference_chain", "grid", "benches")


def load_design(path):
    """Read a design file and check every table against its generator's parameters."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} cannot be read: {error}") from error
    try:
        check_top(design)
        design["kit_module"] = load_kit(design["kit"])
        check_design(design)
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    design["path"] = path
    return design


def check_top(design):
    from .generators import BLOCKS

    if "kit" not in design or "cells" not in design:
        raise DesignError("a design file needs 'kit' and a [cells] table")
    cells = design["cells"]
    blocks = isinstance(cells, dict) and any(
        isinstance(table, dict) and table.get("generator") in BLOCKS for table in cells.values())
    known = TOP_KEYS + (BLOCK_KEYS if blocks else ())
    unknown = sorted(set(design) - set(known))
    if unknown:
        raise DesignError(f"unknown top-level keys: {', '.join(unknown)} "
                          f"(known: {', '.join(known)})")
    if not isinstance(design["kit"], str):
        raise DesignError(f"kit = {design['kit']!r}: must be a kit name")
    cells = design["cells"]
    if not isinstance(cells, dict) or not cells:
        raise DesignError("[cells] must be a table of at least one cell table")


def check_design(design):
    """Check every cell table, and [guard_ring] where a generator reads it, before drawing."""
    from . import generators
    from .layout.guard_ring import ring_values
    from .parameters import check_table

    kit = design["kit_module"]
    readers = []
    for name, table in design["cells"].items():
        if not isinstance(table, dict):
            raise DesignError(f"[cells.{name}] must be a table")
        if table.get("generator") in generators.BLOCKS:
            continue
        module = generators.of_cell(design, name)
        check_table(kit, table, module.PARAMETERS, f"[cells.{name}]", skip=("generator",))
        if getattr(module, "USES_RING", False):
            readers.append(name)
    if readers or "guard_ring" in design:
        ring_values(design, readers)
