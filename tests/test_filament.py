import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from ormer_bridge.kits import load_kit
from ormer_bridge.layout.spiral import spiral_geometry
from ormer_bridge.models import filament
from ormer_bridge.models import spiral as model

KIT = load_kit("sg13g2")
MU0_4PI = 1e-7
SIGNOFF_SIZES = dict(turns=4, width=10.0, space=3.0, d_out=336.0, underpass_width=10.0,
                     keepout=15.0, ring_width=2.0)


def bar(length, width, thickness, sheet=0.011):
    return filament.Piece((0.0, 0.0), (length, 0.0), (length, width), (0.0, width), 0.0,
                          thickness, sheet)


def square(side, width, thickness, sheet=0.011):
    """A closed square frame with mitred corners, side measured on the centre line."""
    outer, inner = side / 2 + width / 2, side / 2 - width / 2
    corners = [(1, -1), (1, 1), (-1, 1), (-1, -1)]
    pieces = []
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        pieces.append(filament.Piece((outer * x1, outer * y1), (outer * x2, outer * y2),
                                     (inner * x2, inner * y2), (inner * x1, inner * y1),
                                     0.0, thickness, sheet))
    return pieces


def single(points, widths=1e-6):
    """Filaments from (start, end) pairs in metre, each its own piece."""
    start = np.array([pair[0] for pair in points], dtype=float)
    end = np.array([pair[1] for pair in points], dtype=float)
    count = len(points)
    return filament.Filaments(start, end, np.full(count, widths), np.full(count, widths),
                              np.ones(count), np.arange(count))


def test_straight_bar_matches_rosa_and_its_dc_resistance():
    # 1 mm of 10 x 3 um at 11 mohm/sq: R_dc = 0.011 * 1000 / 10 = 1.1 ohm. Rosa's bar:
    # L = 2e-7 l (ln(2l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
    #   = 2e-10 (ln(2000 / 13) + 0.5 + 0.0029055) = 2e-10 * 5.53886 = 1.10777 nH
    result = filament.solve([bar(1e-3, 10e-6, 3e-6)], [0.0, 2e9])
    assert result.resistance[0] == pytest.approx(1.1, rel=1e-9)
    assert result.inductance[0] == pytest.approx(1.10777e-9, rel=0.01)
    # skin effect: more R and less L at 2 GHz
    assert result.resistance[1] > 1.05 * result.resistance[0]
    assert result.inductance[1] < result.inductance[0]


def test_square_loop_matches_grover():
    # Square of rectangular wire, side a = 500 um on the centre line, 10 x 3 um:
    # L = 8e-7 a (ln(a / (B + C)) + 0.2235 (B + C) / a + 0.726)
    #   = 4e-10 (ln(500 / 13) + 0.005811 + 0.726) = 4e-10 * 4.38147 = 1.75259 nH
    result = filament.solve(square(500e-6, 10e-6, 3e-6), [0.0])
    assert result.inductance[0] == pytest.approx(1.75259e-9, rel=0.02)
    # 4 * 500 / 10 squares on the centre line; the trapezoids' filaments run from 490 to
    # 510 um, which makes it 500 / (20 / ln(510 / 490)) - 1 = -0.013 % less
    assert result.resistance[0] == pytest.approx(0.011 * 200 * 0.99987, rel=1e-4)


def test_parallel_filaments_match_grover():
    # equal parallel filaments, l = 100 um at d = 5 um:
    # M = 2e-7 l (asinh(l/d) - sqrt(1 + (d/l)^2) + d/l)
    length, distance = 100e-6, 5e-6
    hand = 2e-7 * length * (math.asinh(20) - math.sqrt(1 + 0.05 ** 2) + 0.05)
    pair = single([((0, 0, 0), (length, 0, 0)), ((0, distance, 0), (length, distance, 0))])
    matrix = filament.inductance_matrix(pair)
    assert matrix[0, 1] == pytest.approx(hand, rel=1e-9)
    assert matrix[1, 0] == matrix[0, 1]
    # reversed current: the same value with the opposite sign
    pair = single([((0, 0, 0), (length, 0, 0)), ((length, distance, 0), (0, distance, 0))])
    assert filament.inductance_matrix(pair)[0, 1] == pytest.approx(-hand, rel=1e-9)


@pytest.mark.parametrize("first, second", [(80e-6, 50e-6), (50e-6, 80e-6)])
def test_filaments_meeting_at_a_corner_match_grover(first, second):
    # Current runs along the first filament into the corner and out along the second,
    # which turns by 45 degrees: M = 2e-7 cos(45) (l atanh(m / (l + R)) + m atanh(l / (m + R)))
    # with R the distance between the far ends, across the 135 degree corner.
    turn = math.radians(45)
    far = math.sqrt(first ** 2 + second ** 2 + 2 * first * second * math.cos(turn))
    hand = 2e-7 * math.cos(turn) * (first * math.atanh(second / (first + far))
                                    + second * math.atanh(first / (second + far)))
    pair = single([((-first, 0, 0), (0, 0, 0)),
                   ((0, 0, 0), (second * math.cos(turn), second * math.sin(turn), 0))])
    matrix = filament.inductance_matrix(pair)
    assert matrix[0, 1] == pytest.approx(hand, rel=1e-3)
    assert matrix[1, 0] == matrix[0, 1]


