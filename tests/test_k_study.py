import copy
import math

import numpy as np
import pytest

from ormer_bridge.benches.reader import ReadError
from ormer_bridge.benches.runner import BenchError
from ormer_bridge.blocks import clock_driver
from ormer_bridge.design import DesignError, load_design
from ormer_bridge.layout.spiral import spiral_geometry
from ormer_bridge.studies import k_study, losses, points, ranking, runs, spiral_choice, stop

DESIGN = "design/sg13g2/clock_driver.toml"
L_0 = 8.03e-9


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def base(design):
    fixed = ("turns", "width", "space", "d_out", "underpass_width")
    return {key: value for key, value in design["driver"]["l_f"].items() if key not in fixed}


# Spiral chooser

@pytest.mark.parametrize("k", k_study.K_VALUES)
def test_chosen_spiral_is_drawable_and_within_five_percent(design, base, k):
    choice = spiral_choice.choose(design["kit_module"], k * L_0, base)
    assert abs(choice.inductance / (k * L_0) - 1) <= 0.05
    geometry = spiral_geometry(design["kit_module"], **choice.sizes)
    assert spiral_choice.inductance_of(geometry) == pytest.approx(choice.inductance)
    assert choice.area <= spiral_choice.AREA_MAX


def test_chosen_spiral_has_the_least_cost_of_its_candidates(design, base):
    found = spiral_choice.candidates(design["kit_module"], 0.5 * L_0, base)
    costs = [choice.area * choice.resistance ** 2 for choice in found]
    assert costs == sorted(costs)
    assert len({(choice.sizes["turns"], choice.sizes["width"]) for choice in found}) > 1


@pytest.mark.parametrize("k", [0.005, 20.0])
def test_a_k_no_drawable_spiral_reaches_is_refused(design, base, k):
    with pytest.raises(spiral_choice.ChoiceError, match="no drawable spiral .* within 5% of"):
        spiral_choice.choose(design["kit_module"], k * L_0, base)


@pytest.mark.parametrize("target", [0.0, -1e-9, float("nan"), "8n", True])
def test_a_target_that_is_no_inductance_is_refused(design, base, target):
    with pytest.raises(spiral_choice.ChoiceError, match="positive number"):
        spiral_choice.choose(design["kit_module"], target, base)


@pytest.mark.parametrize("short, accepted", [(0.049, True), (0.051, False)])
def test_tolerance_holds_just_inside_and_refuses_just_outside(design, base, monkeypatch,
                                                               short, accepted):
    # one turn count and width, so the largest drawable diameter sets the largest L
    monkeypatch.setattr(spiral_choice, "TURNS", (2,))
    monkeypatch.setattr(spiral_choice, "WIDTHS", (10.0,))
    monkeypatch.setattr(spiral_choice, "SPACES", (3.0,))
    monkeypatch.setattr(spiral_choice, "AREA_MAX", 10.0)
    sizes = dict(base, turns=2, width=10.0, space=3.0, underpass_width=10.0,
                 d_out=spiral_choice.D_OUT_MAX)
    largest = spiral_choice.inductance_of(spiral_geometry(design["kit_module"], **sizes))
    target = largest / (1 - short)
    if accepted:
        assert spiral_choice.choose(design["kit_module"], target, base).sizes["d_out"] == \
            spiral_choice.D_OUT_MAX
    else:
        with pytest.raises(spiral_choice.ChoiceError):
            spiral_choice.choose(design["kit_module"], target, base)


# Points

def test_point_scales_legs_gate_drivers_and_chain(design):
    start = points.start_of(design)
    point = points.Point("zvs", 0.5, 0.5, 0.5, bypass=0.5, taper=4.0, shorting=500.0, c_g=16)
    spiral = {"turns": 4, "width": 12.0, "space": 3.0, "d_out": 241.61, "underpass_width": 12.0}
    sized = points.point_design(design, start, point, spiral)
    driver = sized["driver"]
    assert driver["leg1"] == [250.0, 575.0]
    assert driver["leg2"] == pytest.approx([62.5, 145.0], abs=0.1)
    assert driver["gate_n"]["helper"] == pytest.approx(60.0, abs=0.1)
    assert driver["gate_n"]["bypass"] == pytest.approx(30.0, abs=0.1)
    load = sum(driver["leg2"]) + sum(driver["gate_n"][key] for key in ("pull_down", "pull_up")) \
        + sum(driver["gate_p"][key] for key in ("pull_up", "pull_down"))
    assert sum(driver["s2"]) == pytest.approx(load / 4, rel=0.02)
    assert sum(driver["s1"]) == pytest.approx(load / 16, rel=0.02)
    assert driver["gating"]["shorting"] == 500.0
    assert driver["c_g"]["columns"] == 8 and driver["c_g"]["rows"] == 2
    assert driver["l_f"]["turns"] == 4 and driver["l_f"]["keepout"] == design["driver"]["l_f"]["keepout"]
    # the design itself is untouched, and every size renders
    assert design["driver"]["leg1"] == [500.0, 1150.0]
    clock_driver.driver_sizes(sized)


