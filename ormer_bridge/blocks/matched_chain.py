"""The matched chain: the driver's own chain and leg 1 with no inductor, header or helpers."""

from ..render import render
from .clock_driver import matched_sizes

# The registry's entry: no cell table, the design file's tables it reads, no layout yet
PARAMETERS = ()
TABLES = ("devices", "driver")
layout = None


def schematic(design, name):
    return render("cells/matched_chain.spice.j2", name=name, design=str(design["path"]),
                  **matched_sizes(design))
