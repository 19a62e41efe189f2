"""Lumped pi model of the octagonal TopMetal2 spiral, written as the kit's inductor2 device.

The series branch is the current-sheet inductance, the DC resistance of the drawn winding,
underpass and TopVia2 cuts, and an R-L ladder that adds the skin and proximity effect of the
winding above DC, fitted to the filament solve of the drawn winding. The shunt capacitance to the Metal1 shield is split between the two
terminals, and the underpass overlap sits across them. The subcircuit picks the corner's
extraction style from the sheet resistance that the kit's resistor corner library sets.
"""

import argparse
import math
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ..design import DesignError, load_design
from ..kits import KitError
from ..layout.cell import SizeError
from ..layout.spiral import octagon, spiral_geometry
from . import filament

MU0 = 4e-7 * math.pi
MATCH_FREQUENCY = 2e9        # the driver's clock
EPSILON0 = 8.8541878128e-12
OXIDE_PERMITTIVITY = 4.1

# Octagon coefficients of the current-sheet expression
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

# The corner library's rsh_rsil for each style, and the thresholds between them
CORNER_RSIL = {"bcs": 6.02, "typical": 7.0, "wcs": 7.98}
RSIL_THRESHOLDS = (6.5, 7.5)

LADDER_SECTIONS = 3
# The ladder is fitted to the filament solve at these frequencies of the typical style,
# which hold the 1 to 4 GHz band with room on both sides.
FIT_STYLE = "typical"
FIT_FREQUENCIES = (0.5e9, 1e9, 1.5e9, 2e9, 3e9, 4e9, 6e9)
# scipy's default of 100 evaluations per parameter stopped the fit of a 10-turn spiral
# short of convergence (it converged after 772)
FIT_EVALUATIONS = 5000
# The branch's L must stay within 3 % of its value at MATCH_FREQUENCY up to FLAT_LIMIT
FLAT_LIMIT = 4e9
FLAT_POINTS = 401


class ModelError(ValueError):
    pass


def inductance(d_out_um, d_in_um, turns):
    """Inductance in henry of a planar octagonal spiral."""
    if turns < 1 or d_in_um <= 0 or d_out_um <= d_in_um:
        raise ModelError(f"spiral model: need turns >= 1 and 0 < d_in < d_out, got turns={turns}, "
                         f"d_out={d_out_um} um, d_in={d_in_um} um")
    d_avg = 0.5 * (d_out_um + d_in_um) * 1e-6
    fill = (d_out_um - d_in_um) / (d_out_um + d_in_um)
    return MU0 * turns ** 2 * d_avg * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2)


def check_style(kit, style):
    known = sorted(kit.SHEET_RESISTANCE["TopMetal2"])
    tables = (kit.SHEET_RESISTANCE["TopMetal2"], kit.SHEET_RESISTANCE["TopMetal1"],
              kit.VIA_RESISTANCE["TopVia2"])
    if not all(style in table for table in tables):
        raise ModelError(f"spiral model: unknown extraction style '{style}'; "
                         f"known styles: {', '.join(known)}")