def test_simplified_point_loads_node_a_with_leg2_only(design):
    start = points.start_of(design)
    point = points.Point("simplified", 1.0, 1.0, 2.0, taper=3.0)
    sized = points.point_design(design, start, point, {})
    assert sum(sized["driver"]["s2"]) == pytest.approx((250 + 580) / 3, rel=0.02)
    matched = clock_driver.matched_sizes(sized)
    assert matched["gate"]["nmos"]["width"] == 250.0


@pytest.mark.parametrize("change, message", [
    ({"arrangement": "nokit"}, "arrangement"),
    ({"leg1": 0}, "leg1"),
    ({"k": -1.0}, "k must"),
    ({"c_g": 7}, "c_g"),
    ({"bypass": 0.0}, "bypass"),
])
def test_a_point_off_its_ranges_is_refused(change, message):
    values = {"arrangement": "zvs", "k": 1.0, "leg1": 1.0, "leg2": 1.0, "bypass": 1.0}
    with pytest.raises(Exception, match=message):
        points.Point(**{**values, **change})


# Ranking

def figures(**changes):
    values = {"rise_ps": 40.0, "fall_ps": 40.0, "duty_pct": 50.0, "overshoot_frac": 1.0,
              "edge_errors": 0.0, "header_drop_mv": 20.0}
    return {**values, **changes}


def candidate(name, power, changes=None):
    steady = {corner: figures() for corner in points.STUDY_CORNERS}
    for (corner, figure), value in (changes or {}).items():
        steady[corner][figure] = value
    return ranking.Candidate(name, steady, {"power_driver_2g_uw": power})


@pytest.mark.parametrize("corner, figure, value", [
    ("slow_hot", "rise_ps", 47.6), ("fast_cold", "fall_ps", 47.6), ("ss_cold", "rise_ps", 47.6),
    ("ss_cold", "duty_pct", 44.9), ("fast_cold", "duty_pct", 55.1),
    ("fast_cold", "overshoot_frac", 1.101), ("slow_hot", "header_drop_mv", 25.1),
    ("fast_cold", "edge_errors", 1.0), ("ss_cold", "edge_errors", 2.0),
])
def test_a_point_missing_one_row_at_one_corner_is_never_ranked(corner, figure, value):
    good = candidate("good", 20000.0)
    bad = candidate("bad", 10000.0, {(corner, figure): value})
    assert [item.name for item in ranking.rank([bad, good])] == ["good"]
    row = next(row.name for row in ranking.ROWS if row.figure == figure)
    assert [miss[:2] for miss in ranking.failures(bad.steady)] == [(corner, row)]


def test_points_on_the_limits_are_ranked():
    edge = candidate("edge", 1.0, {("slow_hot", "rise_ps"): 47.5, ("ss_cold", "duty_pct"): 45.0,
                                   ("fast_cold", "overshoot_frac"): 1.1,
                                   ("slow_hot", "header_drop_mv"): 25.0})
    assert [item.name for item in ranking.rank([edge])] == ["edge"]


def test_header_drop_binds_only_at_slow_hot():
    other = candidate("other", 1.0, {("fast_cold", "header_drop_mv"): 40.0})
    assert ranking.passes(other.steady)


def test_unequal_powers_pick_the_same_best_in_either_order():
    low, high = candidate("b_low", 9000.0), candidate("a_high", 12000.0)
    assert ranking.best([low, high]).name == "b_low"
    assert ranking.best([high, low]).name == "b_low"
    assert [item.name for item in ranking.rank([high, low])] == ["b_low", "a_high"]


def test_a_point_not_run_at_every_corner_is_not_ranked():
    partial = candidate("partial", 1.0)
    del partial.steady["ss_cold"]
    assert ranking.rank([partial]) == [] and ranking.missing(partial.steady) == ["ss_cold"]


