import re

import numpy as np
import pytest

from ormer_bridge.benches import contract, gating, restart
from ormer_bridge.benches.reader import read_values

from cases.waveforms import clock, pwl, together
from test_bench_figures import write_table

PERIOD = 500e-12
VDD = 1.2
LATENCY = 200e-12
EDGE = 30e-12


def printed(capsys):
    return read_values(capsys.readouterr().out)


def overwrite(path, vector, value, after=-1.0):
    """Set one vector of a written table to value from the time after on."""
    lines = path.read_text().splitlines()
    column = lines[0].split().index(vector)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > after:
            row[column] = f"{value}"
    path.write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")


def overwrite_with(path, vector, time, values):
    """Set one vector of a written table to a waveform of its own time axis."""
    lines = path.read_text().splitlines()
    column = lines[0].split().index(vector)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{np.interp(float(row[0]), time, values):.9e}"
    path.write_text("\n".join([lines[0], *(" ".join(row) for row in rows)]) + "\n")


def input_clock(periods):
    """clk_in as the decks see it: high at the start, falling a quarter period in."""
    return clock(PERIOD, VDD, periods, rises=[EDGE], falls=[EDGE], start_high=True)


def rising_inputs(periods):
    return [PERIOD * (index + 0.75) for index in range(periods)]


def step(at, high_first=False, end=None):
    """0 to VDD (or VDD to 0) with its middle at at."""
    low, high = (VDD, 0) if high_first else (0, VDD)
    return pwl([(0, low), (at - EDGE / 2, low), (at + EDGE / 2, high), (end, high)])


def driver_clock(until, periods, extra=()):
    """clk answering every falling clk_in edge a latency later with half a period high,
    up to the time until, and the corner points in extra after it."""
    points = [(0, 0)]
    for index in range(periods):
        rise = PERIOD * (index + 0.25) + LATENCY
        if rise + PERIOD / 2 > until:
            break
        points += [(rise - 10e-12, 0), (rise + 10e-12, VDD),
                   (rise + PERIOD / 2 - 10e-12, VDD), (rise + PERIOD / 2 + 10e-12, 0)]
    points += [point for point in extra]
    points.append((periods * PERIOD + PERIOD / 4, points[-1][1]))
    return pwl(points)


# gating

GATING_PERIODS = 10


def gating_phase(folder, index, offset, clk_points=(), inner=1.0):
    """One stop offset ps after the fourth rising edge of clk_in; clk stops answering at
    stop and then follows clk_points; vg falls to 0.3 VDD."""
    end = GATING_PERIODS * PERIOD + PERIOD / 4
    stop_at = rising_inputs(GATING_PERIODS)[3] + offset * 1e-12
    time, (clk_in, stop, clk, vg) = together(
        input_clock(GATING_PERIODS), step(stop_at, end=end),
        driver_clock(stop_at, GATING_PERIODS, clk_points),
        pwl([(0, VDD), (stop_at + 100e-12, VDD), (stop_at + 600e-12, 0.3 * VDD), (end, 0.3 * VDD)]))
    columns = {"time": time, "v(clk_in)": clk_in, "v(stop)": stop, "v(clk)": clk,
               "v(src)": np.full_like(time, VDD), "v(xdut.vg)": vg * inner,
               "v(xdut.int)": 0.5 * vg}
    write_table(folder / f"gating_{index}.dat", columns)
    return stop_at


def gating_run(folder, phases, high=20e-6, low=10e-6, tail=False):
    """A run folder as the gating deck leaves it: phases is [(offset_ps, clk_points, inner)]."""
    for index, (offset, points, inner) in enumerate(phases, start=1):
        gating_phase(folder, index, offset, points, inner)
    (folder / "gating.settings").write_text(
        f"period = {PERIOD}\nphases = {len(phases)}\nwindow_periods = 4\ntail = {int(tail)}\n"
        "inverting = 1\n")
    (folder / "gating.op").write_text(f"stopped_high = {high}\nstopped_low = {low}\n")
    if tail:
        time = np.linspace(0, 2e-6, 2001)
        write_table(folder / "gating_tail.dat", {
            "time": time, "v(src)": np.full_like(time, VDD), "v(xdut.vg)": np.full_like(time, 0.3),
            "i(vsupply)": np.where(time > 1.5e-6, -21e-6, -1e-3)})
    return folder


def settled(at, height=0.0):
    """clk points after stop: low, then (with a height) a bump at at."""
    if not height:
        return []
    return [(at - 50e-12, 0), (at, height), (at + 50e-12, 0)]


