"""Kit tables: layer names, device names and rule values of each process kit."""

import importlib
import os
from pathlib import Path

KNOWN_KITS = {"sg13g2": "ormer_bridge.kits.sg13g2"}

# The kit of the ngspice runs whose caller names none; every run of a design file passes
# the design's own kit.
DEFAULT_KIT = "sg13g2"


class KitError(ValueError):
    pass


def load_kit(name):
    if name not in KNOWN_KITS:
        known = ", ".join(sorted(KNOWN_KITS))
        raise KitError(f"unknown kit '{name}'; known kits: {known}")
    return importlib.import_module(KNOWN_KITS[name])


def pdk_path(relative):
    """A file or folder of an installed kit, given relative to $PDK_ROOT as the kit tables
    give them; whether it exists is left to the caller, which knows what it is for."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("$PDK_ROOT is not set")
    return Path(root, relative)