def test_a_passing_point_without_its_power_stops_the_ranking():
    lost = candidate("lost", 1.0)
    lost.saving = None
    with pytest.raises(ranking.RankError, match="lost"):
        ranking.rank([lost])


def test_a_figure_missing_from_a_corner_stops_the_ranking():
    broken = candidate("broken", 1.0)
    del broken.steady["fast_cold"]["duty_pct"]
    with pytest.raises(ranking.RankError, match="duty_pct"):
        ranking.rank([broken])


# Runs and their result files

def test_a_crashed_run_fails_the_study(tmp_path, monkeypatch):
    def crash(folder, deck, seconds=0):
        raise BenchError("ngspice failed on deck.sp (exit 139)")

    monkeypatch.setattr(runs, "run", crash)
    pool = runs.Pool(2, 10)
    with pytest.raises(runs.StudyError, match="exit 139"):
        pool.run([runs.Job(tmp_path, "steady")])


def test_a_run_that_writes_no_waveforms_fails_the_study(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "run", lambda folder, deck, seconds=0: "")
    with pytest.raises(runs.StudyError, match="steady"):
        runs.Job(tmp_path, "steady")()


def manifest(folder, bench="steady"):
    return [{"point": "p", "bench": bench, "corner": "slow_hot", "phase": None, "folder": str(folder)}]


def test_a_missing_result_file_fails_the_study(tmp_path):
    with pytest.raises(k_study.StudyError, match="left no figures.txt"):
        k_study.collect(manifest(tmp_path))


@pytest.mark.parametrize("text", [
    "rise_ps = fast\n",
    "",
    "rise_ps = 40\nrise_ps = 41\n",
    "rise_ps = nan\n",
])
def test_a_garbled_result_file_fails_the_study(tmp_path, text):
    values = {name: 1.0 for name in runs.STEADY_FIGURES if name != "rise_ps"}
    runs.write_result(tmp_path, values)
    path = tmp_path / runs.RESULT
    path.write_text(path.read_text() + text)
    with pytest.raises(k_study.StudyError):
        k_study.collect(manifest(tmp_path))


def test_a_whole_result_file_is_read_back(tmp_path):
    values = {name: float(index) for index, name in enumerate(runs.STEADY_FIGURES)}
    runs.write_result(tmp_path, values)
    found = k_study.collect(manifest(tmp_path))
    assert found["p", "steady", "slow_hot", None] == values


def test_an_incomplete_manifest_entry_fails_the_study():
    with pytest.raises(k_study.StudyError, match="incomplete"):
        k_study.collect([{"point": "p"}])


def test_the_pool_refuses_to_pass_its_run_limit(tmp_path):
    pool = runs.Pool(1, 2)
    with pytest.raises(runs.StudyError, match="limit of 2"):
        pool.run([runs.Job(tmp_path, "steady")] * 3)


# Stop transient figures

def stop_waveforms(bump=0.1, runt=0.0, collapse=True, stay_high=False):
    """clk falls at 1 ns, stop rises at 0.5 ns, vg falls from 2 ns; a runt before the
    collapse and a bump after it, in units of VDD (1 V)."""
    time = np.linspace(0, 6.5e-9, 6501)
    clk = np.where(time < 1e-9, 1.0, 0.0)
    if stay_high:
        clk = np.ones_like(time)
    clk = clk + runt * np.exp(-((time - 1.5e-9) / 0.05e-9) ** 2)
    clk = clk + bump * np.exp(-((time - 3e-9) / 0.1e-9) ** 2)
    vg = np.where(time < 2e-9, 1.0, 0.3) if collapse else np.ones_like(time)
    data = {"time": time, "v(clk)": clk, "v(stop)": np.where(time < 0.5e-9, 0.0, 1.0),
            "v(src)": np.ones_like(time), "v(xdut.vg)": vg, stop.MNS: np.zeros_like(time)}
    return data, {"period": 5e-10, "stop_at": 0.5e-9, "window": 5e-9}


def test_stop_bump_is_taken_after_the_rail_collapses():
    data, settings = stop_waveforms(bump=0.12, runt=0.3)
    found = stop.figures(data, settings)
    assert found["bump_frac"] == pytest.approx(0.12, abs=0.005)
    assert found["settle_ns"] == pytest.approx(1.0, abs=0.05)
    assert found["recrossings"] == 0