def test_gating_figures_of_a_known_run(tmp_path, capsys):
    folder = gating_run(tmp_path, [(0, [], 1.0), (80, [], 1.0)])
    assert gating.main(["--dir", str(folder)]) == 0
    values = printed(capsys)
    # stop lands on a rising edge of clk_in, while clk is low, so nothing is above 0.2 VDD
    # after it; the pulse before stop ends before
    assert values["settle_ns"] == 0
    assert values["recrossings"] == 0
    assert values["stopped_ua"] == pytest.approx(20)
    assert values["inner_peak_frac"] == pytest.approx(1.0)
    assert values["vg_end_frac"] == pytest.approx(0.3)
    phases = (folder / "gating_phases.csv").read_text().splitlines()
    assert len(phases) == 3 and phases[0].startswith("settle_ns,recrossings")


def test_gating_worst_phase_in_both_orders(tmp_path, capsys):
    # a bump to 0.6 VDD 1.2 ns after stop at one phase, none at the other
    for order in ((0, 1), (1, 0)):
        folder = tmp_path / f"run{order[0]}"
        folder.mkdir()
        stop_at = rising_inputs(GATING_PERIODS)[3]
        cases = [(0, [], 1.0), (40, settled(stop_at + 40e-12 + 1.2e-9, 0.6 * VDD), 1.12)]
        gating_run(folder, [cases[index] for index in order])
        assert gating.main(["--dir", str(folder)]) == 0
        values = printed(capsys)
        assert values["settle_ns"] == pytest.approx(1.2 + 0.05 * (1 - 0.2 / 0.6), abs=0.002)
        assert values["settle_phase_ps"] == pytest.approx(40, abs=0.5)
        # clk is low at stop, so the bump is the first fall and a runt
        assert values["recrossings"] == 0
        assert values["false_pulses"] == 1
        assert values["inner_peak_frac"] == pytest.approx(1.12)


def test_a_pulse_cut_short_after_stop_is_false_and_one_on_its_way_is_not(tmp_path, capsys):
    # stop on the fourth rising edge of clk_in, while clk answers the falling edge before it
    rise = PERIOD * 3.25 + LATENCY
    assert rise < rising_inputs(GATING_PERIODS)[3] < rise + PERIOD / 2
    whole = [(rise - 10e-12, 0), (rise + 10e-12, VDD), (rise + PERIOD / 2 - 10e-12, VDD),
             (rise + PERIOD / 2 + 10e-12, 0)]
    cut = whole[:2] + [(rise + 110e-12, VDD), (rise + 130e-12, 0)]
    for points, count in ((whole, 0), (cut, 1)):
        gating_run(tmp_path, [(0, points, 1.0)])
        assert gating.main(["--dir", str(tmp_path)]) == 0
        values = printed(capsys)
        assert values["false_pulses"] == count
        assert values["recrossings"] == 0


def test_a_recrossing_after_the_fall_counts(tmp_path, capsys):
    stop_at = rising_inputs(GATING_PERIODS)[3]
    late = stop_at + 800e-12
    gating_run(tmp_path, [(0, [(late - 20e-12, 0), (late, 0.7 * VDD), (late + 20e-12, 0)], 1.0)])
    assert gating.main(["--dir", str(tmp_path)]) == 0
    values = printed(capsys)
    assert values["recrossings"] == 0 and values["false_pulses"] == 1
    # the same bump after clk has fallen through 0.2 VDD once after stop
    rise = PERIOD * 3.25 + LATENCY
    points = [(rise - 10e-12, 0), (rise + 10e-12, VDD), (rise + PERIOD / 2 - 10e-12, VDD),
              (rise + PERIOD / 2 + 10e-12, 0), (late - 20e-12, 0), (late, 0.7 * VDD),
              (late + 20e-12, 0)]
    gating_run(tmp_path, [(0, points, 1.0)])
    assert gating.main(["--dir", str(tmp_path)]) == 0
    values = printed(capsys)
    assert values["recrossings"] == 2 and values["false_pulses"] == 1


def test_stopped_current_is_the_higher_level_in_both_orders(tmp_path, capsys):
    for high, low in ((50.1e-6, 20e-6), (20e-6, 50.1e-6)):
        gating_run(tmp_path, [(0, [], 1.0)], high=high, low=low)
        assert gating.main(["--dir", str(tmp_path)]) == 0
        values = printed(capsys)
        assert values["stopped_ua"] == pytest.approx(50.1)
        assert values["stopped_high_ua"] == pytest.approx(high * 1e6)
    gating_run(tmp_path, [(0, [], 1.0)], high=49.9e-6, low=49.8e-6)
    assert gating.main(["--dir", str(tmp_path)]) == 0
    assert printed(capsys)["stopped_ua"] == pytest.approx(49.9)


