import math
from pathlib import Path

import numpy as np
import pytest

from ormer_bridge.benches import decks, load, runner
from ormer_bridge.design import load_design
from ormer_bridge.studies import crossings
from ormer_bridge.studies.crossings import Case, CrossingsError, Outcome, Row

from test_bench_figures import steady_run

LIMITS = "signoff/clock_driver.limits.toml"
DRIVER = "design/sg13g2/clock_driver.toml"

# the crossings the rule names, as (process, vdd, temp, res, cap)
PROCESS_CASES = {
    "ss_cold": ("ss", 1.08, -40.0, "wcs", "wcs"),
    "ff_hot_low": ("ff", 1.08, 125.0, "bcs", "bcs"),
    "sf_low_cold": ("sf", 1.08, -40.0, "typ", "typ"),
    "sf_low_hot": ("sf", 1.08, 125.0, "typ", "typ"),
    "sf_high_cold": ("sf", 1.32, -40.0, "typ", "typ"),
    "sf_high_hot": ("sf", 1.32, 125.0, "typ", "typ"),
    "fs_low_cold": ("fs", 1.08, -40.0, "typ", "typ"),
    "fs_low_hot": ("fs", 1.08, 125.0, "typ", "typ"),
    "fs_high_cold": ("fs", 1.32, -40.0, "typ", "typ"),
    "fs_high_hot": ("fs", 1.32, 125.0, "typ", "typ"),
    "slow_hot_bcs": ("ss", 1.08, 125.0, "bcs", "bcs"),
    "fast_cold_wcs": ("ff", 1.32, -40.0, "wcs", "wcs"),
    "fast_hot_wcs": ("ff", 1.32, 125.0, "wcs", "wcs"),
    "ss_cold_bcs": ("ss", 1.08, -40.0, "bcs", "bcs"),
    "ff_hot_low_wcs": ("ff", 1.08, 125.0, "wcs", "wcs"),
}
GRID_CORNERS = {"slow_hot": ("ss", 1.08, 125.0, "wcs", "wcs"),
                "fast_cold": ("ff", 1.32, -40.0, "bcs", "bcs"),
                "fast_hot": ("ff", 1.32, 125.0, "bcs", "bcs")}
PASSING = {"rise_ps": 40.0, "fall_ps": 40.0, "duty_pct": 50.0, "header_drop_mv": 20.0,
           "overshoot_frac": 1.0, "edge_errors": 0.0, "load_pf": 2.4}


