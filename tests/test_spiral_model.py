import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from ormer_bridge.design import load_design
from ormer_bridge.kits import load_kit
from ormer_bridge.layout.cell import Box, Cell
from ormer_bridge.layout.spiral import spiral_geometry
from ormer_bridge.models import spiral as model

KIT = load_kit("sg13g2")
DESIGN = Path(__file__).resolve().parents[1] / "design" / "sg13g2" / "primitives.toml"
STYLES = ["typical", "wcs", "bcs"]
CORNERS = {"typical": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}
CAP_CORNERS = {"typical": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}
CAP_CPARA = {"typical": 1.0, "wcs": 1.1, "bcs": 0.9}
SIGNOFF_SIZES = dict(turns=4, width=10.0, space=3.0, d_out=336.0, underpass_width=10.0,
                     keepout=15.0, ring_width=2.0)
EPSILON_OXIDE = 8.8541878128e-12 * 4.1 * 1e-6        # F/um


def geometry(**changes):
    return spiral_geometry(KIT, **{**SIGNOFF_SIZES, **changes})


def test_inductance_matches_a_hand_calculation():
    # d_out 336 um and d_in 238 um give d_avg = 287 um and rho = 98 / 574 = 0.17073;
    # ln(2.29 / 0.17073) = 2.59622 and 0.19 rho^2 = 0.00554, so
    # L = 4 pi 1e-7 * 16 * 287e-6 * 1.07 / 2 * 2.60176 = 8.0322 nH
    hand = 4 * math.pi * 1e-7 * 16 * 287e-6 * 0.535 * 2.60176
    assert model.inductance(336.0, 238.0, 4) == pytest.approx(hand, rel=0.01)
    assert hand == pytest.approx(8.032e-9, rel=1e-3)


def test_hand_calculation_geometry_is_the_signoff_cell():
    spiral = geometry()
    assert (spiral.d_out, spiral.d_in) == (336000, 238000)


@pytest.mark.parametrize("d_out, d_in, turns", [(336.0, 336.0, 4), (238.0, 336.0, 4),
                                                (336.0, 0.0, 4), (336.0, 238.0, 0)])
def test_impossible_inductance_arguments_are_refused(d_out, d_in, turns):
    with pytest.raises(model.ModelError):
        model.inductance(d_out, d_in, turns)


def test_dc_resistance_of_one_turn_matches_a_hand_count():
    # One turn of 10 um, 120 um outside: the centre-line octagon is 110 um across, with
    # 8 * 110 * tan(22.5 deg) = 364.508 um of sides, less the 13 um band, plus 22 um of
    # lead from the centre line to the ring's outer edge at 77 um: 37.3508 squares.
    # The underpass runs 22 um from the via's centre at 55 um to 77 um: 2.2 squares.
    # The 10 um via region holds 5 x 5 cuts, 0.5 um inside its edges.
    spiral = geometry(turns=1, d_out=120.0)
    typical = 37.3508 * 0.011 + 2.2 * 0.018 + 1.1 / 25
    worst = 37.3508 * 0.015 + 2.2 * 0.021 + 2.2 / 25
    assert model.dc_resistance(KIT, spiral, "typical") == pytest.approx(typical, rel=1e-4)
    assert model.dc_resistance(KIT, spiral, "wcs") == pytest.approx(worst, rel=1e-4)


def test_dc_resistance_counts_the_jogs_of_a_four_turn_spiral():
    spiral = geometry()
    parts = model.resistance_parts(KIT, spiral, "typical")
    squares = parts["TopMetal2"] / 0.011
    assert squares == pytest.approx(spiral.centre_length / 10000 + spiral.jog_squares)
    assert spiral.jog_squares > 0
    assert parts["TopMetal1"] == pytest.approx((185 - 124) / 10 * 0.018)


@pytest.mark.parametrize("call", [
    lambda spiral, style: model.dc_resistance(KIT, spiral, style),
    lambda spiral, style: model.ladder(KIT, spiral, style),
    lambda spiral, style: model.thickness_ratio(KIT, style, 2e9),
    lambda spiral, style: model.filament_solve(KIT, spiral, style, [2e9]),
    lambda spiral, style: model.ladder_resistance(KIT, spiral, style, 2e9),
])
def test_unknown_style_is_refused(call):
    with pytest.raises(model.ModelError, match="unknown extraction style 'slow'"):
        call(geometry(), "slow")


