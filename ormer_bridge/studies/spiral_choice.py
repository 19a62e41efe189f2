"""The drawable spiral for an inductance: turns, width, space and outer diameter.

For every turn count, width and space of the search lists, the outer diameter that gives the
target inductance (current-sheet expression) is found by bisection on the kit grid. Of the
geometries the generator can draw within the tolerance and the plan's area budget, the one
with the least product of cell area and the square of its DC resistance is chosen. A per
cent of resistance then weighs as two per cent of area, since the spiral's loss goes with
its resistance while its area only has to fit the budget.
"""

import math
from dataclasses import dataclass

from ..layout.cell import SizeError
from ..layout.spiral import spiral_geometry
from ..models.spiral import ModelError, dc_resistance, inductance

TOLERANCE = 0.05
# The filament solve behind each model grows with the square of the winding's pieces (a
# 10-turn spiral takes about five minutes on one thread), so the search stops at 10 turns.
TURNS = tuple(range(1, 11))
WIDTHS = (4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 15.0, 20.0)
SPACES = (3.0, 4.0)
D_OUT_MAX = 600.0
# cell area with keep-out and shield ring, mm2 (the plan's budget at 8 nH)
AREA_MAX = 0.15
STYLE = "typical"


class ChoiceError(ValueError):
    pass


@dataclass(frozen=True)
class Choice:
    sizes: dict             # the [driver.l_f] table of the chosen spiral
    geometry: object        # its layout.spiral.Spiral
    inductance: float       # H, current-sheet expression
    resistance: float       # ohm, DC in the typical style
    area: float             # mm2 of the cell, keep-out and shield ring included


def geometry_of(kit, sizes):
    return spiral_geometry(kit, **sizes)


def inductance_of(geometry):
    return inductance(geometry.d_out / 1000, geometry.d_in / 1000, geometry.turns)


def area_of(geometry):
    return geometry.outer.width * geometry.outer.height * 1e-12


def diameter_for(kit, base, turns, width, space, target):
    """The outer diameter (um, on an even number of grid steps) whose inductance lies
    nearest the target, or None when none up to D_OUT_MAX can be drawn."""
    step = 2 * kit.GRID

    def attempt(steps):
        sizes = dict(base, turns=turns, width=width, space=space, underpass_width=width,
                     d_out=round(steps * step, 6))
        try:
            geometry = geometry_of(kit, sizes)
            return sizes, geometry, inductance_of(geometry)
        except (SizeError, ModelError):
            return None

    high = int(D_OUT_MAX / step)
    top = attempt(high)
    if top is None or top[2] < target * (1 - TOLERANCE):
        return None
    # the least drawable diameter: the generator refuses a hollow that cannot hold the via
    low = math.ceil(2 * turns * (width + space) / step)
    while attempt(low) is None and low < high:
        low += max(1, (high - low) // 64)
    bottom = attempt(low)
    if bottom is None or bottom[2] > target * (1 + TOLERANCE):
        return None
    if bottom[2] >= target:
        return bottom
    while high - low > 1:
        middle = (low + high) // 2
        found = attempt(middle)
        if found is not None and found[2] < target:
            low = middle
        else:
            high = middle
    candidates = [found for found in (attempt(low), attempt(high)) if found is not None]
    return min(candidates, key=lambda found: abs(found[2] - target))


def candidates(kit, target, base):
    """Every geometry of the search lists within TOLERANCE of target henries and within
    AREA_MAX, best first: least area times resistance squared.

    base holds the keys of [driver.l_f] other than turns, width, space, d_out and
    underpass_width (the underpass takes the winding's width). Raises ChoiceError when no
    geometry reaches the target.
    """
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not target > 0 \
            or not math.isfinite(target):
        raise ChoiceError(f"spiral choice: the target inductance must be a positive number, "
                          f"not {target!r}")
    found = []
    for turns in TURNS:
        for width in WIDTHS:
            for space in SPACES:
                hit = diameter_for(kit, base, turns, width, space, target)
                if hit is None:
                    continue
                sizes, geometry, value = hit
                if abs(value / target - 1) > TOLERANCE:
                    continue
                choice = Choice(sizes, geometry, value, dc_resistance(kit, geometry, STYLE),
                                area_of(geometry))
                if choice.area > AREA_MAX:
                    continue
                found.append(((choice.area * choice.resistance ** 2, choice.area, turns, width,
                               space), choice))
    if not found:
        raise ChoiceError(
            f"spiral choice: no drawable spiral of {TURNS[0]} to {TURNS[-1]} turns, widths "
            f"{WIDTHS[0]:g} to {WIDTHS[-1]:g} um, outer diameter up to {D_OUT_MAX:g} um and "
            f"area up to {AREA_MAX:g} mm2 comes within {TOLERANCE:.0%} of {target * 1e9:.4g} nH")
    return [choice for _, choice in sorted(found, key=lambda item: item[0])]


def choose(kit, target, base):
    """The best geometry of candidates()."""
    return candidates(kit, target, base)[0]