def via_cuts(kit, via):
    """TopVia2 cuts that Magic places in a painted via region (a Box in nm)."""
    size = round(kit.RULES["TV2.a"] * 1000)
    space = round(kit.RULES["TV2.b"] * 1000)
    # Magic's cif output keeps a border of the enclosure rule inside the painted via
    # region before it centres the cut array, so a 9 um region holds 4 cuts a side, not 5.
    border = round(max(kit.RULES["TV2.c"], kit.RULES["TV2.d"]) * 1000)
    across = [(extent - 2 * border + space) // (size + space) for extent in (via.width, via.height)]
    if min(across) < 1:
        raise ModelError(f"spiral model: the TopVia2 region {via.width / 1000} x "
                         f"{via.height / 1000} um holds no cut")
    return across[0] * across[1]


def resistance_parts(kit, geometry, style):
    """DC resistance at TNOM of the TopMetal2 winding, the TopMetal1 underpass and the cuts."""
    check_style(kit, style)
    squares = geometry.centre_length / geometry.width + geometry.jog_squares
    underpass_squares = (geometry.underpass.x2 - geometry.via.cx) / geometry.underpass_width
    return {
        "TopMetal2": squares * kit.SHEET_RESISTANCE["TopMetal2"][style],
        "TopMetal1": underpass_squares * kit.SHEET_RESISTANCE["TopMetal1"][style],
        "TopVia2": kit.VIA_RESISTANCE["TopVia2"][style] / via_cuts(kit, geometry.via),
    }


def dc_resistance(kit, geometry, style):
    return sum(resistance_parts(kit, geometry, style).values())


def thickness_ratio(kit, style, frequency):
    """t/delta of TopMetal2 at a frequency in Hz."""
    check_style(kit, style)
    thickness = kit.THICKNESS["TopMetal2"] * 1e-6
    resistivity = kit.SHEET_RESISTANCE["TopMetal2"][style] * thickness
    depth = np.sqrt(resistivity / (math.pi * np.asarray(frequency, dtype=float) * MU0))
    return thickness / depth


@lru_cache(maxsize=None)
def _network(kit, geometry, style):
    pieces = filament.winding_pieces(kit, geometry, style)
    return filament.Network(pieces, resistance_parts(kit, geometry, style)["TopVia2"])


@lru_cache(maxsize=None)
def _solve_at(kit, geometry, style, frequency):
    return _network(kit, geometry, style).at(frequency)


def filament_solve(kit, geometry, style, frequencies):
    """Series R and L of the drawn winding from the filament solve, TopVia2 cuts included."""
    check_style(kit, style)
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.array([_solve_at(kit, geometry, style, float(value)) for value in frequencies])
    return filament.Result(frequencies, values[:, 0], values[:, 1])


def _sections(parameters, winding, frequency):
    """Impedance of the ladder at each frequency, for log weights and log corners in hertz."""
    weights = np.exp(parameters[:LADDER_SECTIONS]) * winding
    corners = np.exp(parameters[LADDER_SECTIONS:])
    relative = 1j * np.asarray(frequency, dtype=float)[..., None] / corners
    return (weights * relative / (1 + relative)).sum(-1)


@lru_cache(maxsize=None)
def ladder_fit(kit, geometry):
    """Section weights and corners of the ladder, fitted to the filament solve.

    The weights are in units of the TopMetal2 winding's R_dc and the corners in
    (t/delta)^2 of TopMetal2, both of which scale with the sheet resistance exactly as the
    winding's own skin and proximity effect do, so one fit serves every style and
    temperature. The fit takes the solve's rise of R over DC and its L(f) less its value
    at MATCH_FREQUENCY, at FIT_STYLE, and returns (weights, corners) as tuples.
    """
    solve = filament_solve(kit, geometry, FIT_STYLE, (0.0,) + FIT_FREQUENCIES)
    frequency = np.asarray(FIT_FREQUENCIES)
    match = FIT_FREQUENCIES.index(MATCH_FREQUENCY)
    winding = resistance_parts(kit, geometry, FIT_STYLE)["TopMetal2"]
    r_dc = dc_resistance(kit, geometry, FIT_STYLE)
    r_target = r_dc + solve.resistance[1:] - solve.resistance[0]
    l_change = solve.inductance - solve.inductance[1 + match]
    level = inductance(geometry.d_out / 1000, geometry.d_in / 1000, geometry.turns)

    def residuals(parameters):
        impedance = _sections(parameters, winding, frequency)
        weights = np.exp(parameters[:LADDER_SECTIONS]) * winding
        corners = np.exp(parameters[LADDER_SECTIONS:])
        added = impedance.imag / (2 * math.pi * frequency)
        at_dc = np.sum(weights / (2 * math.pi * corners))
        change = np.concatenate([[at_dc], added]) - added[match]
        return np.concatenate([(r_dc + impedance.real) / r_target - 1, (change - l_change) / level])

    start = np.concatenate([np.full(LADDER_SECTIONS, math.log(0.3)),
                            np.log(np.geomspace(FIT_FREQUENCIES[0], FIT_FREQUENCIES[-1],
                                                LADDER_SECTIONS))])
    result = least_squares(residuals, start, max_nfev=FIT_EVALUATIONS)
    if not result.success:
        raise ModelError(f"spiral model: the ladder fit to the filament solve failed: {result.message}")
    sheet = kit.SHEET_RESISTANCE["TopMetal2"][FIT_STYLE]
    thickness = kit.THICKNESS["TopMetal2"] * 1e-6
    corners = np.exp(result.x[LADDER_SECTIONS:]) * math.pi * MU0 * thickness / sheet
    return tuple(np.exp(result.x[:LADDER_SECTIONS])), tuple(corners)


def ladder(kit, geometry, style):
    """(R, L) of each parallel R||L section in ohm and henry, at TNOM."""
    r_winding = resistance_parts(kit, geometry, style)["TopMetal2"]
    sheet = kit.SHEET_RESISTANCE["TopMetal2"][style]
    thickness = kit.THICKNESS["TopMetal2"] * 1e-6
    sections = []
    for weight, corner in zip(*ladder_fit(kit, geometry)):
        # corner in hertz from (t/delta)^2 = pi f mu0 t / sheet
        frequency = corner * sheet / (math.pi * MU0 * thickness)
        resistance = weight * r_winding
        sections.append((resistance, resistance / (2 * math.pi * frequency)))
    return sections


def series_inductor(kit, geometry):
    """The series inductor, less what the ladder adds at the clock frequency.

    Below its corner a ladder section looks inductive, so the ladder adds reactance. The
    series inductor is lowered by that much (at FIT_STYLE) so that the branch shows the
    current-sheet inductance at MATCH_FREQUENCY.
    """
    omega = 2 * math.pi * MATCH_FREQUENCY
    added = sum((resistance * 1j * omega * inductor / (resistance + 1j * omega * inductor)).imag
                for resistance, inductor in ladder(kit, geometry, FIT_STYLE)) / omega
    return inductance(geometry.d_out / 1000, geometry.d_in / 1000, geometry.turns) - added


def series_impedance(kit, geometry, style, frequency):
    """Impedance of the series branch (L, R_dc and the ladder) at TNOM."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    impedance = 1j * omega * series_inductor(kit, geometry)
    impedance = impedance + dc_resistance(kit, geometry, style)
    for resistance, inductor in ladder(kit, geometry, style):
        impedance = impedance + resistance * 1j * omega * inductor / (resistance + 1j * omega * inductor)
    return impedance


def branch_inductance(kit, geometry, style, frequency):
    """Inductance of the series branch in henry; at DC the ladder's inductors add in full."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    total = series_inductor(kit, geometry)
    for resistance, inductor in ladder(kit, geometry, style):
        total = total + inductor * resistance ** 2 / (resistance ** 2 + (omega * inductor) ** 2)
    return total


def inductance_spread(kit, geometry, style):
    """Least and greatest branch inductance from DC to FLAT_LIMIT, relative to MATCH_FREQUENCY."""
    frequency = np.linspace(0, FLAT_LIMIT, FLAT_POINTS)
    ratio = branch_inductance(kit, geometry, style, frequency) / branch_inductance(
        kit, geometry, style, MATCH_FREQUENCY) - 1
    return float(ratio.min()), float(ratio.max())


def ladder_resistance(kit, geometry, style, frequency):
    return np.real(series_impedance(kit, geometry, style, frequency))


def _area(points):
    total = 0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        total += x1 * y2 - x2 * y1
    return abs(total) / 2


def _perimeter(points):
    return sum(math.dist(a, b) for a, b in zip(points, points[1:] + points[:1]))


def _clip(points, box):
    """Part of a convex polygon inside a Box (Sutherland-Hodgman), as a point list."""
    edges = [(0, box.x1, 1), (0, box.x2, -1), (1, box.y1, 1), (1, box.y2, -1)]
    for axis, limit, side in edges:
        inside = [side * (p[axis] - limit) >= 0 for p in points]
        clipped = []
        for index, point in enumerate(points):
            previous = points[index - 1]
            if inside[index] != inside[index - 1]:
                share = (limit - previous[axis]) / (point[axis] - previous[axis])
                clipped.append(tuple(previous[k] + share * (point[k] - previous[k]) for k in (0, 1)))
            if inside[index]:
                clipped.append(point)
        points = clipped
        if not points:
            return []
    return points


def _box_points(box):
    return [(box.x1, box.y1), (box.x2, box.y1), (box.x2, box.y2), (box.x1, box.y2)]


def shield_height(kit):
    """Oxide between the top of Metal1 and the bottom of TopMetal2, in um."""
    thickness = kit.THICKNESS
    # Metal2 to Metal5 have one thickness in the process specification
    return (thickness["ILD_M1_M2"] + 3 * thickness["ILD_Mx"] + 4 * thickness["Metal2"]
            + thickness["ILD_M5_TM1"] + thickness["TopMetal1"] + thickness["ILD_TM1_TM2"])


def oxide_capacitance(kit, geometry):
    """C_ox in farad from the TopMetal2 winding and its lead to the Metal1 shield."""
    grid = round(kit.GRID * 1000)
    permittivity = EPSILON0 * OXIDE_PERMITTIVITY * 1e-6          # F/um
    height = shield_height(kit)
    thickness = kit.THICKNESS["TopMetal2"]

    # The spaces between turns are far narrower than the oxide below, so the turns act
    # as one plate from the outer octagon to the inner one, with fringe on those two
    # edges and on the lead's sides only. The shield's strips and slots are finer still,
    # and it counts as a solid plate.
    outer = octagon(geometry.d_out // 2, grid)
    inner = octagon(geometry.d_in // 2, grid)
    lead = geometry.lead_a.x2 - geometry.d_out // 2
    area = (_area(outer) - _area(inner) + lead * geometry.width) * 1e-6
    perimeter = (_perimeter(outer) + _perimeter(inner) + 2 * lead - geometry.width) * 1e-3

    # Fringe per edge from Sakurai and Tamaru, "Simple formulas for two- and
    # three-dimensional capacitances" (IEEE Trans. Electron Devices, 1983), section II:
    # half of what their line over a plane, C/eps = 1.15 W/H + 2.80 (T/H)^0.222, holds
    # beyond the plate's W/H, with W the width of the winding's band
    band = (geometry.d_out - geometry.d_in) / 2000
    edge = permittivity * (0.075 * band / height + 1.40 * (thickness / height) ** 0.222)
    return permittivity * area / height + edge * perimeter


def underpass_capacitance(kit, geometry):
    """C_p in farad: TopMetal1 underpass under the TopMetal2 turns it crosses."""
    permittivity = EPSILON0 * OXIDE_PERMITTIVITY * 1e-6
    overlap = 0.0
    for piece in list(geometry.winding) + [_box_points(geometry.lead_a)]:
        piece = list(piece)
        # the inner turn's end over the via is the underpass's own net
        if _area(_clip(piece, geometry.via)) > 0:
            continue
        overlap += _area(_clip(piece, geometry.underpass))
    return permittivity * overlap * 1e-6 / kit.THICKNESS["ILD_TM1_TM2"]


def _value(number):
    return f"{number:.6g}"


def _by_corner(values):
    """Nested ternary on rsh_rsil that picks one value per extraction style."""
    low, high = RSIL_THRESHOLDS
    return (f"{{rsh_rsil < {low:g} ? {_value(values['bcs'])} : "
            f"(rsh_rsil < {high:g} ? {_value(values['typical'])} : {_value(values['wcs'])})}}")


def subckt_text(kit, geometry):
    for style in CORNER_RSIL:
        check_style(kit, style)
    low, high = RSIL_THRESHOLDS
    if not CORNER_RSIL["bcs"] < low < CORNER_RSIL["typical"] < high < CORNER_RSIL["wcs"]:
        raise ModelError("spiral model: the rsh_rsil thresholds do not separate the corners")

    tc1 = kit.TC1["TopMetal2"]
    inductor = series_inductor(kit, geometry)
    resistance = {style: dc_resistance(kit, geometry, style) for style in CORNER_RSIL}
    sections = {style: ladder(kit, geometry, style) for style in CORNER_RSIL}
    c_ox = oxide_capacitance(kit, geometry)
    c_p = underpass_capacitance(kit, geometry)

    lines = [
        f"* inductor2: octagonal TopMetal2 spiral, {geometry.turns} turns of "
        f"{geometry.width / 1000:g} um at {geometry.space / 1000:g} um, {geometry.d_out / 1000:g} um outside",
        "* w, s, d and nr_r are there for the kit's LVS deck and leave the values unchanged.",
        "* cox=0 leaves the winding's capacitance to the netlist that places the instance, as",
        "* the composed extraction of the spiral cell writes it out explicitly. C_ox follows",
        "* cap_cpara of the kit's capacitor corner library, the kit's scale for parasitics.",
        f"* The extraction style follows rsh_rsil of the kit's resistor corner library "
        f"(bcs below {low:g}, wcs from {high:g}).",
        f".subckt inductor2 LA LB SUB w={geometry.width / 1000:g}u s={geometry.space / 1000:g}u "
        f"d={geometry.d_out / 1000:g}u nr_r={geometry.turns} cox=1",
        f".param r_dc = {_by_corner(resistance)}",
    ]
    for index in range(LADDER_SECTIONS):
        values = {style: sections[style][index][0] for style in CORNER_RSIL}
        lines.append(f".param r_skin{index + 1} = {_by_corner(values)}")

    lines += [
        "",
        "* series branch",
        f"Lspiral LA coil {_value(inductor)}",
        f"Rdc coil skin1 r={{r_dc}} tc1={tc1:g}",
    ]
    for index in range(LADDER_SECTIONS):
        # a section's inductance is the same in every style, since its corner moves
        # with the sheet resistance exactly as its resistor does
        inductors = {_value(sections[style][index][1]) for style in CORNER_RSIL}
        if len(inductors) != 1:
            raise ModelError("spiral model: the ladder's inductors differ between styles")
        start = f"skin{index + 1}"
        end = f"skin{index + 2}" if index + 1 < LADDER_SECTIONS else "LB"
        lines += [f"Rskin{index + 1} {start} {end} r={{r_skin{index + 1}}} tc1={tc1:g}",
                  f"Lskin{index + 1} {start} {end} {inductors.pop()}"]
    lines += [
        "",
        "* shunt capacitance",
        f"Cox_la LA SUB {{cox * cap_cpara * {_value(c_ox / 2)}}}",
        f"Cox_lb LB SUB {{cox * cap_cpara * {_value(c_ox / 2)}}}",
        f"Cp LA LB {_value(c_p)}",
        ".ends inductor2",
    ]
    return "\n".join(lines) + "\n"


def spiral_of(design):
    cells = [name for name, spec in design["cells"].items() if spec.get("generator") == "spiral"]
    if len(cells) != 1:
        raise DesignError(f"the design needs exactly one spiral cell for inductor2, found {len(cells)}")
    sizes = {key: value for key, value in design["cells"][cells[0]].items() if key != "generator"}
    return cells[0], spiral_geometry(design["kit_module"], **sizes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.models.spiral",
                                     description="write the inductor2 model of the design's spiral")
    parser.add_argument("design")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        kit = design["kit_module"]
        name, geometry = spiral_of(design)
        text = subckt_text(kit, geometry)
    except (DesignError, KitError, SizeError, ModelError, filament.SolveError, KeyError,
            TypeError) as error:
        print(f"ormer_bridge.models.spiral: {error}", file=sys.stderr)
        return 2

    path = Path(args.out, "models", "inductor2.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* Generated by ormer_bridge.models.spiral from {args.design} (cell {name}); "
                    f"do not edit.\n{text}")
    print(f"L      {inductance(geometry.d_out / 1000, geometry.d_in / 1000, geometry.turns) * 1e9:.4f} nH")
    for style in CORNER_RSIL:
        print(f"R_dc   {dc_resistance(kit, geometry, style):.4f} ohm ({style})")
    frequencies = np.array(filament.REPORT_FREQUENCIES)
    listed = ", ".join(f"{value / 1e9:g}" for value in frequencies)
    for style in CORNER_RSIL:
        ratios = ladder_resistance(kit, geometry, style, frequencies) / dc_resistance(kit, geometry, style)
        print(f"R_ac   {' '.join(f'{value:.3f}' for value in ratios)} x R_dc at {listed} GHz ({style})")
    for style in CORNER_RSIL:
        values = branch_inductance(kit, geometry, style, np.concatenate([[0.0], frequencies]))
        print(f"L_br   {' '.join(f'{value * 1e9:.3f}' for value in values)} nH at DC, {listed} GHz "
              f"({style})")
    print(f"C_ox   {oxide_capacitance(kit, geometry) * 1e15:.2f} fF")
    print(f"C_p    {underpass_capacitance(kit, geometry) * 1e15:.2f} fF")
    print(f"wrote  {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