def test_style_missing_from_one_kit_table_is_refused():
    class Partial:
        SHEET_RESISTANCE = KIT.SHEET_RESISTANCE
        VIA_RESISTANCE = {"TopVia2": {"typical": 1.1, "wcs": 2.2}}

    with pytest.raises(model.ModelError, match="unknown extraction style 'bcs'"):
        model.check_style(Partial, "bcs")


@pytest.mark.parametrize("width, height, cuts", [
    (9000, 9000, 16), (9740, 9000, 20), (9000, 9740, 20), (9735, 9000, 16),
    (9740, 9740, 25), (2940, 2940, 1), (1900, 1900, 1)])
def test_via_cut_count(width, height, cuts):
    assert model.via_cuts(KIT, Box(0, 0, width, height)) == cuts


@pytest.mark.parametrize("width, height", [(1895, 9000), (9000, 1895)])
def test_via_region_without_a_cut_is_refused(width, height):
    with pytest.raises(model.ModelError, match="holds no cut"):
        model.via_cuts(KIT, Box(0, 0, width, height))


def test_via_cut_count_matches_magic(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    sizes = [(9000, 9000), (9740, 9000), (9735, 9000), (9740, 9740), (2940, 2940), (1900, 1900)]
    cell = Cell("vias", KIT)
    regions = [Box(index * 20000, 0, index * 20000 + width, height)
               for index, (width, height) in enumerate(sizes)]
    for region in regions:
        cell.paint(KIT.TOP_VIA2, region)
    (tmp_path / "mag").mkdir()
    (tmp_path / "gds").mkdir()
    (tmp_path / "vias.tcl").write_text(cell.tcl())
    rcfile = os.path.join(os.environ["PDK_ROOT"], KIT.MAGICRC)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "../vias.tcl"],
                   cwd=tmp_path / "mag", stdin=subprocess.DEVNULL, capture_output=True,
                   check=True, timeout=120)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "vias.gds"))
    cuts = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*KIT.GDS["TopVia2"])))
    for region in regions:
        window = db.Region(db.Box(region.x1, region.y1, region.x2, region.y2))
        assert cuts.inside(window).count() == model.via_cuts(KIT, region), region


def test_thickness_ratio_matches_a_hand_calculation():
    # typical TopMetal2: rho = 0.011 * 3e-6 = 3.3e-8 ohm m; at 2 GHz
    # delta = sqrt(3.3e-8 / (pi * 2e9 * 4 pi 1e-7)) = 2.0444 um, and t/delta = 1.4674
    assert model.thickness_ratio(KIT, "typical", 2e9) == pytest.approx(1.4674, rel=1e-4)


@pytest.mark.parametrize("style", STYLES)
def test_ladder_reduces_to_dc_resistance(style):
    spiral = geometry()
    at_dc = model.ladder_resistance(KIT, spiral, style, 0.0)
    assert at_dc == pytest.approx(model.dc_resistance(KIT, spiral, style), rel=1e-9)


# Filament solve and model of the sign-off spiral, typical, at TNOM, as doc/spiral.rst
# gives them (python -m ormer_bridge.models.filament design/sg13g2/primitives.toml spiral):
# frequency, R solve, L solve in nH, R model, L model in nH
RECORDED = [
    (0.0, 4.3890, 7.7021, 4.3912, 8.1398),
    (1e9, 4.9630, 7.6560, 4.9652, 8.0938),
    (1.5e9, 5.4198, 7.6225, 5.4221, 8.0602),
    (2e9, 5.8492, 7.5944, 5.8512, 8.0321),
    (4e9, 7.2248, 7.5299, 7.2269, 7.9676),
]
COMPARED = [1e9, 1.5e9, 2e9, 4e9]


def signoff_spiral():
    name, spiral = model.spiral_of(load_design(DESIGN))
    assert name == "spiral"
    return spiral


def test_recorded_figures_are_those_of_the_solve_and_the_model():
    spiral = signoff_spiral()
    frequency = [row[0] for row in RECORDED]
    solve = model.filament_solve(KIT, spiral, "typical", frequency)
    branch = model.series_impedance(KIT, spiral, "typical", frequency)
    inductance = model.branch_inductance(KIT, spiral, "typical", frequency)
    for index, (_, r_solve, l_solve, r_model, l_model) in enumerate(RECORDED):
        assert solve.resistance[index] == pytest.approx(r_solve, abs=1e-4)
        assert solve.inductance[index] * 1e9 == pytest.approx(l_solve, abs=1e-4)
        assert branch[index].real == pytest.approx(r_model, abs=1e-4)
        assert inductance[index] * 1e9 == pytest.approx(l_model, abs=1e-4)


