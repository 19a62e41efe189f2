"""Design files: the one set of sizes that layouts, schematics and benches are made from."""

import tomllib
from pathlib import Path

from .kits import load_kit


class DesignError(ValueError):
    pass


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} cannot be read: {error}") from error
    if "kit" not in design or "cells" not in design:
        raise DesignError(f"design file {path} needs 'kit' and a [cells] table")
    design["kit_module"] = load_kit(design["kit"])
    design["path"] = path
    return design
