"""Filament partial-inductance solve of the drawn spiral winding, our second method for L and R_ac.

Every straight piece of the winding (the TopMetal2 sides and jogs, the lead to LA and the
TopMetal1 underpass to LB) is split into a fixed grid of straight filaments across its width
and thickness. The partial self and mutual inductances of all filament pairs (Neumann's
integral) and each filament's resistance from the kit's sheet resistance give the impedance
matrix Z = R + jwL. The filaments of a piece are in parallel between the piece's two end
nodes and the pieces are in series, so solving Z once per frequency gives the series R(f)
and L(f) between the terminals.

This is not a field solver. It is quasi-static and magnetic only, in free space: there is no
substrate, no shield and no eddy loss in either, and no capacitance. The TopVia2 array is a
resistor with no inductance.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
import scipy.linalg

MU0 = 4e-7 * math.pi

# Filaments of one piece: cosine-spaced cells, finest at the faces where the current crowds
ACROSS = 12
THROUGH = 5
# Gauss points along one filament of a non-parallel pair; the other filament is integrated
# in closed form
GAUSS_POINTS = 16
# Geometric mean distance of a rectangle's area from itself, over its width plus thickness
RECTANGLE_GMD = 0.2235

REPORT_FREQUENCIES = (1e9, 1.5e9, 2e9, 4e9)


class SolveError(ValueError):
    pass


@dataclass(frozen=True)
class Piece:
    """A straight conductor piece with two parallel long edges, corners in metre.

    The long edges run p0 to p1 and p3 to p2, in the direction of the current. The end
    edges p0-p3 and p1-p2 may be mitred, as at the octagon's corners.
    """
    p0: tuple
    p1: tuple
    p2: tuple
    p3: tuple
    bottom: float            # z of the lower face, m
    thickness: float         # m
    sheet: float             # ohm per square


@dataclass(frozen=True)
class Filaments:
    start: np.ndarray        # (N, 3)
    end: np.ndarray          # (N, 3)
    width: np.ndarray        # cross-section across the piece, m
    height: np.ndarray       # cross-section through the thickness, m
    resistance: np.ndarray   # ohm
    piece: np.ndarray        # index of the piece that holds each filament

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)

    @property
    def direction(self):
        return (self.end - self.start) / self.length[:, None]


def cosine_cells(count):
    """Centres and sizes of count cells on [0, 1], smallest at both ends."""
    edges = (1 - np.cos(np.pi * np.arange(count + 1) / count)) / 2
    return (edges[1:] + edges[:-1]) / 2, np.diff(edges)


def split(pieces, across=ACROSS, through=THROUGH):
    if across < 1 or through < 1:
        raise SolveError("filament solve: need at least one filament across and through a piece")
    if not pieces:
        raise SolveError("filament solve: no conductor pieces")
    fractions, widths = cosine_cells(across)
    heights, thicknesses = cosine_cells(through)
    start, end, width, height, resistance, owner = [], [], [], [], [], []
    for index, piece in enumerate(pieces):
        p0, p1, p2, p3 = (np.array(point, dtype=float) for point in (piece.p0, piece.p1, piece.p2, piece.p3))
        axis = p1 - p0
        if np.linalg.norm(axis) <= 0 or np.linalg.norm(p2 - p3) <= 0:
            raise SolveError(f"filament solve: piece {index} has a zero-length edge")
        if abs(axis[0] * (p2 - p3)[1] - axis[1] * (p2 - p3)[0]) > 1e-9 * np.dot(axis, axis):
            raise SolveError(f"filament solve: the long edges of piece {index} are not parallel")
        unit = axis / np.linalg.norm(axis)
        span = abs(unit[0] * (p3 - p0)[1] - unit[1] * (p3 - p0)[0])
        if span <= 0 or piece.thickness <= 0 or piece.sheet <= 0:
            raise SolveError(f"filament solve: piece {index} has no width, thickness or sheet resistance")
        for fraction, cell in zip(fractions, widths):
            head = p0 + fraction * (p3 - p0)
            tail = p1 + fraction * (p2 - p1)
            if np.dot(tail - head, unit) <= 0:
                raise SolveError(f"filament solve: piece {index} folds over at its mitred ends")
            for level, share in zip(heights, thicknesses):
                z = piece.bottom + level * piece.thickness
                start.append((*head, z))
                end.append((*tail, z))
                width.append(cell * span)
                height.append(share * piece.thickness)
                # rho l / A with rho = sheet * thickness
                resistance.append(piece.sheet * np.linalg.norm(tail - head) / (cell * span * share))
                owner.append(index)
    return Filaments(np.array(start), np.array(end), np.array(width), np.array(height),
                     np.array(resistance), np.array(owner))


def _parallel(offset, first, second, distance):
    """Neumann integral of two parallel filaments over mu0/4pi.

    The first filament runs from 0 to first along the axis, the second from offset to
    offset + second, both in the same direction, at the given distance apart.
    """
    def primitive(u):
        return u * np.arcsinh(u / distance) - np.hypot(u, distance)

    return (primitive(offset + second) - primitive(offset + second - first)
            - primitive(offset) + primitive(offset - first))


def _gauss_graded(count):
    """Nodes and weights on [0, 1] under t = 3s^2 - 2s^3, which tames a log singularity at an end."""
    nodes, weights = np.polynomial.legendre.leggauss(count)
    s = (nodes + 1) / 2
    return 3 * s ** 2 - 2 * s ** 3, weights / 2 * 6 * s * (1 - s)


def _skew(start_a, direction_a, length_a, start_b, direction_b, length_b, points):
    """Neumann integral over mu0/4pi of non-parallel filament pairs, without the cosine.

    Broadcast over the leading axes. Along b the integral of 1/r is in closed form, and
    along a it is a graded Gauss sum.
    """
    nodes, weights = _gauss_graded(points)
    along = length_a[..., None] * nodes
    point = start_a[..., None, :] + along[..., None] * direction_a[..., None, :]
    relative = point - start_b[..., None, :]
    projection = np.einsum("...k,...k->...", relative, direction_b[..., None, :])
    square = np.maximum(np.einsum("...k,...k->...", relative, relative) - projection ** 2, 1e-30)
    distance = np.sqrt(square)
    inner = (np.arcsinh((length_b[..., None] - projection) / distance)
             + np.arcsinh(projection / distance))
    return length_a * (inner * weights).sum(-1)


def inductance_matrix(filaments, points=GAUSS_POINTS):
    """Partial inductance matrix in henry, filament by filament."""
    start, length, direction = filaments.start, filaments.length, filaments.direction
    gmd = RECTANGLE_GMD * (filaments.width + filaments.height)
    count = len(length)
    matrix = np.zeros((count, count))
    pieces = np.unique(filaments.piece)
    members = {piece: np.flatnonzero(filaments.piece == piece) for piece in pieces}
    for position, first in enumerate(pieces):
        rows = members[first]
        for second in pieces[position:]:
            columns = members[second]
            cosine = np.dot(direction[rows[0]], direction[columns[0]])
            if abs(cosine) < 1e-12:
                continue
            if abs(cosine) > 1 - 1e-12:
                block = _parallel_block(filaments, rows, columns, gmd, first == second)
            else:
                block = cosine * _skew(start[rows][:, None, :], direction[rows][:, None, :],
                                       length[rows][:, None], start[columns][None, :, :],
                                       direction[columns][None, :, :], length[columns][None, :],
                                       points)
            matrix[np.ix_(rows, columns)] = block
            matrix[np.ix_(columns, rows)] = block.T
    return MU0 / (4 * math.pi) * matrix


def _parallel_block(filaments, rows, columns, gmd, same_piece):
    start, end = filaments.start, filaments.end
    axis = filaments.direction[rows][:, None, :]
    sign = np.sign(np.einsum("ik,jk->ij", filaments.direction[rows], filaments.direction[columns]))
    # the second filament taken in the first one's direction
    near = np.where((sign > 0)[..., None], start[columns][None], end[columns][None])
    relative = near - start[rows][:, None, :]
    offset = np.einsum("ijk,ijk->ij", relative, axis)
    across = relative - offset[..., None] * axis
    distance = np.linalg.norm(across, axis=-1)
    if same_piece:
        distance[np.arange(len(rows)), np.arange(len(rows))] = gmd[rows]
    # collinear filaments of two pieces (the east side on both sides of the band) meet
    # no singularity, since they do not overlap; a tiny distance keeps the formula finite
    distance = np.maximum(distance, 1e-15)
    return sign * _parallel(offset, filaments.length[rows][:, None],
                            filaments.length[columns][None, :], distance)


@dataclass(frozen=True)
class Result:
    frequency: np.ndarray    # Hz, 0 for DC
    resistance: np.ndarray   # ohm
    inductance: np.ndarray   # H

    def quality(self):
        omega = 2 * np.pi * self.frequency
        return omega * self.inductance / self.resistance


class Network:
    """The filaments of pieces in series, assembled once and solved at any frequency."""

    def __init__(self, pieces, series_resistance=0.0, across=ACROSS, through=THROUGH,
                 points=GAUSS_POINTS):
        self.filaments = split(pieces, across, through)
        self.inductance = inductance_matrix(self.filaments, points)
        self.series_resistance = series_resistance
        self.incidence = np.zeros((len(pieces), len(self.filaments.resistance)))
        self.incidence[self.filaments.piece, np.arange(len(self.filaments.piece))] = 1

    def dc(self):
        """R_dc and L at DC: each piece's filaments share its current by conductance, and
        L is the energy of that distribution at 1 A."""
        conductance = 1 / self.filaments.resistance
        piece_conductance = self.incidence @ conductance
        share = conductance / piece_conductance[self.filaments.piece]
        return (float(np.sum(1 / piece_conductance)) + self.series_resistance,
                float(share @ self.inductance @ share))

    def at(self, frequency):
        """Series (R, L) between the ends at a frequency in hertz, 0 for DC."""
        if not (np.isfinite(frequency) and frequency >= 0):
            raise SolveError(f"filament solve: frequency {frequency} is not 0 Hz or more")
        if frequency == 0:
            return self.dc()
        omega = 2 * math.pi * frequency
        impedance = np.diag(self.filaments.resistance) + 1j * omega * self.inductance
        currents = scipy.linalg.solve(impedance, self.incidence.T, assume_a="sym")
        # every piece carries 1 A; the drops of the pieces add up
        drops = np.linalg.solve(self.incidence @ currents, np.ones(len(self.incidence)))
        total = drops.sum() + self.series_resistance
        return float(total.real), float(total.imag / omega)


def solve(pieces, frequencies, series_resistance=0.0, across=ACROSS, through=THROUGH,
          points=GAUSS_POINTS):
    """Series R and L between the ends of the pieces in series, at each frequency (0 for DC)."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not len(frequencies):
        raise SolveError("filament solve: need a list of frequencies")
    network = Network(pieces, series_resistance, across, through, points)
    values = np.array([network.at(frequency) for frequency in frequencies])
    return Result(frequencies, values[:, 0], values[:, 1])


