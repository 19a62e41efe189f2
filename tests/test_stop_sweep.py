from pathlib import Path

import pytest

from ormer_bridge.benches.runner import BenchError
from ormer_bridge.design import DesignError, load_design
from ormer_bridge.studies import stop_sweep

DESIGN = "design/sg13g2/clock_driver.toml"
LIMITS = "signoff/clock_driver.limits.toml"


def test_sweep_lists_come_from_the_design():
    design = load_design(DESIGN)
    lists = stop_sweep.sweep_lists(design)
    assert len(lists["gating_phases"]) >= 8 and len(lists["restart_phases"]) >= 8
    assert 0 in lists["restart_lengths"] and lists["tail"] > 0
    design["benches"]["sweep"]["setup_phases"] = []
    with pytest.raises(DesignError, match="setup_phases"):
        stop_sweep.sweep_lists(design)
    design["benches"]["sweep"]["setup_phases"] = [140]
    design["benches"]["sweep"]["tail"] = "long"
    with pytest.raises(DesignError, match="tail"):
        stop_sweep.sweep_lists(design)


def test_sweep_decks_split_the_restart_by_length():
    design = load_design(DESIGN)
    lists = stop_sweep.sweep_lists(design)
    texts = stop_sweep.decks_of(design, lists, baseline=True)
    assert [bench for bench, _ in texts.values()].count("restart") == len(lists["restart_lengths"])
    assert "gating_tail.dat" in texts["tail"][1]
    assert "tail" not in stop_sweep.decks_of(design, lists, baseline=False)
    phases = len(lists["restart_phases"])
    assert texts["restart_16"][1].count("wrdata restart_") == phases


def test_a_patch_that_touches_another_file_is_refused(tmp_path):
    patch = tmp_path / "other.patch"
    patch.write_text("Deliberate test bug for the sweep's own test.\n--- a/Makefile\n+++ b/Makefile\n"
                     "@@ -1 +1 @@\n-x\n+y\n")
    with pytest.raises(DesignError, match="touches Makefile"):
        stop_sweep.patched(DESIGN, patch, tmp_path)


def test_a_patch_of_the_design_file_is_applied_to_a_copy(tmp_path):
    text = open(DESIGN).read()
    line = next(line for line in text.splitlines() if line.startswith("shorting = "))
    number = text.splitlines().index(line) + 1
    patch = tmp_path / "narrow.patch"
    patch.write_text(f"Deliberate test bug for the sweep's own test: Mns at a tenth.\n"
                     f"--- a/{DESIGN}\n+++ b/{DESIGN}\n@@ -{number} +{number} @@\n-{line}\n"
                     f"+shorting = 70.0\n")
    copy = stop_sweep.patched(DESIGN, patch, tmp_path)
    assert "shorting = 70.0\n" in copy.read_text()
    assert line in open(DESIGN).read()


def test_a_failed_run_is_listed_and_the_worst_cases_are_summed_up(tmp_path, monkeypatch):
    def run(folder, deck, kit=None):
        if folder.name == "setup-typical":
            raise BenchError("ngspice failed (timestep too small)")

    def result(bench, folder):
        settle = 0.4 if folder.name.startswith("gating") else 0.2
        if bench == "restart":
            cases = [{"overshoot_frac": value, "inner_peak_frac": 1.0, "false_pulses": pulses,
                      "first_edge_cycles": 1.0, "tail_edge_errors": 0, "stop_periods": 2,
                      "phase_ps": phase}
                     for value, pulses, phase in ((1.05, 1, 0), (1.12, 0, 40))]
            return cases, {}
        cases = [{"settle_ns": settle, "recrossings": 0, "false_pulses": 0,
                  "inner_peak_frac": 1.0, "clk_peak_frac": 1.0, "vg_end_frac": 0.3,
                  "phase_ps": 17}]
        return cases, {"stopped_ua": 30.0, "stopped_tran_ua": 31.0}

    monkeypatch.setattr(stop_sweep, "run", run)
    monkeypatch.setattr(stop_sweep, "result", result)
    monkeypatch.setattr(stop_sweep.clock_driver, "main",
                        lambda argv: Path(argv[1], "cells").mkdir(parents=True) or 0)
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sink_load.spice").write_text("* load\n")
    name, rows, summary, failures = stop_sweep.sweep(
        Path(DESIGN), None, tmp_path / "out", LIMITS, 2, ["typical"], cells=cells)
    assert failures == ["setup at typical: ngspice failed (timestep too small)"]
    worst = {(entry["bench"], entry["figure"]): entry for entry in summary}
    assert worst["restart", "overshoot_frac"]["value"] == 1.12
    assert worst["restart", "overshoot_frac"]["phase_ps"] == 40
    assert worst["restart", "false_pulses"]["value"] == 1
    assert worst["gating", "settle_ns"]["value"] == 0.4
    assert worst["stopped", "stopped_ua"]["transient_ua"] == 31.0
    assert ("setup", "settle_ns") not in worst
    text = stop_sweep.report(name, rows, summary, failures, tmp_path / "out")
    assert "FAILED setup at typical" in text
    assert (tmp_path / "out" / "design" / "summary.csv").read_text().startswith("bench,corner,figure")
