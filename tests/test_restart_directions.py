import subprocess
from pathlib import Path

import pytest

from ormer_bridge.blocks import clock_driver
from ormer_bridge.design import DesignError, load_design
from ormer_bridge.layout.cell import SizeError
from ormer_bridge.studies import restart_directions as study
from ormer_bridge.studies.stop_sweep import patched

from test_clock_driver_cells import copied, devices

DESIGN = "design/sg13g2/clock_driver.toml"
PATCHES = sorted(Path("design/sg13g2/restart").glob("*.patch"))


def direction(name, tmp_path):
    return load_design(patched(Path(DESIGN), Path("design/sg13g2/restart", name + ".patch"), tmp_path))


def test_every_direction_patch_applies_and_renders(tmp_path):
    assert {path.stem for path in PATCHES} >= {"a_hold", "a_hold_chain_as_designed",
                                               "b_release_at_wake"}
    for path in PATCHES:
        folder = tmp_path / path.stem
        folder.mkdir()
        design = load_design(patched(Path(DESIGN), path, folder))
        assert ".ends clock_driver" in clock_driver.schematic(design, "clock_driver")


def test_the_design_file_keeps_the_ramp_restart():
    found = devices(clock_driver.schematic(load_design(DESIGN), "clock_driver"))
    assert found["XMP1"][0] == ["clk", "int", "vg", "vg"]
    assert {found[f"XRELN{index}"][0][1] for index in (1, 2, 3)} == {"stop", "rdy_sn", "wake_b"}
    assert not any(name.startswith(("XHDN", "XHGN", "XGPN")) for name in found)


def test_hold_holds_int_low_and_gives_mp1_a_gate_of_its_own(tmp_path):
    found = devices(clock_driver.schematic(direction("a_hold", tmp_path), "clock_driver"))
    # hold is set by park with stop low, and forces s1 low through S1's second input
    assert found["XHDNN1"][0][1] == "park" and found["XHDNN2"][0][1] == "stop_1"
    assert found["XS1H"][0] == ["s1", "hold", "vss", "vss"]
    assert found["XS1Q"][0] == ["s1_p", "hold", "vg", "vg"]
    # Mp1's gate follows int through the pass, which hold_g opens only after int has risen
    assert found["XMP1"][0] == ["clk", "gp", "vg", "vg"]
    assert found["XMN1"][0] == ["clk", "int", "vss", "vss"]
    assert found["XGPN"][0] == ["int", "hold_g", "gp", "vss"]
    assert found["XHGYN2"][0][1] == "int" and found["XHGNN1"][0][1] == "hold"
    assert found["XGPH"][0] == ["gp", "hold_g", "vg", "vg"]
    # Mns stays on while hold is set
    assert {found[f"XMNRN{index}"][0][1] for index in (1, 2, 3)} == {"park", "hold", "vg_low"}


def test_release_at_wake_leaves_the_sense_out_of_rel(tmp_path):
    found = devices(clock_driver.schematic(direction("b_release_at_wake", tmp_path), "clock_driver"))
    assert {found[f"XRELN{index}"][0][1] for index in (1, 2, 3)} == {"stop", "vss", "wake_b"}


@pytest.mark.parametrize("key, value, error, message", [
    ("hold_delay", [[2.0, 4.6]], SizeError, "even number"),
    ("hold_driver", [[8.0, 18.4]] * 4, SizeError, "2 "),
    ("pass_driver", [[8.0, 36.8], [40.0, 92.0]], SizeError, "3"),
    ("leg1_gate", {"pass": 300.0}, SizeError, "leg1_gate.pull_down"),
    ("s1_hold", [4.0], SizeError, r"\[nmos, pmos\]"),
    ("restart", "resonant", DesignError, "restart 'resonant'"),
    ("release_on", "sense", DesignError, "release_on 'sense'"),
])
def test_bad_hold_sizes_and_choices_are_refused(tmp_path, key, value, error, message):
    design = direction("a_hold", tmp_path)
    design["driver"]["gating"][key] = value
    with pytest.raises(error, match=message):
        clock_driver.schematic(design, "clock_driver")


def test_hold_in_the_zvs_arrangement_is_refused(tmp_path):
    design = direction("a_hold", tmp_path)
    design["cells"]["clock_driver"]["arrangement"] = "zvs"
    with pytest.raises(DesignError, match="only the simplified"):
        clock_driver.schematic(design, "clock_driver")
    design["cells"]["clock_driver"]["arrangement"] = "simplified"
    design["driver"]["gating"]["release_on"] = "wake"
    with pytest.raises(DesignError, match="needs release_on 'ready'"):
        clock_driver.schematic(design, "clock_driver")


STEADY = {"rise_ps": 47.0, "header_drop_mv": 24.0, "power_uw": 23000.0}


def case(overshoot, false_pulses=0, late=0):
    return {"overshoot_frac": overshoot, "false_pulses": false_pulses, "tail_edge_errors": late}


@pytest.mark.parametrize("first, second", [(1.02, 1.13), (1.13, 1.02)])
def test_combine_takes_the_worst_peak_in_both_orders_and_adds_the_pulses(first, second):
    found = {("steady", "typical"): STEADY,
             ("restart_1", "typical"): [case(first, 1, 0)],
             ("restart_4", "typical"): [case(second, 2, 1)]}
    row = study.combine(found, ["typical"])["typical"]
    assert row["overshoot_frac"] == 1.13
    assert row["false_pulses"] == 3 and row["tail_edge_errors"] == 1
    assert row["power_uw"] == 23000.0
    assert "23.0" in study.table_text([("design", {"typical": row}, [])], ["typical"], "the study")


def test_a_corner_with_a_failed_or_missing_run_gets_no_row():
    found = {("steady", "typical"): STEADY, ("restart_1", "typical"): None,
             ("steady", "slow_hot"): STEADY}
    assert study.combine(found, ["typical", "slow_hot", "fast_cold"]) == {}
    text = study.table_text([("design", {}, [])], ["typical"], "the study")
    assert "no result" in text and text.startswith(".. Generated by the study")


def test_a_patch_of_another_file_fails_the_study(tmp_path, capsys):
    patch = tmp_path / "other.patch"
    patch.write_text("Deliberate test bug for the study's own test.\n--- a/Makefile\n"
                     "+++ b/Makefile\n@@ -1 +1 @@\n-a\n+b\n")
    code = study.main(["--patch", str(patch), "--out", str(tmp_path / "out"),
                       "--corner", "typical", "--cells", "nowhere"])
    assert code == 1 and "touches Makefile" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_run_without_its_waveforms_fails_to_read(tmp_path):
    from ormer_bridge.benches.reader import ReadError

    (tmp_path / "steady.settings").write_text("period = 5e-10\nmeasured_periods = 4\n")
    with pytest.raises(ReadError):
        study.figures("steady", tmp_path)
    with pytest.raises(ReadError):
        study.figures("restart", tmp_path)