@pytest.mark.parametrize("frequency", COMPARED)
def test_model_resistance_follows_the_filament_solve(frequency):
    spiral = signoff_spiral()
    solve = model.filament_solve(KIT, spiral, "typical", [frequency])
    branch = model.series_impedance(KIT, spiral, "typical", frequency)
    assert branch.real == pytest.approx(solve.resistance[0], rel=0.02)


@pytest.mark.parametrize("frequency", [0.0] + COMPARED)
def test_model_inductance_follows_the_shape_of_the_solve(frequency):
    # the model's L is the current-sheet L at 2 GHz; its change from there is the solve's
    spiral = signoff_spiral()
    solve = model.filament_solve(KIT, spiral, "typical", [frequency, 2e9])
    branch = model.branch_inductance(KIT, spiral, "typical", np.array([frequency, 2e9]))
    assert branch[0] - branch[1] == pytest.approx(solve.inductance[0] - solve.inductance[1],
                                                  abs=0.002 * branch[1])


def test_model_inductance_at_2ghz_is_the_current_sheet_value():
    spiral = signoff_spiral()
    sheet = model.inductance(spiral.d_out / 1000, spiral.d_in / 1000, spiral.turns)
    assert model.branch_inductance(KIT, spiral, "typical", 2e9) == pytest.approx(sheet, rel=1e-9)


def test_model_resistance_and_quality_at_2ghz_are_those_of_the_solve():
    # each Q with its own L: the model's is the current-sheet L, the solve's its own
    spiral = signoff_spiral()
    omega = 2 * math.pi * 2e9
    solve = model.filament_solve(KIT, spiral, "typical", [2e9])
    r_model = model.series_impedance(KIT, spiral, "typical", 2e9).real
    q_model = omega * model.branch_inductance(KIT, spiral, "typical", 2e9) / r_model
    q_solve = omega * solve.inductance[0] / solve.resistance[0]
    assert r_model == pytest.approx(solve.resistance[0], rel=0.10)
    assert q_model == pytest.approx(q_solve, rel=0.10)


@pytest.mark.parametrize("style", STYLES)
def test_branch_inductance_is_flat_from_dc_to_4ghz(style):
    spiral = signoff_spiral()
    low, high = model.inductance_spread(KIT, spiral, style)
    assert -0.03 <= low <= high <= 0.03
    frequency = np.linspace(0, 4e9, 81)
    ratio = model.branch_inductance(KIT, spiral, style, frequency) / model.branch_inductance(
        KIT, spiral, style, 2e9)
    assert low <= ratio.min() - 1 + 1e-12 and ratio.max() - 1 <= high + 1e-12


def test_a_ladder_that_adds_inductance_at_dc_fails_the_flatness(monkeypatch):
    # a section with its corner at 0.3 GHz in the typical sheet, as the ladder fitted to
    # the one-sided skin factor had, adds over 1 nH below its corner
    spiral = signoff_spiral()
    corner = math.pi * 0.3e9 * model.MU0 * 3e-6 / 0.011
    monkeypatch.setattr(model, "ladder_fit", lambda kit, geometry: ((0.5,), (corner,)))
    low, high = model.inductance_spread(KIT, spiral, "typical")
    assert high > 0.03


def test_inductance_spread_picks_the_least_and_the_greatest(monkeypatch):
    spiral = signoff_spiral()
    for values in ([1.0, 0.98, 1.04], [1.04, 0.98, 1.0]):
        table = dict(zip([0.0, 2e9, 4e9], values))
        monkeypatch.setattr(model, "FLAT_POINTS", 3)
        monkeypatch.setattr(model, "branch_inductance",
                            lambda kit, geometry, style, frequency, table=table:
                            np.vectorize(table.get)(np.asarray(frequency, dtype=float)))
        low, high = model.inductance_spread(KIT, spiral, "typical")
        expected = sorted(value / table[2e9] - 1 for value in values)
        assert (low, high) == pytest.approx((expected[0], expected[-1]))