def values(corner):
    return (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"])


@pytest.fixture(scope="module")
def cases():
    return crossings.crossings(runner.corners(LIMITS))


@pytest.fixture(scope="module")
def design():
    return load_design(DRIVER)


def test_crossings_are_what_the_rule_names(cases):
    process = {case.name: values(case.corner) for case in cases if case.grid is None}
    assert process == PROCESS_CASES
    grid = [case for case in cases if case.grid is not None]
    factors = {(resistance, inductance) for resistance in (0.5, 1.0, 2.0)
               for inductance in (0.5, 1.0, 2.0)}
    for name, corner in GRID_CORNERS.items():
        swept = [case for case in grid if case.name.startswith(name + "_grid_")]
        assert {values(case.corner) for case in swept} == {corner}
        assert sorted(case.grid for case in swept) == sorted(factors)
    assert len(grid) == 3 * 9 and len(cases) == 15 + 27


def test_light_grid_of_the_review_is_a_crossing(cases, design):
    case = next(case for case in cases if case.name == "fast_cold_grid_r0.5_l2")
    assert crossings.grid_values(design, case.grid) == pytest.approx((0.05, 100e-12))


def test_no_crossing_repeats_a_signoff_corner(cases):
    signoff = runner.corners(LIMITS)
    for case in cases:
        if case.grid is None:
            assert values(case.corner) not in {values(corner) for corner in signoff.values()}
        assert case.name not in signoff
    assert len({case.name for case in cases}) == len(cases)


def test_crossings_refuse_a_process_with_two_styles_or_a_missing_grid_corner():
    signoff = runner.corners(LIMITS)
    signoff["slow_cold"] = dict(signoff["slow_hot"], temp=-40.0, res="typ", cap="typ")
    with pytest.raises(CrossingsError, match="process ss 2 R and C styles"):
        crossings.crossings(signoff)
    signoff = runner.corners(LIMITS)
    del signoff["fast_hot"]
    with pytest.raises(CrossingsError, match="fast_hot, which is no sign-off corner"):
        crossings.crossings(signoff)


def test_rows_are_the_driver_rows_held_at_every_corner():
    judged, information = crossings.rows()
    assert [row.name for row in judged] == ["rise", "fall", "duty", "header_drop", "overshoot",
                                            "edge_errors"]
    assert [row.name for row in information] == ["load_cap"]


def test_rows_of_a_garbled_configuration_fail(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "rise"\nfigure = "steady.rise_ps"\nmax = "fifty"\n')
    with pytest.raises(CrossingsError, match="row rise max is not a number"):
        crossings.rows(config)
    config.write_text('[[spec]]\nname = "rise"\nfigure = "steady.rise_ps"\n')
    with pytest.raises(CrossingsError, match="row rise .* has no limit"):
        crossings.rows(config)
    config.write_text("[[spec]\n")
    with pytest.raises(CrossingsError, match="cannot be read"):
        crossings.rows(config)
    with pytest.raises(CrossingsError, match="cannot be read"):
        crossings.rows(tmp_path / "none.toml")


def limit_cases():
    judged, _ = crossings.rows()
    for row in judged:
        for limit, sense in ((row.minimum, -1), (row.maximum, 1)):
            if limit is not None:
                yield pytest.param(row, limit, sense, id=f"{row.name}-{'max' if sense > 0 else 'min'}")


@pytest.mark.parametrize("row, limit, sense", list(limit_cases()))
def test_a_figure_at_its_limit_passes_and_just_past_it_fails(row, limit, sense):
    judged, _ = crossings.rows()
    step = 1.0 if row.figure == "edge_errors" else max(abs(limit), 1.0) * 1e-6
    assert crossings.judge(dict(PASSING, **{row.figure: limit}), judged) == []
    misses = crossings.judge(dict(PASSING, **{row.figure: limit + sense * step}), judged)
    assert [(missed.name, value) for missed, value in misses] == [(row.name, limit + sense * step)]


def test_every_passing_figure_passes_and_each_miss_is_listed():
    judged, _ = crossings.rows()
    assert crossings.judge(PASSING, judged) == []
    misses = crossings.judge(dict(PASSING, rise_ps=64.4, duty_pct=44.6), judged)
    assert [row.name for row, _ in misses] == ["rise", "duty"]


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "50"])
def test_a_figure_that_is_no_finite_number_fails(value):
    judged, _ = crossings.rows()
    with pytest.raises(CrossingsError, match="rise_ps"):
        crossings.judge(dict(PASSING, rise_ps=value), judged)
    figures = dict(PASSING)
    del figures["rise_ps"]
    with pytest.raises(CrossingsError, match="holds no rise_ps"):
        crossings.judge(figures, judged)


def case_outcome():
    case = Case("ss_cold", runner.make_corner("ss", 1.08, -40.0, "wcs", "wcs"), "slow and cold")
    return Outcome(case)


def test_a_known_run_is_judged(tmp_path):
    judged, _ = crossings.rows()
    outcome = crossings.evaluate(case_outcome(), steady_run(tmp_path), judged)
    assert outcome.problem is None and outcome.misses == []
    assert outcome.figures["rise_ps"] == pytest.approx(40, abs=0.01)
    assert crossings.status([outcome]) == 0
    # 0 to 100 % in 64 ps is 51.2 ps from 10 to 90 %
    slow = crossings.evaluate(case_outcome(), steady_run(tmp_path, rise=64e-12), judged)
    assert [row.name for row, _ in slow.misses] == ["rise"]
    assert crossings.status([outcome, slow]) == 1


