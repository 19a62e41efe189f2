"""Schematics of the clock driver and its matched chain, and the model of the driver's L_F.

The driver's sizes live in its design file. Every transistor is an sg13_lv device at the
file's length, split into fingers no wider than the file's finger widths, and the
decaps are cap_cmim arrays. L_F is the kit's inductor2 device, whose pi model is written
from the driver's own spiral geometry, so it can differ from the primitives' spiral.
"""

import argparse
import math
import sys
from pathlib import Path

from ..design import DesignError, load_design
from ..layout.cell import SizeError
from ..parameters import CHOICE, Parameter
from ..render import render

ARRANGEMENTS = ("zvs", "simplified")
GATE_N_KEYS = ("pull_down", "pull_up", "helper", "bypass")
GATE_P_KEYS = ("pull_up", "pull_down", "helper", "bypass")

# The registry's entry: the cell table, the design file's tables that the driver and its
# benches read, and no layout yet
PARAMETERS = (Parameter("arrangement", CHOICE, choices=ARRANGEMENTS),)
TABLES = ("devices", "driver", "load", "grid", "benches")
layout = None


def grid_nm(design):
    return round(design["kit_module"].GRID * 1000)


def table(design, *keys):
    """A nested table of the design file, with the path in the error if it is missing."""
    node = design
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise DesignError(f"{design['path']}: no [{'.'.join(keys[:depth + 1])}]")
        node = node[key]
    return node


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizeError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def fet(design, kind, width_um, what, length_um=None):
    """Model, width, length and finger count of one transistor.

    The finger count is the least one that keeps fingers within the design's finger width
    and puts every finger on the kit grid. The length is the design's unless given.
    """
    devices = table(design, "devices")
    kit = design["kit_module"]
    grid = grid_nm(design)
    width = positive(width_um, what)
    width_nm = round(width * 1000)
    if abs(width_nm - width * 1000) > 1e-6 or width_nm % grid:
        raise SizeError(f"{what}: width {width_um} um is off the {grid / 1000:g} um grid")
    length = positive(devices["length"] if length_um is None else length_um,
                      "devices.length" if length_um is None else f"{what} length")
    if length_um is not None and round(length * 1000) % grid:
        raise SizeError(f"{what}: length {length_um} um is off the {grid / 1000:g} um grid")
    finger = positive(devices[f"{kind}_finger"], f"devices.{kind}_finger")
    least = max(1, math.ceil(width_nm / round(finger * 1000) - 1e-9))
    fingers = next((count for count in range(least, 2 * least + 1)
                    if width_nm % (count * grid) == 0), None)
    if fingers is None:
        raise SizeError(f"{what}: width {width_um} um does not split into {least} to "
                        f"{2 * least} fingers on the {grid / 1000:g} um grid")
    if width_nm / fingers < round(kit.RULES["Act.a"] * 1000):
        raise SizeError(f"{what}: fingers of {width_nm / fingers / 1000:g} um are below Act.a")
    return {"model": kit.DEVICES[kind]["model"], "w": f"{width_nm / 1000:g}",
            "l": f"{length:g}", "ng": fingers, "width": width_nm / 1000}


def pair(design, value, what):
    """An [nmos, pmos] width pair as an inverter's two transistors."""
    if not isinstance(value, list) or len(value) != 2:
        raise SizeError(f"{what} must be [nmos, pmos] widths in um, not {value!r}")
    return {"nmos": fet(design, "nmos", value[0], f"{what} nmos"),
            "pmos": fet(design, "pmos", value[1], f"{what} pmos")}


def decap(design, array, what):
    for key in ("rows", "columns"):
        value = array.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizeError(f"{what}.{key} must be a whole number of at least 1, not {value!r}")
    device = design["kit_module"].DEVICES["cap_cmim"]
    unit = round(positive(array.get("unit"), f"{what}.unit") * 1000)
    if not device["unit_min"] <= unit <= device["unit_max"] or unit % grid_nm(design):
        raise SizeError(f"{what}.unit {array['unit']} um is outside the cap_cmim generator's "
                        f"{device['unit_min'] / 1000:g} to {device['unit_max'] / 1000:g} um "
                        f"or off the grid")
    return {"rows": array["rows"], "columns": array["columns"], "unit": f"{unit / 1000:g}",
            "model": device["model"]}


def spiral_geometry_of(design):
    from ..layout.spiral import spiral_geometry

    sizes = dict(table(design, "driver", "l_f"))
    return spiral_geometry(design["kit_module"], **sizes)


def spiral_parameters(design):
    """w, s, d and nr_r of L_F as the kit's LVS deck measures the drawn spiral."""
    from ..layout.spiral import deck_parameters

    return {key: f"{value:g}" for key, value in deck_parameters(spiral_geometry_of(design)).items()}


