"""Pass criteria and ranking of the K and helper study's points.

A point passes when the steady bench meets every row below at every study corner, with
the edge rows held 2.5 ps (5 %) under the specification's 50 ps for the driver's own wiring
after layout. Only passing points are ranked, by the driver's supply power at typical and 2 GHz
from the saving bench.
"""

from dataclasses import dataclass

from .points import STUDY_CORNERS

EDGE_LIMIT_PS = 47.5
EDGE_ROW_PS = 50.0


class RankError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    corners: tuple = STUDY_CORNERS


ROWS = (
    Row("rise", "rise_ps", high=EDGE_LIMIT_PS),
    Row("fall", "fall_ps", high=EDGE_LIMIT_PS),
    Row("duty", "duty_pct", low=45.0, high=55.0),
    Row("overshoot", "overshoot_frac", high=1.1),
    Row("edge_errors", "edge_errors", high=0.0),
    Row("header_drop", "header_drop_mv", high=25.0, corners=("slow_hot",)),
)


def failures(steady):
    """The rows a point misses, as (corner, row, value, limit text), from its steady figures
    by corner. Corners not run are left out; see missing()."""
    found = []
    for row in ROWS:
        for corner in row.corners:
            if corner not in steady:
                continue
            figures = steady[corner]
            if row.figure not in figures:
                raise RankError(f"the {corner} figures hold no {row.figure}")
            value = figures[row.figure]
            if row.low is not None and value < row.low:
                found.append((corner, row.name, value, f">= {row.low:g}"))
            elif row.high is not None and value > row.high:
                found.append((corner, row.name, value, f"<= {row.high:g}"))
    return found


def missing(steady):
    return [corner for corner in STUDY_CORNERS if corner not in steady]


def passes(steady):
    return not missing(steady) and not failures(steady)


@dataclass
class Candidate:
    name: str
    steady: dict            # corner -> steady figures
    saving: dict = None     # saving figures at typical, for passing points


def rank(candidates, figure="power_driver_2g_uw"):
    """Passing candidates in order of rising power, ties by name.

    A passing candidate without its saving figures stops the ranking, since the plan runs
    the saving bench on every passing point.
    """
    passing = []
    for candidate in candidates:
        if not passes(candidate.steady):
            continue
        if not candidate.saving or figure not in candidate.saving:
            raise RankError(f"point {candidate.name} passes but has no {figure}")
        passing.append(candidate)
    return sorted(passing, key=lambda candidate: (candidate.saving[figure], candidate.name))


def best(candidates, figure="power_driver_2g_uw"):
    ranked = rank(candidates, figure)
    return ranked[0] if ranked else None


def edge_excess(steady, corner="slow_hot"):
    """How far the slower edge lies over its limit at a corner (ps), for the nearest miss."""
    figures = steady[corner]
    return max(figures["rise_ps"], figures["fall_ps"]) - EDGE_LIMIT_PS
