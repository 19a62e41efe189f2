"""The FO4 reference chain, sized from the load's switched capacitance.

Each stage drives four times its own input and the last one drives the load and its
wiring, so the last stage's input is a quarter of the load and each earlier stage a
quarter of the next. The load's switched capacitance is the sinks' gate width times the
input capacitance per um of a switching inverter, both from the design files.
"""

import math

from ..design import DesignError
from ..layout.cell import SizeError
from ..render import render
from .clock_driver import load_design_of, pair, positive, table

# The registry's entry: no cell table, the design file's tables it reads, no layout yet
PARAMETERS = ()
TABLES = ("devices", "reference_chain", "load")
layout = None


def per_um(design):
    values = table(design, "reference_chain", "per_um")
    return {key: positive(values.get(key), f"reference_chain.per_um.{key}")
            for key in ("gate_ff", "drain_ff", "nmos_on_ohm_um", "pmos_on_ohm_um")}


def load_pf(design):
    """Switched capacitance of the load from its sinks' gate width, in pF."""
    from . import sink_load

    load, cell = load_design_of(design)
    if load["cells"].get(cell, {}).get("generator") != "sink_load":
        raise DesignError(f"the load cell {cell} is not a sink_load in {load['path']}")
    size = sink_load.sizes(load, cell)
    gate_um = size["sinks"] * (size["nmos_width"] + size["pmos_width"]) / 1000
    return gate_um * per_um(design)["gate_ff"] / 1000


def stage_widths(design):
    """Total gate width of each stage in um, first stage first."""
    rule = table(design, "reference_chain")
    stages = rule.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise SizeError(f"reference_chain.stages must be a whole number of at least 1, not {stages!r}")
    fanout = positive(rule.get("fanout"), "reference_chain.fanout")
    wiring = rule.get("wiring_pf", 0.0)
    if isinstance(wiring, bool) or not isinstance(wiring, (int, float)) or wiring < 0:
        raise SizeError(f"reference_chain.wiring_pf must be zero or more, not {wiring!r}")
    gate = per_um(design)["gate_ff"] / 1000
    last = (load_pf(design) + wiring) / fanout / gate
    return [last / fanout ** (stages - 1 - index) for index in range(stages)]


def stages(design):
    ratio = positive(table(design, "reference_chain").get("pmos_ratio"), "reference_chain.pmos_ratio")
    devices = table(design, "devices")
    grid = round(design["kit_module"].GRID * 1000)
    result = []
    for index, width in enumerate(stage_widths(design)):
        widths = []
        for kind, share in (("nmos", 1 / (1 + ratio)), ("pmos", ratio / (1 + ratio))):
            # whole fingers on the grid, each within the design's finger width
            wanted = width * share * 1000
            finger = round(positive(devices[f"{kind}_finger"], f"devices.{kind}_finger") * 1000)
            fingers = max(1, math.ceil(wanted / finger))
            widths.append(max(1, round(wanted / fingers / grid)) * grid * fingers / 1000)
        result.append(pair(design, widths, f"reference_chain stage {index + 1}"))
    return result


def clock_net_pf(design, load=None):
    """C_clk of equation (1): the load (measured, or else from the sizes), wiring and the
    last stage's drains, in pF."""
    last = stages(design)[-1]
    drain = (last["nmos"]["width"] + last["pmos"]["width"]) * per_um(design)["drain_ff"] / 1000
    wiring = table(design, "reference_chain").get("wiring_pf", 0.0)
    return (load_pf(design) if load is None else load) + wiring + drain


def schematic(design, name):
    rule = table(design, "reference_chain")
    return render("cells/reference_chain.spice.j2", name=name, design=str(design["path"]),
                  stages=stages(design), load_pf=load_pf(design) + rule.get("wiring_pf", 0.0))