# How the chain waits for vg on a restart. "ramp": parked with int high, so L_F's current
# grows from the moment vg is up until the first rise; "hold": int and clk are both held
# low from stop's fall until a fixed delay after the release, and Mp1 takes its gate from
# int through a pass that opens only after the hold (doc/clock_driver.rst, Restart
# overshoot). "ready" or "wake": what park waits for after stop falls.
RESTARTS = ("ramp", "hold")
STAGES = {"header_driver": 3, "shorting_driver": 4, "discharge_driver": 2}
HOLD_STAGES = {"hold_driver": 2, "pass_driver": 3}
SENSE = {"diode": "pmos", "sink": "nmos", "sense": "pmos", "load": "nmos"}
LEG1_GATE = {"pass": "nmos", "pull_down": "nmos", "footer": "nmos", "pull_up": "pmos", "hold": "pmos"}
DETECT = {"detect": "nmos", "pull_up": "pmos", "clamp": "nmos"}


def sized_table(design, node, kinds, what):
    """Transistors of a table that gives each one's width and length (key and key_length)."""
    if not isinstance(node, dict):
        raise SizeError(f"{what} must be a table of widths and lengths, not {node!r}")
    return {key: fet(design, kind, node.get(key), f"{what}.{key}",
                     node.get(f"{key}_length"))
            for key, kind in kinds.items()}


def stage_list(design, gating, key, count):
    """A list of exactly count [nmos, pmos] stages of the gating table."""
    stages = gating.get(key)
    if not isinstance(stages, list) or len(stages) != count:
        raise SizeError(f"driver.gating.{key} must list {count} [nmos, pmos] stages")
    return [pair(design, stage, f"driver.gating.{key}[{index}]")
            for index, stage in enumerate(stages)]


def gating_logic(design, gating):
    """Sizes of the stop and restart logic: latches, gates, drivers of Mph and Mns, the sense
    of vg and the detector of a low vg."""
    sizes = {key: pair(design, gating.get(key), f"driver.gating.{key}")
             for key in ("logic", "keeper", "clock_inverter", "park_latch", "release")}
    for key, count in STAGES.items():
        sizes[key] = stage_list(design, gating, key, count)
    release_on = gating.get("release_on", "ready")
    if release_on not in ("ready", "wake"):
        raise DesignError(f"driver.gating.release_on '{release_on}' is not ready or wake")
    sizes["release_on"] = release_on
    restart = gating.get("restart", "ramp")
    if restart not in RESTARTS:
        raise DesignError(f"driver.gating.restart '{restart}' is not one of {', '.join(RESTARTS)}")
    sizes["restart"] = restart
    arrangement = design["cells"].get("clock_driver", {}).get("arrangement", "zvs")
    if restart == "hold" and arrangement != "simplified":
        raise DesignError("driver.gating.restart 'hold' gives Mp1 a gate of its own, which "
                          "only the simplified arrangement lacks")
    if restart == "hold" and release_on == "wake":
        raise DesignError("driver.gating.restart 'hold' needs release_on 'ready': released "
                          "at wake, int would rise before vg is up")
    if restart == "hold":
        sizes["s1_hold"] = pair(design, gating.get("s1_hold"), "driver.gating.s1_hold")
        for key, count in HOLD_STAGES.items():
            sizes[key] = stage_list(design, gating, key, count)
        delay = gating.get("hold_delay")
        if not isinstance(delay, list) or not delay or len(delay) % 2:
            raise SizeError("driver.gating.hold_delay must list an even number of "
                            "[nmos, pmos] stages")
        sizes["hold_delay"] = stage_list(design, gating, "hold_delay", len(delay))
        sizes["leg1_gate"] = sized_table(design, gating.get("leg1_gate"), LEG1_GATE,
                                         "driver.gating.leg1_gate")
    sizes["discharge"] = fet(design, "nmos", gating.get("discharge"), "driver.gating.discharge")
    sizes["sense"] = sized_table(design, gating.get("sense"), SENSE, "driver.gating.sense")
    sizes["power_detect"] = sized_table(design, gating.get("power_detect"), DETECT,
                                        "driver.gating.power_detect")
    return sizes