def test_ladder_sections_add_nothing_at_dc_and_share_inductors():
    spiral = geometry()
    sections = {style: model.ladder(KIT, spiral, style) for style in STYLES}
    assert all(len(values) == 3 for values in sections.values())
    for index in range(3):
        inductors = [sections[style][index][1] for style in STYLES]
        assert inductors == pytest.approx([inductors[0]] * 3, rel=1e-9)


def test_oxide_stacks_match_the_kit_extraction_rules():
    # The kit's Magic extraction rules give TopMetal2 over Metal1 3.716 aF/um^2 and
    # TopMetal2 over TopMetal1 12.965 aF/um^2.
    assert EPSILON_OXIDE / model.shield_height(KIT) == pytest.approx(3.716e-18, rel=1e-3)
    assert EPSILON_OXIDE / KIT.THICKNESS["ILD_TM1_TM2"] == pytest.approx(12.965e-18, rel=1e-3)


def test_oxide_capacitance_matches_a_hand_calculation():
    # Plate: regular octagons of 336 and 238 um, 0.828427 D^2 each, 93526.3 - 46925.3 um^2,
    # plus 17 x 10 um of lead outside: 46771.0 um^2 over 9.77 um of oxide.
    # Edges: 3.313709 * (336 + 238) = 1902.07 um of octagon sides, plus the lead's two
    # 17 um sides less its 10 um joint: 1926.07 um, at (0.075 * 49 / 9.77 + 1.40 *
    # (3 / 9.77)^0.222) = 1.45335 permittivities each.
    plate = EPSILON_OXIDE * 46771.0 / 9.77
    edges = EPSILON_OXIDE * 1.45335 * 1926.07
    assert model.oxide_capacitance(KIT, geometry()) == pytest.approx(plate + edges, rel=2e-3)


def test_underpass_capacitance_counts_the_crossed_turns():
    # Three turns cross the 10 um underpass; the fourth is its own via.
    hand = 3 * 10 * 10 * 12.965e-18
    assert model.underpass_capacitance(KIT, geometry()) == pytest.approx(hand, rel=1e-3)
    wide = 3 * 10 * 12 * 12.965e-18
    assert model.underpass_capacitance(KIT, geometry(underpass_width=12.0)) == pytest.approx(wide, rel=1e-3)
    assert model.underpass_capacitance(KIT, geometry(turns=1, d_out=120.0)) == 0


def test_subckt_has_three_pins_its_instance_parameters_and_no_multiplier():
    text = model.subckt_text(KIT, geometry())
    assert re.search(r"^\.subckt inductor2 LA LB SUB w=\S+ s=\S+ d=\S+ nr_r=4 cox=1$", text, re.M)
    assert text.rstrip().endswith(".ends inductor2")
    assert not re.search(r"\bm\s*=", text)
    names = [line.split()[0] for line in text.splitlines()
             if line and line[0] in "RLC" and not line.startswith("*")]
    assert names == ["Lspiral", "Rdc", "Rskin1", "Lskin1", "Rskin2", "Lskin2", "Rskin3",
                     "Lskin3", "Cox_la", "Cox_lb", "Cp"]
    assert text.count("tc1=0.0038") == 4


def write_model(tmp_path, capsys):
    assert model.main([str(DESIGN), str(tmp_path)]) == 0
    return tmp_path / "models" / "inductor2.spice", capsys.readouterr().out


def test_command_writes_the_model_and_prints_its_figures(tmp_path, capsys):
    path, printed = write_model(tmp_path, capsys)
    first = path.read_text().splitlines()[0]
    assert first.startswith("* Generated by ormer_bridge.models.spiral from ")
    assert str(DESIGN) in first
    assert re.search(r"^L\s+8\.03\d* nH$", printed, re.M)
    for style in STYLES:
        assert re.search(rf"^R_dc\s+[\d.]+ ohm \({style}\)$", printed, re.M)
    assert re.search(r"^C_ox\s+[\d.]+ fF$", printed, re.M)
    assert re.search(r"^C_p\s+[\d.]+ fF$", printed, re.M)


