"""Kit tables: layer names, device names and rule values of each process kit."""

import importlib

KNOWN_KITS = {"sg13g2": "ormer_bridge.kits.sg13g2"}


class KitError(ValueError):
    pass


def load_kit(name):
    if name not in KNOWN_KITS:
        known = ", ".join(sorted(KNOWN_KITS))
        raise KitError(f"unknown kit '{name}'; known kits: {known}")
    return importlib.import_module(KNOWN_KITS[name])