def driver_sizes(design):
    driver = table(design, "driver")
    arrangement = design["cells"].get("clock_driver", {}).get("arrangement", "zvs")
    if arrangement not in ARRANGEMENTS:
        raise DesignError(f"clock_driver: arrangement '{arrangement}' is not one of "
                          f"{', '.join(ARRANGEMENTS)}")
    gating = table(design, "driver", "gating")
    buffer = gating.get("stop_buffer")
    if not isinstance(buffer, list) or len(buffer) != 2:
        raise SizeError("driver.gating.stop_buffer must list two [nmos, pmos] stages, so that "
                        "the buffered stop has the polarity of stop")
    sizes = {
        "arrangement": arrangement,
        "park_gate": pair(design, driver.get("park_gate"), "driver.park_gate"),
        "s1": pair(design, driver.get("s1"), "driver.s1"),
        "s2": pair(design, driver.get("s2"), "driver.s2"),
        "leg2": pair(design, driver.get("leg2"), "driver.leg2"),
        "leg1": pair(design, driver.get("leg1"), "driver.leg1"),
        "header": fet(design, "pmos", gating.get("header"), "driver.gating.header"),
        "shorting": fet(design, "nmos", gating.get("shorting"), "driver.gating.shorting"),
        "stop_buffer": [pair(design, stage, f"driver.gating.stop_buffer[{index}]")
                        for index, stage in enumerate(buffer)],
        **gating_logic(design, gating),
        "c_f": decap(design, table(design, "driver", "c_f"), "driver.c_f"),
        "c_g": decap(design, table(design, "driver", "c_g"), "driver.c_g"),
    }
    gate_n, gate_p = table(design, "driver", "gate_n"), table(design, "driver", "gate_p")
    kinds_n = {"pull_down": "nmos", "pull_up": "pmos", "helper": "pmos", "bypass": "pmos"}
    kinds_p = {"pull_up": "pmos", "pull_down": "nmos", "helper": "nmos", "bypass": "nmos"}
    sizes["gate_n"] = {key: fet(design, kinds_n[key], gate_n.get(key), f"driver.gate_n.{key}")
                       for key in GATE_N_KEYS}
    sizes["gate_p"] = {key: fet(design, kinds_p[key], gate_p.get(key), f"driver.gate_p.{key}")
                       for key in GATE_P_KEYS}
    return sizes


def matched_sizes(design):
    """The driver's chain with the park gate's clk_in pair as an inverter, and one gate
    driver made of both drivers' devices, into leg 1. In the simplified arrangement leg 2
    drives leg 1, so leg 2 takes the gate driver's place."""
    driver = table(design, "driver")
    gate_n, gate_p = table(design, "driver", "gate_n"), table(design, "driver", "gate_p")
    park = driver.get("park_gate")
    if not isinstance(park, list) or len(park) != 2:
        raise SizeError(f"driver.park_gate must be [nmos, pmos] widths in um, not {park!r}")
    if design["cells"].get("clock_driver", {}).get("arrangement", "zvs") == "simplified":
        return {
            "s0": pair(design, [park[0], park[1] / 2], "matched s0"),
            "s1": pair(design, driver.get("s1"), "driver.s1"),
            "s2": pair(design, driver.get("s2"), "driver.s2"),
            "gate": pair(design, driver.get("leg2"), "driver.leg2"),
            "leg1": pair(design, driver.get("leg1"), "driver.leg1"),
        }
    return {
        # the park gate's pmos is one of a series pair, so an inverter has half of it
        "s0": pair(design, [park[0], park[1] / 2], "matched s0"),
        "s1": pair(design, driver.get("s1"), "driver.s1"),
        "s2": pair(design, driver.get("s2"), "driver.s2"),
        "gate": pair(design, [positive(gate_n.get("pull_down"), "driver.gate_n.pull_down")
                              + positive(gate_p.get("pull_down"), "driver.gate_p.pull_down"),
                              positive(gate_n.get("pull_up"), "driver.gate_n.pull_up")
                              + positive(gate_p.get("pull_up"), "driver.gate_p.pull_up")],
                     "matched gate driver"),
        "leg1": pair(design, driver.get("leg1"), "driver.leg1"),
    }


def schematic(design, name):
    generator = design["cells"][name]["generator"]
    source = str(design["path"])
    if generator == "clock_driver":
        return render("cells/clock_driver.spice.j2", name=name, design=source,
                      spiral=spiral_parameters(design), **driver_sizes(design))
    if generator == "matched_chain":
        from . import matched_chain

        return matched_chain.schematic(design, name)
    if generator == "reference_chain":
        from . import reference_chain

        return reference_chain.schematic(design, name)
    raise DesignError(f"cell {name}: generator '{generator}' is not one of this module's")


def inductor_model(design):
    """The inductor2 subcircuit of the driver's own L_F."""
    from ..models.spiral import subckt_text

    return subckt_text(design["kit_module"], spiral_geometry_of(design))


def views(design, name):
    """The model of the driver's L_F, beside its schematic."""
    header = (f"* Generated by ormer_bridge.blocks.clock_driver from {design['path']} "
              f"(driver.l_f); do not edit.\n")
    return {Path("models", name, "inductor2.spice"): header + inductor_model(design)}


def load_design_of(design):
    """The design file and cell of the load that every bench drives."""
    load = table(design, "load")
    path = Path(load.get("design", ""))
    if not path.is_file():
        raise DesignError(f"{design['path']}: the load's design file {path} does not exist")
    return load_design(path), load.get("cell")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ormer_bridge.blocks.clock_driver",
        description="write the schematics of the driver design's cells and the model of its "
                    "L_F, as ormer_bridge.build netlists does")
    parser.add_argument("design")
    parser.add_argument("out", help="build folder")
    args = parser.parse_args(argv)
    from .. import build

    return build.main(["netlists", args.design, args.out])


if __name__ == "__main__":
    sys.exit(main())