def winding_pieces(kit, geometry, style):
    """The spiral's conductor pieces in series from LA to LB; the TopVia2 cuts are not among them.

    The TopMetal2 polygons are chained by their shared end edges from the one that
    starts free (the outer turn above the band). The lead runs from the cell edge to the
    outer turn's centre line and the underpass from the via's centre to the cell edge,
    as the model's DC count takes them.
    """
    for table in (kit.SHEET_RESISTANCE["TopMetal2"], kit.SHEET_RESISTANCE["TopMetal1"]):
        if style not in table:
            raise SolveError(f"filament solve: unknown extraction style '{style}'")
    metre = 1e-9
    top1 = kit.THICKNESS["TopMetal1"] * 1e-6
    top2 = kit.THICKNESS["TopMetal2"] * 1e-6
    bottom2 = top1 + kit.THICKNESS["ILD_TM1_TM2"] * 1e-6
    sheet2 = kit.SHEET_RESISTANCE["TopMetal2"][style]
    sheet1 = kit.SHEET_RESISTANCE["TopMetal1"][style]

    def piece(points, bottom, thickness, sheet):
        return Piece(*(tuple(coordinate * metre for coordinate in point) for point in points),
                     bottom, thickness, sheet)

    polygons = [tuple(polygon) for polygon in geometry.winding]
    if any(len(polygon) != 4 for polygon in polygons):
        raise SolveError("filament solve: every winding polygon must be a quadrilateral")
    following = {(polygon[0], polygon[3]): polygon for polygon in polygons}
    ends = {(polygon[1], polygon[2]) for polygon in polygons}
    first = [polygon for polygon in polygons if (polygon[0], polygon[3]) not in ends]
    if len(first) != 1:
        raise SolveError(f"filament solve: the winding has {len(first)} free starts, not one")
    chain = [first[0]]
    while (chain[-1][1], chain[-1][2]) in following:
        chain.append(following[(chain[-1][1], chain[-1][2])])
        if len(chain) > len(polygons):
            raise SolveError("filament solve: the winding closes on itself")
    if len(chain) != len(polygons):
        raise SolveError(f"filament solve: {len(polygons) - len(chain)} winding polygons are "
                         f"not on the path from LA")

    lead = geometry.lead_a
    centre = chain[0][0][0] - geometry.width / 2
    lead_piece = piece([(lead.x2, lead.y1), (centre, lead.y1), (centre, lead.y2), (lead.x2, lead.y2)],
                       bottom2, top2, sheet2)
    under = geometry.underpass
    via_x = geometry.via.cx
    underpass_piece = piece([(via_x, under.y1), (under.x2, under.y1), (under.x2, under.y2),
                             (via_x, under.y2)], 0.0, top1, sheet1)
    turns = [piece(polygon, bottom2, top2, sheet2) for polygon in chain]
    return [lead_piece] + turns + [underpass_piece]