def test_skew_filaments_on_two_levels_match_a_double_integral():
    start_a, end_a = np.array([0, 0, 0.0]), np.array([60e-6, 0, 0])
    start_b, end_b = np.array([10e-6, 5e-6, 4e-6]), np.array([40e-6, 35e-6, 4e-6])
    unit_a = (end_a - start_a) / np.linalg.norm(end_a - start_a)
    unit_b = (end_b - start_b) / np.linalg.norm(end_b - start_b)
    length_a, length_b = np.linalg.norm(end_a - start_a), np.linalg.norm(end_b - start_b)
    value, _ = integrate.dblquad(
        lambda t, s: 1 / np.linalg.norm(start_a + s * unit_a - start_b - t * unit_b),
        0, length_a, 0, length_b, epsabs=1e-18, epsrel=1e-10)
    hand = MU0_4PI * np.dot(unit_a, unit_b) * value
    matrix = filament.inductance_matrix(single([(start_a, end_a), (start_b, end_b)]))
    assert matrix[0, 1] == pytest.approx(hand, rel=1e-4)


def test_perpendicular_filaments_do_not_couple():
    pair = single([((0, 0, 0), (50e-6, 0, 0)), ((60e-6, 0, 0), (60e-6, 50e-6, 0))])
    assert filament.inductance_matrix(pair)[0, 1] == 0


@pytest.mark.parametrize("pieces, message", [
    ([], "no conductor pieces"),
    ([bar(0.0, 10e-6, 3e-6)], "zero-length edge"),
    ([filament.Piece((0, 0), (1e-4, 0), (1e-4, 1e-5), (0, 2e-5), 0.0, 3e-6, 0.011)], "not parallel"),
    ([bar(1e-4, 10e-6, 0.0)], "no width, thickness or sheet"),
    ([bar(1e-4, 10e-6, 3e-6, sheet=0.0)], "no width, thickness or sheet"),
    ([filament.Piece((0, 0), (1e-5, 0), (-1e-5, 1e-5), (2e-5, 1e-5), 0.0, 3e-6, 0.011)], "folds over"),
])
def test_bad_pieces_are_refused(pieces, message):
    with pytest.raises(filament.SolveError, match=message):
        filament.solve(pieces, [0.0])


@pytest.mark.parametrize("frequencies", [[-1.0], [float("nan")], [], [[1e9]]])
def test_bad_frequencies_are_refused(frequencies):
    with pytest.raises(filament.SolveError):
        filament.solve([bar(1e-4, 10e-6, 3e-6)], frequencies)


def test_winding_runs_from_the_lead_through_every_polygon_to_the_underpass():
    spiral = spiral_geometry(KIT, **SIGNOFF_SIZES)
    pieces = filament.winding_pieces(KIT, spiral, "typical")
    # the lead, 9 pieces a turn, 3 jogs and the underpass
    assert len(pieces) == 1 + 4 * 9 + 3 + 1
    for before, after in zip(pieces[1:-2], pieces[2:-1]):
        assert (before.p1, before.p2) == (after.p0, after.p3)
    assert pieces[0].p0[0] == pytest.approx(spiral.lead_a.x2 * 1e-9)
    assert pieces[-1].p1[0] == pytest.approx(spiral.underpass.x2 * 1e-9)
    assert pieces[-1].sheet == KIT.SHEET_RESISTANCE["TopMetal1"]["typical"]
    assert pieces[-1].bottom < pieces[1].bottom


def test_winding_dc_resistance_matches_the_model_count():
    # the lead meets the outer turn on its centre line, as the model counts it
    spiral = spiral_geometry(KIT, **SIGNOFF_SIZES)
    for style in ("typical", "wcs", "bcs"):
        result = model.filament_solve(KIT, spiral, style, [0.0])
        assert result.resistance[0] == pytest.approx(model.dc_resistance(KIT, spiral, style),
                                                     rel=0.002)


def test_winding_with_a_missing_polygon_is_refused():
    spiral = spiral_geometry(KIT, **SIGNOFF_SIZES)
    broken = dataclasses.replace(spiral, winding=spiral.winding[:5] + spiral.winding[6:])
    with pytest.raises(filament.SolveError, match="free starts"):
        filament.winding_pieces(KIT, broken, "typical")


def test_winding_in_an_unknown_style_is_refused():
    with pytest.raises(filament.SolveError, match="unknown extraction style 'slow'"):
        filament.winding_pieces(KIT, spiral_geometry(KIT, **SIGNOFF_SIZES), "slow")


DESIGN = Path(__file__).resolve().parents[1] / "design" / "sg13g2" / "primitives.toml"


def test_command_prints_the_solve_beside_the_model(capsys):
    assert filament.main([str(DESIGN), "spiral"]) == 0
    printed = capsys.readouterr().out
    rows = {float(line.split()[0]): line.split() for line in printed.splitlines()
            if re.match(r"^\s*\d+\.\d\d\s", line)}
    assert sorted(rows) == [0.0, 1.0, 1.5, 2.0, 4.0]
    assert rows[0.0][3] == "-" and rows[2.0][3] != "-"
    assert re.search(r"^model L from DC to 4 GHz: [-+]\d+\.\d\d % to [-+]\d+\.\d\d % of its "
                     r"value at 2 GHz$", printed, re.M)


@pytest.mark.parametrize("arguments", [
    [str(DESIGN), "nocell"],
    [str(DESIGN), "inverter"],
    ["/nonexistent/design.toml", "spiral"],
    [str(DESIGN), "spiral", "--style", "slow"],
])
def test_command_refuses_a_cell_that_is_no_spiral(capsys, arguments):
    assert filament.main(arguments) == 2
    assert "ormer_bridge.models.filament:" in capsys.readouterr().err
