"""Sizes of one point of the K and helper study, written as a design and rendered to a folder.

A point scales leg 1 and leg 2 from the plan's starting sizes, sets the ZVS
bypasses as a share of their helpers, and sizes the gate drivers with leg 1 and the chain
S1, S2 with a fixed taper from the load of node a. Each point's folder holds its own cells,
L_F model and bench decks, laid out as `make benches` lays out build/, so the benches'
hand wrappers work there unchanged.
"""

import copy
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..benches import decks
from ..blocks import clock_driver
from ..layout.cell import SizeError

# ss at -40 C: the study's third corner, beside slow_hot and fast_cold of the limits
STUDY_CORNERS = ("slow_hot", "fast_cold", "ss_cold")
SS_COLD = {"process": "ss", "vdd": 1.08, "temp": -40.0, "res": "wcs", "cap": "wcs"}
ARRANGEMENTS = clock_driver.ARRANGEMENTS
PMOS_RATIO = 2.3


@dataclass(frozen=True)
class Point:
    arrangement: str
    k: float
    leg1: float                 # share of the starting leg 1
    leg2: float                 # share of the starting leg 2
    bypass: float = 0.0         # bypass over helper width (zvs only)
    drive: float = 1.0          # gate drivers over their starting share of leg 1
    taper: float = 4.0
    shorting: float = 250.0     # Mns width, um
    c_g: int = 8                # cap_cmim units of C_G, two rows

    def __post_init__(self):
        if self.arrangement not in ARRANGEMENTS:
            raise SizeError(f"study point: arrangement {self.arrangement!r} is not one of "
                            f"{', '.join(ARRANGEMENTS)}")
        for name in ("k", "leg1", "leg2", "drive", "taper", "shorting"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SizeError(f"study point: {name} must be a positive number, not {value!r}")
        if isinstance(self.c_g, bool) or not isinstance(self.c_g, int) or self.c_g < 2 \
                or self.c_g % 2:
            raise SizeError(f"study point: c_g must be an even count of units, not {self.c_g!r}")
        if self.arrangement == "zvs" and not self.bypass > 0:
            raise SizeError("study point: a zvs point needs a bypass share above zero")

    @property
    def name(self):
        parts = [self.arrangement[:3], f"k{self.k:g}", f"l{self.leg1:g}"]
        if self.leg2 != self.leg1:
            parts.append(f"m{self.leg2:g}")
        if self.arrangement == "zvs":
            parts.append(f"b{self.bypass:g}")
        if self.drive != 1.0:
            parts.append(f"d{self.drive:g}")
        if self.taper != 4.0:
            parts.append(f"t{self.taper:g}")
        if self.c_g != 8:
            parts.append(f"g{self.c_g}")
        parts.append(f"s{self.shorting:g}")
        return "_".join(parts).replace(".", "p")


@dataclass(frozen=True)
class Start:
    """The starting sizes the points scale."""
    leg1: tuple
    leg2: tuple
    gate_n: dict
    gate_p: dict


# The plan's starting sizes, kept here rather than read from the design file, which holds
# the study's chosen point once the study has run, so that the study reruns unchanged.
START = Start(leg1=(500.0, 1150.0), leg2=(125.0, 290.0),
              gate_n={"pull_down": 150.0, "pull_up": 240.0, "helper": 120.0, "bypass": 240.0},
              gate_p={"pull_up": 400.0, "pull_down": 180.0, "helper": 90.0, "bypass": 180.0})


def start_of(design):
    return START


def on_grid(width, kind, design):
    """A width near the wanted one that the driver's fet() splits into fingers on the grid.

    Widths are rounded to 0.1 um (0.01 um below 2 um), never below Act.a, and moved up a
    step at a time until the finger split works.
    """
    kit = design["kit_module"]
    step = 0.01 if width < 2 else 0.1
    least = kit.RULES["Act.a"]
    value = max(round(width / step) * step, least)
    for _ in range(200):
        text = round(value, 3)
        try:
            clock_driver.fet(design, kind, text, "study size")
            return text
        except SizeError:
            value += step
    raise SizeError(f"study point: no width near {width:g} um splits into fingers on the grid")


def inverter(total, design):
    """An [nmos, pmos] pair of the given total gate width at the design's pmos ratio."""
    nmos = total / (1 + PMOS_RATIO)
    return [on_grid(nmos, "nmos", design), on_grid(total - nmos, "pmos", design)]


def point_design(design, start, point, spiral):
    """A copy of the design with the point's sizes and the spiral's [driver.l_f]."""
    result = {key: copy.deepcopy(value) for key, value in design.items() if key != "kit_module"}
    result["kit_module"] = design["kit_module"]
    result["cells"]["clock_driver"]["arrangement"] = point.arrangement
    driver = result["driver"]
    driver["leg1"] = [on_grid(start.leg1[0] * point.leg1, "nmos", design),
                      on_grid(start.leg1[1] * point.leg1, "pmos", design)]
    driver["leg2"] = [on_grid(start.leg2[0] * point.leg2, "nmos", design),
                      on_grid(start.leg2[1] * point.leg2, "pmos", design)]
    scale = point.leg1 * point.drive
    kinds = {"gate_n": {"pull_down": "nmos", "pull_up": "pmos", "helper": "pmos", "bypass": "pmos"},
             "gate_p": {"pull_up": "pmos", "pull_down": "nmos", "helper": "nmos", "bypass": "nmos"}}
    for side in ("gate_n", "gate_p"):
        table = getattr(start, side)
        sizes = {key: table[key] * scale for key in ("pull_down", "pull_up", "helper")}
        sizes["bypass"] = sizes["helper"] * (point.bypass if point.arrangement == "zvs" else 1.0)
        driver[side] = {key: on_grid(value, kinds[side][key], design) for key, value in sizes.items()}
    load = sum(driver["leg2"])
    if point.arrangement == "zvs":
        load += sum(driver["gate_n"][key] for key in ("pull_down", "pull_up"))
        load += sum(driver["gate_p"][key] for key in ("pull_up", "pull_down"))
    driver["s2"] = inverter(load / point.taper, design)
    driver["s1"] = inverter(load / point.taper ** 2, design)
    driver["gating"]["shorting"] = on_grid(point.shorting, "nmos", design)
    driver["c_g"] = dict(driver["c_g"], rows=2, columns=point.c_g // 2)
    driver["l_f"] = dict(driver["l_f"], **spiral)
    return result


def corner_table(limits):
    """The study's corners: those of the limits file, and ss_cold."""
    from ..benches.runner import corners

    found = dict(corners(limits))
    found["ss_cold"] = dict(SS_COLD)
    return found


def render_point(design, folder, model_text, load_cell):
    """Cells, L_F model and bench decks of a point design, laid out as build/ is."""
    folder = Path(folder)
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for name in design["cells"]:
        (cells / f"{name}.spice").write_text(clock_driver.schematic(design, name))
    shutil.copyfile(load_cell, cells / "sink_load.spice")
    model = folder / "models" / "clock_driver" / "inductor2.spice"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(model_text)
    benches = folder / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    (benches / "steady.sp").write_text(decks.steady_deck(design))
    (benches / "saving.sp").write_text(decks.saving_deck(design))
    return folder


def wrapper(folder, bench, corner_name, corner, deck=None):
    """The hand wrapper of one bench at one corner inside a point's folder."""
    return decks.hand_wrapper(bench, corner_name, corner, folder, deck)


def differences(design, point, spiral):
    """The driver's sizes where the design file differs from a point, as 'key: file / point'."""
    sized = point_design(design, START, point, spiral)
    found = []
    if design["cells"]["clock_driver"].get("arrangement") != point.arrangement:
        found.append(f"arrangement: {design['cells']['clock_driver'].get('arrangement')} / "
                     f"{point.arrangement}")
    keys = ["leg1", "leg2", "s1", "s2", "c_g", "l_f"]
    if point.arrangement == "zvs":
        keys += ["gate_n", "gate_p"]
    for key in keys:
        if design["driver"].get(key) != sized["driver"][key]:
            found.append(f"{key}: {design['driver'].get(key)} / {sized['driver'][key]}")
    if design["driver"]["gating"]["shorting"] != sized["driver"]["gating"]["shorting"]:
        found.append(f"shorting: {design['driver']['gating']['shorting']} / "
                     f"{sized['driver']['gating']['shorting']}")
    return found