@pytest.mark.parametrize("body, reason", [
    ("", "no spiral"),
    ('[cells.a]\ngenerator = "spiral"\n[cells.b]\ngenerator = "spiral"\n', "two spirals"),
    ('[cells.a]\ngenerator = "spiral"\nturns = 4\n', "sizes missing"),
    ('[cells.a]\ngenerator = "spiral"\nturns = 4\nwidth = 10.0\nspace = 3.0\nd_out = 336.0\n'
     'underpass_width = 10.0\nkeepout = 15.0\nring_width = "wide"\n', "garbled size"),
])
def test_command_refuses_a_design_without_one_good_spiral(tmp_path, capsys, body, reason):
    path = tmp_path / "design.toml"
    path.write_text('kit = "sg13g2"\n[cells]\n' + body)
    assert model.main([str(path), str(tmp_path)]) == 2, reason
    assert "ormer_bridge.models.spiral:" in capsys.readouterr().err
    assert not (tmp_path / "models").exists()


def test_command_refuses_a_missing_design(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.toml"), str(tmp_path)]) == 2


def run_ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit_ngspice = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    shutil.copy(kit_ngspice / ".spiceinit", folder / ".spiceinit")
    (folder / "bench.cir").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, values


INSTANCE = "inductor2 w=10u s=3u d=336u nr_r=4"
BENCH = f"""* inductor2 model against its own figures
{{corner}}
.include {{model}}
I1 0 a dc 1
X1 a 0 0 {INSTANCE}
V3 s3 0 dc 0 ac 1
X3 0 0 s3 {INSTANCE}
I2 0 b dc 0 ac 1
X2 b 0 0 {INSTANCE}
.control
set num_threads=1
op
let r_cold = v(a)
print r_cold
ac lin 1 1meg 1meg
let c_sub = -imag(i(v3)) / (2 * pi * 1e6)
print c_sub
ac lin 1 2g 2g
let z_real = real(v(b))
print z_real
let z_imag = imag(v(b))
print z_imag
set temp=125
op
let r_hot = v(a)
print r_hot
.endc
.end
"""


@pytest.mark.parametrize("style", STYLES)
def test_ngspice_reads_the_model_at_each_corner(tmp_path, capsys, style):
    path, _ = write_model(tmp_path, capsys)
    library = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib")
    capacitors = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib")
    corner = f".lib {library} {CORNERS[style]}\n.lib {capacitors} {CAP_CORNERS[style]}"
    deck = BENCH.format(corner=corner, model=path)
    result, values = run_ngspice(tmp_path, deck)
    assert result.returncode == 0, result.stdout + result.stderr

    spiral = geometry()
    r_dc = model.dc_resistance(KIT, spiral, style)
    assert values["r_cold"] == pytest.approx(r_dc, rel=0.005)
    assert values["r_hot"] == pytest.approx(r_dc * (1 + KIT.TC1["TopMetal2"] * 98), rel=0.005)
    c_ox = model.oxide_capacitance(KIT, spiral) * CAP_CPARA[style]
    assert values["c_sub"] == pytest.approx(c_ox, rel=0.005)

    # LA driven, LB and SUB grounded: the series branch beside C_ox/2 and C_p
    omega = 2 * math.pi * 2e9
    shunt = 1j * omega * (c_ox / 2 + model.underpass_capacitance(KIT, spiral))
    expected = 1 / (1 / model.series_impedance(KIT, spiral, style, 2e9) + shunt)
    assert values["z_real"] == pytest.approx(expected.real, rel=0.01)
    assert values["z_imag"] == pytest.approx(expected.imag, rel=0.01)


@pytest.mark.parametrize("rsil, style", [(6.49, "bcs"), (6.51, "typical"), (7.49, "typical"),
                                         (7.51, "wcs")])
def test_corner_thresholds_on_rsh_rsil(tmp_path, capsys, rsil, style):
    path, _ = write_model(tmp_path, capsys)
    corner = f".param rsh_rsil = {rsil}\n.param cap_cpara = 1"
    result, values = run_ngspice(tmp_path, BENCH.format(corner=corner, model=path))
    assert result.returncode == 0, result.stdout + result.stderr
    r_dc = model.dc_resistance(KIT, geometry(), style)
    assert values["r_cold"] == pytest.approx(r_dc, rel=0.005)


def test_model_without_a_corner_library_does_not_simulate(tmp_path, capsys):
    path, _ = write_model(tmp_path, capsys)
    result, values = run_ngspice(tmp_path, BENCH.format(corner="", model=path))
    assert result.returncode != 0
    assert "Undefined parameter [rsh_rsil]" in result.stdout + result.stderr
    assert "r_cold" not in values