def test_a_missing_result_file_fails_the_case_and_the_study(tmp_path):
    judged, _ = crossings.rows()
    folder = steady_run(tmp_path)
    (folder / "steady.dat").unlink()
    outcome = crossings.evaluate(case_outcome(), folder, judged)
    assert outcome.figures is None and outcome.failed
    assert outcome.problem.startswith("no result:") and "steady.dat does not exist" in outcome.problem
    assert crossings.status([outcome]) == 2


def test_a_garbled_result_file_fails_the_case_and_the_study(tmp_path):
    judged, _ = crossings.rows()
    folder = steady_run(tmp_path)
    lines = (folder / "steady.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / "steady.dat").write_text("\n".join(lines) + "\n")
    outcome = crossings.evaluate(case_outcome(), folder, judged)
    assert outcome.problem.startswith("no result:") and "no number" in outcome.problem
    (folder / "steady.dat").write_text("")
    outcome = crossings.evaluate(case_outcome(), folder, judged)
    assert outcome.problem.startswith("no result:")
    assert crossings.status([outcome]) == 2


def test_a_failed_load_measurement_fails_the_study():
    outcome = case_outcome()
    outcome.figures = dict(PASSING)
    outcome.load_problems["extracted"] = "netlist build/extracted/sink_load.spice does not exist"
    assert crossings.status([outcome]) == 2


@pytest.mark.parametrize("figure", sorted(crossings.SETTLE))
def test_a_figure_that_drifts_past_its_tolerance_has_not_settled(figure):
    judged, _ = crossings.rows()
    tolerance = crossings.SETTLE[figure]
    step = 1.0 if figure == "edge_errors" else tolerance * 1.001
    crossings.check_settled(dict(PASSING, **{figure: PASSING[figure] + tolerance}), PASSING, judged)
    crossings.check_settled(PASSING, dict(PASSING, **{figure: PASSING[figure] + tolerance}), judged)
    for later, earlier in ((dict(PASSING, **{figure: PASSING[figure] + step}), PASSING),
                           (PASSING, dict(PASSING, **{figure: PASSING[figure] + step}))):
        with pytest.raises(CrossingsError, match=f"not settled \\({figure} "):
            crossings.check_settled(later, earlier, judged)


def test_earlier_window_ends_exactly_where_the_last_begins():
    time = np.linspace(0.0, 10.0, 41)
    data = {"time": time, "v(a)": 2 * time}
    cut = crossings.earlier(data, 3, 0.9)
    assert cut["time"][-1] == pytest.approx(10.0 - 2.7)
    assert cut["v(a)"][-1] == pytest.approx(2 * (10.0 - 2.7))
    assert np.all(np.diff(cut["time"]) > 0)


def test_warmup_covers_the_bench_a_second_window_and_six_ring_times(design):
    # 4 warmup and 4 measured periods of 500 ps, and 2L/R = 1 ns at the design's grid
    assert crossings.warmup_periods(design, None) == 4 + 4 + 12
    assert crossings.warmup_periods(design, (0.05, 100e-12)) == 4 + 4 + 48


def test_document_lists_each_miss_with_its_row_and_figure(design):
    judged, information = crossings.rows()
    miss = case_outcome()
    miss.figures = dict(PASSING, rise_ps=64.43)
    miss.misses = crossings.judge(miss.figures, judged)
    miss.loads = {"schematic": 2.318, "extracted": 2.172}
    grid = Outcome(Case("fast_cold_grid_r0.5_l2", runner.make_corner("ff", 1.32, -40.0, "bcs", "bcs"),
                        "grid model", (0.5, 2.0)), (0.05, 100e-12), problem="no result: ngspice failed")
    text = crossings.document([miss, grid], DRIVER, judged, information)
    assert text.startswith(".. Generated by make crossings")
    assert "* ss_cold: rise is 64.43 ps, the row allows at most 50 ps" in text
    assert "* fast_cold_grid_r0.5_l2: the steady bench gave no result: ngspice failed" in text
    assert "**64.4**" in text and "miss (1)" in text
    assert "\nfast_cold_grid_r0.5_l2  0.05     100     no result" in text
    assert crossings.blob_id(DRIVER) in text
    assert not any(line != line.rstrip() for line in text.splitlines())


def test_a_run_that_fails_or_writes_nothing_gives_no_result(tmp_path, monkeypatch, design):
    out = tmp_path / "build"
    few = [case for case in crossings.crossings(runner.corners(LIMITS))
           if case.name in ("ss_cold", "fast_cold_grid_r0.5_l2")]
    monkeypatch.setattr(crossings, "crossings", lambda signoff: few)

    def run(folder, deck, seconds=None, kit=None):
        if Path(folder).name.endswith("ss_cold"):
            raise runner.BenchError("ngspice failed (exit 1)")

    monkeypatch.setattr(crossings, "run", run)
    monkeypatch.setattr(load, "measure", lambda *arguments: 2.3)
    outcomes = crossings.study(design, out, crossings.CONFIG, LIMITS, jobs=2)
    assert [outcome.problem.split(":")[0] for outcome in outcomes] == ["no result", "no result"]
    assert "ngspice failed" in outcomes[0].problem
    assert "steady.settings does not exist" in outcomes[1].problem
    assert outcomes[0].loads == {"schematic": 2.3, "extracted": 2.3} and outcomes[1].loads == {}
    assert crossings.status(outcomes) == 2
    deck = (out / "benches" / "steady-fast_cold_grid_r0.5_l2.sp").read_text()
    assert "Rgrid src grid 0.05\n" in deck and "Lgrid grid vdd 1e-10\n" in deck
    assert "tran 1e-12 3e-08 0 2e-12" in deck


def test_wrapper_of_a_signoff_corner_is_the_benches_own(tmp_path, design):
    corner = runner.corners(LIMITS)["slow_hot"]
    own = decks.hand_wrapper("steady", "slow_hot", corner, tmp_path / "a")
    wrapper = decks.corner_wrapper(design, "steady", "slow_hot", corner, tmp_path / "b")
    assert (own / "deck.sp").read_text() == (wrapper / "deck.sp").read_text()
    assert not list((tmp_path / "b" / "benches").glob("*.sp"))


def test_grid_and_warmup_overrides_render_a_deck_of_their_own(tmp_path, design):
    corner = runner.make_corner("sf", 1.08, -40.0)
    folder = decks.corner_wrapper(design, "steady", "sf_probe", corner, tmp_path,
                                  (0.2, 25e-12), 10)
    text = (folder / "deck.sp").read_text()
    assert "cornerMOSlv.lib mos_sf" in text and ".temp -40" in text and "res_typ" in text
    assert ".include ../../steady-sf_probe.sp" in text
    deck = (tmp_path / "benches" / "steady-sf_probe.sp").read_text()
    assert "Rgrid src grid 0.2\n" in deck and "Lgrid grid vdd 2.5e-11\n" in deck
    assert "replace the design's 0.1 ohm and 5e-11 H" in deck
    assert "tran 1e-12 7e-09 0 2e-12" in deck
    assert decks.steady_deck(design) == decks.steady_deck(design, grid_values=None,
                                                          warmup_periods=None)


@pytest.mark.parametrize("corner, message", [
    ({"process": "sx", "vdd": 1.08, "temp": 27.0}, "process 'sx'"),
    ({"process": "ss", "vdd": 1.08, "temp": 27.0, "res": "nokit"}, "res style 'nokit'"),
    ({"process": "ss", "vdd": -1.08, "temp": 27.0}, "vdd must be positive"),
    ({"process": "ss", "vdd": 1.08, "temp": math.nan}, "temp must be a finite number"),
])
def test_a_corner_off_the_kit_is_refused(tmp_path, design, corner, message):
    with pytest.raises(runner.BenchError, match=message):
        decks.corner_wrapper(design, "steady", "probe", corner, tmp_path)
    with pytest.raises(load.LoadCapError, match=message):
        load.corner_values(corner)


def test_load_takes_a_corner_by_its_values():
    corner = {"process": "ff", "vdd": 1.08, "temp": 125.0, "res": "bcs", "cap": "bcs"}
    assert load.corner_values(corner) == corner
    assert load.corner_values("typical")["process"] == "tt"
    with pytest.raises(load.LoadCapError, match="not one of"):
        load.corner_values("ss_cold")