def test_stop_bump_above_a_fifth_lengthens_settle():
    data, settings = stop_waveforms(bump=0.25)
    found = stop.figures(data, settings)
    assert found["settle_ns"] > 2.4
    assert found["bump_frac"] == pytest.approx(0.25, abs=0.005)


def test_stop_without_a_collapse_or_a_fall_fails_its_figures():
    data, settings = stop_waveforms(collapse=False)
    assert stop.figures(data, settings)["bump_frac"] == 1.0
    data, settings = stop_waveforms(stay_high=True)
    found = stop.figures(data, settings)
    assert found["settle_ns"] == pytest.approx(6.0, abs=0.01)


def test_stop_recrossings_count_every_crossing_after_settling():
    data, settings = stop_waveforms()
    data["v(clk)"] = data["v(clk)"] + np.where((data["time"] > 4e-9) & (data["time"] < 4.5e-9), 0.9, 0.0)
    assert stop.figures(data, settings)["recrossings"] == 2


def test_stop_run_short_of_its_window_is_refused():
    data, settings = stop_waveforms()
    settings["window"] = 8e-9
    with pytest.raises(ReadError, match="short of"):
        stop.figures(data, settings)


# Loss terms

def test_loss_groups_name_every_device_of_both_arrangements(design):
    for arrangement in points.ARRANGEMENTS:
        variant = copy.deepcopy({key: value for key, value in design.items() if key != "kit_module"})
        variant["kit_module"] = design["kit_module"]
        variant["cells"]["clock_driver"]["arrangement"] = arrangement
        found = losses.devices(clock_driver.schematic(variant, "clock_driver"))
        named = {name for _, names in losses.GROUPS for name in names}
        assert set(found) <= named


def test_pmos_terminal_currents_are_turned_round():
    data = {losses.current_vector("MP2", "sg13_lv_pmos", "ide"): np.array([1.0]),
            losses.current_vector("MN1", "sg13_lv_nmos", "ide"): np.array([1.0])}
    assert losses.into(data, "MP2", "sg13_lv_pmos", "ide")[0] == -1.0
    assert losses.into(data, "MN1", "sg13_lv_nmos", "ide")[0] == 1.0


def test_a_cell_without_transistors_is_refused():
    with pytest.raises(ReadError, match="no transistor"):
        losses.devices(".subckt x a b\nR1 a b 1\n.ends x\n")


# Hand estimate of the small-K direction

def test_direction_estimate_adds_conduction_and_gate_energy(design):
    study = k_study.Study.__new__(k_study.Study)
    study.design = design
    study.start = points.start_of(design)
    study.spirals = {0.25: k_study.Spiral(0.25, {}, 2.0e-9, 1.5, 0.05, r_2g=2.2)}
    # at a fifth of the starting legs R_eq dominates 4 L_F f and the current is no triangle
    assert k_study.direction_estimate(study, 0.25, 0.2) is None
    found = k_study.direction_estimate(study, 0.25, 0.5)
    assert found["total_uw"] == pytest.approx(found["conduction_uw"] + found["gates_uw"])
    current = 1.2 / (4 * 2.0e-9 * 2e9 + 0.58 * found["r_eq"])
    assert found["peak_ma"] == pytest.approx(current * 1e3)
    c_clk = 2.42e-12 + (250 + 575) * design["reference_chain"]["per_um"]["drain_ff"] * 1e-15
    assert found["edge_ps"] == pytest.approx(0.8 * 1.2 * c_clk / current * 1e12)
    assert found["conduction_uw"] == pytest.approx(found["r_eq"] / 3 * current ** 2 * 1e6)


# The design file against the chosen point

def test_differences_name_every_size_the_design_file_does_not_hold(design):
    point = points.Point("simplified", 0.7, 1.0, 2.0, taper=3.0, shorting=700.0, c_g=24)
    spiral = dict(design["driver"]["l_f"])
    sized = points.point_design(design, points.START, point, spiral)
    assert points.differences(sized, point, spiral) == []
    sized["driver"]["leg2"] = [125.0, 290.0]
    sized["driver"]["gating"]["shorting"] = 250.0
    found = points.differences(sized, point, spiral)
    assert [text.split(":")[0] for text in found] == ["leg2", "shorting"]
    zvs = points.Point("zvs", 0.7, 1.0, 1.0, bypass=2.0, taper=3.0, shorting=700.0, c_g=24)
    assert points.differences(sized, zvs, spiral)[0].startswith("arrangement: simplified / zvs")