def test_transient_stopped_current_is_the_end_of_the_long_run(tmp_path, capsys):
    gating_run(tmp_path, [(0, [], 1.0)], tail=True)
    assert gating.main(["--dir", str(tmp_path)]) == 0
    assert printed(capsys)["stopped_tran_ua"] == pytest.approx(21)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "gating.op").write_text("stopped_high = 2e-5\n"), "no stopped_low"),
    (lambda folder: (folder / "gating.op").write_text("stopped_high = 2e-5\nstopped_low = x\n"),
     "no number"),
    (lambda folder: (folder / "gating_2.dat").unlink(), "gating_2.dat does not exist"),
    (lambda folder: (folder / "gating.settings").write_text(
        f"period = {PERIOD}\nphases = 2\nwindow_periods = 40\ntail = 0\ninverting = 1\n"),
     "before the window"),
    (lambda folder: (folder / "gating.settings").write_text(
        f"period = {PERIOD}\nphases = 2\nwindow_periods = 4\ntail = 1\ninverting = 1\n"),
     "gating_tail.dat"),
    (lambda folder: (folder / "gating.settings").write_text(
        f"period = {PERIOD}\nphases = 2\nwindow_periods = 4\ntail = 0\n"), "no inverting"),
    (lambda folder: (folder / "gating_1.dat").write_text(
        (folder / "gating_1.dat").read_text().replace("v(xdut.int)", "v(xdut.other)", 1)),
     "no v\\(xdut.int\\)"),
    (lambda folder: (folder / "gating_1.dat").write_text(
        "\n".join((folder / "gating_1.dat").read_text().splitlines()[:-40]) + "\n1 2\n"),
     "2 values"),
])
def test_gating_run_missing_or_garbled_fails(tmp_path, capsys, damage, message):
    folder = gating_run(tmp_path, [(0, [], 1.0), (80, [], 1.0)])
    damage(folder)
    assert gating.main(["--dir", str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("gating: ")
    assert re.search(message, error), error


def test_gating_with_stop_that_never_rises_fails(tmp_path, capsys):
    folder = gating_run(tmp_path, [(0, [], 1.0)])
    overwrite(folder / "gating_1.dat", "v(stop)", 0)
    assert gating.main(["--dir", str(folder)]) == 1
    assert "stop rises 0 times" in capsys.readouterr().err


def test_benches_without_a_folder_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    for module in (gating, restart, contract):
        assert module.main([]) == 2
        assert "no run folder" in capsys.readouterr().err


# restart

RESTART_PERIODS = 16


def answers(periods, skipped, width=0.5, extra=()):
    """clk pulses answering the falling clk_in edges of every period but the skipped ones,
    with the corner points of extra pulses."""
    points = [(0, 0)]
    for index in range(periods):
        rise = PERIOD * (index + 0.25) + LATENCY
        if index in skipped:
            continue
        points += [(rise - 10e-12, 0), (rise + 10e-12, VDD),
                   (rise + width * PERIOD - 10e-12, VDD), (rise + width * PERIOD + 10e-12, 0)]
    points = sorted(points + list(extra))
    points.append((periods * PERIOD + PERIOD / 4, 0))
    return pwl(points)


def restart_case(folder, index, length, offset=0, held=False, extra=(), peak=1.0, inner=1.0):
    """stop offset ps after the fourth rising edge of clk_in for length periods (or high from
    the start), with clk silent from stop to release and answering again after it."""
    end = RESTART_PERIODS * PERIOD + PERIOD / 4
    edges = rising_inputs(RESTART_PERIODS)
    stop_at = edges[3] + offset * 1e-12
    release = stop_at + length * PERIOD
    stop = pwl([(0, VDD), (release - EDGE / 2, VDD), (release + EDGE / 2, 0), (end, 0)]) if held \
        else pwl([(0, 0), (stop_at - EDGE / 2, 0), (stop_at + EDGE / 2, VDD),
                  (release - EDGE / 2, VDD), (release + EDGE / 2, 0), (end, 0)])
    first = 0 if held else 4
    skipped = set(range(first, 4 + length))
    time, (clk_in, stop, clk) = together(input_clock(RESTART_PERIODS), stop,
                                         answers(RESTART_PERIODS, skipped, extra=extra))
    # the overshoot as a narrow spike on top of the first pulse after the release
    rise = PERIOD * (4 + length + 0.25) + LATENCY
    clk = clk + (peak - 1) * VDD * np.maximum(0, 1 - np.abs(time - rise - 100e-12) / 10e-12)
    vg = np.full_like(time, VDD) + (inner - 1) * VDD * np.maximum(
        0, 1 - np.abs(time - rise) / 20e-12)
    write_table(folder / f"restart_{index}.dat", {
        "time": time, "v(clk_in)": clk_in, "v(stop)": stop, "v(clk)": clk,
        "v(src)": np.full_like(time, VDD), "v(xdut.vg)": vg, "v(xdut.int)": 0.5 * vg})


def restart_run(folder, cases):
    for index, case in enumerate(cases, start=1):
        restart_case(folder, index, **case)
    (folder / "restart.settings").write_text(
        f"period = {PERIOD}\ncases = {len(cases)}\ninverting = 1\n")
    return folder


def test_restart_figures_of_a_clean_run(tmp_path, capsys):
    folder = restart_run(tmp_path, [{"length": 2}, {"length": 4, "held": True}])
    assert restart.main(["--dir", str(folder)]) == 0
    values = printed(capsys)
    assert values["false_pulses"] == 0
    assert values["tail_edge_errors"] == 0
    assert values["overshoot_frac"] == pytest.approx(1.0)
    # the first pulse after the release answers the falling edge half a period on, and
    # leaves 0.1 VDD 8 ps before the middle of its rise
    assert values["first_edge_cycles"] == pytest.approx((PERIOD / 2 + LATENCY - 8e-12) / PERIOD)
    cases = (folder / "restart_cases.csv").read_text().splitlines()
    assert len(cases) == 3


def test_restart_worst_overshoot_in_both_orders(tmp_path, capsys):
    for order in ((0, 1), (1, 0)):
        folder = tmp_path / f"run{order[0]}"
        folder.mkdir()
        cases = [{"length": 1, "peak": 1.101, "inner": 1.12}, {"length": 3, "offset": 40}]
        restart_run(folder, [cases[index] for index in order])
        assert restart.main(["--dir", str(folder)]) == 0
        values = printed(capsys)
        assert values["overshoot_frac"] == pytest.approx(1.101, abs=1e-4)
        assert values["overshoot_stop_periods"] == pytest.approx(1)
        assert values["inner_peak_frac"] == pytest.approx(1.12, abs=1e-4)
    restart_run(tmp_path, [{"length": 1, "peak": 1.099}])
    assert restart.main(["--dir", str(tmp_path)]) == 0
    assert printed(capsys)["overshoot_frac"] < 1.1


def release_of(length, offset=0):
    return rising_inputs(RESTART_PERIODS)[3] + offset * 1e-12 + length * PERIOD


def test_false_and_partial_pulses_after_the_release_add_up_over_the_cases(tmp_path, capsys):
    runt = release_of(2) + 80e-12
    early = release_of(4) + 40e-12
    cases = [{"length": 2, "extra": [(runt - 20e-12, 0), (runt, 0.6 * VDD), (runt + 20e-12, 0)]},
             {"length": 4, "extra": [(early, 0), (early + 20e-12, VDD), (early + 200e-12, VDD),
                                     (early + 220e-12, 0)]}]
    restart_run(tmp_path, cases)
    assert restart.main(["--dir", str(tmp_path)]) == 0
    assert printed(capsys)["false_pulses"] == 2


def test_a_driver_that_ignores_stop_sends_false_pulses(tmp_path, capsys):
    restart_run(tmp_path, [{"length": 3}])
    time, clk = answers(RESTART_PERIODS, set())
    overwrite_with(tmp_path / "restart_1.dat", "v(clk)", time, clk)
    assert restart.main(["--dir", str(tmp_path)]) == 0
    assert printed(capsys)["false_pulses"] == 3


def test_a_driver_that_never_restarts_prints_its_figures(tmp_path, capsys):
    restart_run(tmp_path, [{"length": 2}])
    overwrite(tmp_path / "restart_1.dat", "v(clk)", 0, after=release_of(2))
    assert restart.main(["--dir", str(tmp_path)]) == 0
    values = printed(capsys)
    assert values["tail_edge_errors"] > 0
    assert values["first_edge_cycles"] > 9
    assert values["false_pulses"] == 0


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "restart.settings").unlink(), "restart.settings does not exist"),
    (lambda folder: (folder / "restart.settings").write_text(
        f"period = {PERIOD}\ncases = 0\ninverting = 1\n"), "names no case"),
    (lambda folder: (folder / "restart_1.dat").write_text("time v(clk)\n0 0\n"), "fewer than two rows"),
    (lambda folder: (folder / "restart_1.dat").write_text(
        (folder / "restart_1.dat").read_text().replace("v(stop)", "v(halt)", 1)), r"no v\(stop\)"),
])
def test_restart_run_missing_or_garbled_fails(tmp_path, capsys, damage, message):
    folder = restart_run(tmp_path, [{"length": 2}])
    damage(folder)
    assert restart.main(["--dir", str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("restart: ") and re.search(message, error), error


def test_restart_with_stop_that_does_not_fall_fails(tmp_path, capsys):
    folder = restart_run(tmp_path, [{"length": 2}])
    overwrite(folder / "restart_1.dat", "v(stop)", VDD, after=release_of(1))
    assert restart.main(["--dir", str(folder)]) == 1
    assert "does not rise once and then fall once" in capsys.readouterr().err


def test_restart_run_that_ends_too_soon_after_the_release_fails(tmp_path, capsys):
    folder = restart_run(tmp_path, [{"length": 9}])
    assert restart.main(["--dir", str(folder)]) == 1
    assert "short of 5 periods" in capsys.readouterr().err


# contract

def contract_run(folder, high=0.06, low=0.07, bumps=(0.1, 0.1, 0.1)):
    """A run folder as the contract deck leaves it, with a bump of clk of each height (a
    share of VDD) in each power-up run."""
    time = np.linspace(0, 7e-9, 1401)
    for index, current in enumerate((high, low), start=1):
        write_table(folder / f"contract_frozen_{index}.dat", {
            "time": time, "v(clk_in)": np.full_like(time, VDD * (index == 1)),
            "v(src)": np.full_like(time, VDD),
            "i(vsupply)": -np.where(time > 3e-9, current, 2 * current)})
    for index, bump in enumerate(bumps, start=1):
        supply = np.minimum(VDD, VDD * time / 2e-9)
        clk = bump * VDD * np.maximum(0, 1 - np.abs(time - 1e-9) / 0.3e-9)
        write_table(folder / f"contract_{index}.dat", {
            "time": time, "v(clk_in)": supply, "v(stop)": supply, "v(clk)": clk,
            "v(src)": supply, "v(xdut.vg)": 0.05 * supply})
    (folder / "contract.settings").write_text(
        f"period = {PERIOD}\nfrozen_periods = 10\npowerups = {len(bumps)}\n")
    return folder


def test_contract_figures_of_a_known_run(tmp_path, capsys):
    assert contract.main(["--dir", str(contract_run(tmp_path))]) == 0
    values = printed(capsys)
    assert values["frozen_ma"] == pytest.approx(70)
    assert values["frozen_high_ma"] == pytest.approx(60)
    assert values["powerup_pulses"] == 0
    assert values["powerup_clk_peak_frac"] == pytest.approx(0.1)


def test_frozen_current_is_the_higher_level_in_both_orders(tmp_path, capsys):
    for high, low in ((0.08, 0.07), (0.07, 0.08)):
        assert contract.main(["--dir", str(contract_run(tmp_path, high, low))]) == 0
        assert printed(capsys)["frozen_ma"] == pytest.approx(80)


def test_powerup_bumps_either_side_of_0_2_vdd(tmp_path, capsys):
    assert contract.main(["--dir", str(contract_run(tmp_path, bumps=(0.19, 0.21, 0.1)))]) == 0
    assert printed(capsys)["powerup_pulses"] == 1
    assert contract.main(["--dir", str(contract_run(tmp_path, bumps=(0.1, 0.1, 0.21)))]) == 0
    assert printed(capsys)["powerup_pulses"] == 1


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "contract_frozen_2.dat").unlink(), "contract_frozen_2.dat does not exist"),
    (lambda folder: (folder / "contract_3.dat").unlink(), "contract_3.dat does not exist"),
    (lambda folder: (folder / "contract.settings").write_text(
        f"period = {PERIOD}\nfrozen_periods = 10\npowerups = 0\n"), "names no power-up run"),
    (lambda folder: (folder / "contract.settings").write_text(
        f"period = {PERIOD}\npowerups = 3\n"), "no frozen_periods"),
    (lambda folder: (folder / "contract_1.dat").write_text(
        (folder / "contract_1.dat").read_text().replace("v(clk)", "v(clock)", 1)), r"no v\(clk\)"),
])
def test_contract_run_missing_or_garbled_fails(tmp_path, capsys, damage, message):
    folder = contract_run(tmp_path)
    damage(folder)
    assert contract.main(["--dir", str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("contract: ") and re.search(message, error), error