def main(argv=None):
    from ..design import DesignError, load_design
    from ..kits import KitError
    from ..layout.cell import SizeError
    from ..layout.spiral import spiral_geometry
    from . import spiral as model

    parser = argparse.ArgumentParser(
        prog="ormer_bridge.models.filament",
        description="filament solve of a spiral cell's winding beside the inductor2 model")
    parser.add_argument("design")
    parser.add_argument("cell")
    parser.add_argument("--style", default="typical")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        kit = design["kit_module"]
        spec = design["cells"].get(args.cell)
        if spec is None or spec.get("generator") != "spiral":
            raise DesignError(f"{args.design} has no spiral cell '{args.cell}'")
        sizes = {key: value for key, value in spec.items() if key != "generator"}
        geometry = spiral_geometry(kit, **sizes)
        frequencies = (0.0,) + REPORT_FREQUENCIES
        result = model.filament_solve(kit, geometry, args.style, frequencies)
        branch = model.series_impedance(kit, geometry, args.style, np.array(frequencies))
    except (DesignError, KitError, SizeError, SolveError, model.ModelError, KeyError,
            TypeError) as error:
        print(f"ormer_bridge.models.filament: {error}", file=sys.stderr)
        return 2

    print(f"filament solve of {args.cell} ({args.style}, {ACROSS} x {THROUGH} filaments a piece) "
          f"and the inductor2 series branch")
    print(f"{'f GHz':>6} {'R solve':>8} {'L solve':>8} {'Q solve':>8} {'R model':>8} "
          f"{'L model':>8} {'Q model':>8} {'R ratio':>8} {'L ratio':>8} {'Q ratio':>8}")
    solve_q = result.quality()
    model_l = model.branch_inductance(kit, geometry, args.style, np.array(frequencies))
    model_q = 2 * np.pi * np.array(frequencies) * model_l / branch.real
    for index, frequency in enumerate(frequencies):
        quality = [solve_q[index], model_q[index], model_q[index] / solve_q[index]] if frequency else None
        cells = [f"{frequency / 1e9:6.2f}", f"{result.resistance[index]:8.4f}",
                 f"{result.inductance[index] * 1e9:8.4f}",
                 f"{quality[0]:8.2f}" if quality else f"{'-':>8}",
                 f"{branch[index].real:8.4f}", f"{model_l[index] * 1e9:8.4f}",
                 f"{quality[1]:8.2f}" if quality else f"{'-':>8}",
                 f"{branch[index].real / result.resistance[index]:8.4f}",
                 f"{model_l[index] / result.inductance[index]:8.4f}",
                 f"{quality[2]:8.4f}" if quality else f"{'-':>8}"]
        print(" ".join(cells))
    print("R in ohm, L in nH; each Q is 2 pi f L / R with its own L (the model's L is the "
          "current-sheet L at 2 GHz)")
    low, high = model.inductance_spread(kit, geometry, args.style)
    print(f"model L from DC to {model.FLAT_LIMIT / 1e9:g} GHz: {low * 100:+.2f} % to "
          f"{high * 100:+.2f} % of its value at {model.MATCH_FREQUENCY / 1e9:g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
