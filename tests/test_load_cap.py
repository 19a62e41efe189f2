import math
import os
import shutil
from pathlib import Path

import pytest

from cases import damaged_load
from ormer_bridge.design import load_design
from ormer_bridge.kits import load_kit, pdk_path
from ormer_bridge.layout.cell import Box
from ormer_bridge.benches import load, runner
from ormer_bridge.benches.load import LoadCapError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "rc_load.spice"
DESIGN = ROOT / "design" / "sg13g2" / "primitives.toml"
SCHEMATIC = ROOT / "build" / "cells" / "sink_load.spice"
EXTRACTED = ROOT / "build" / "extracted" / "sink_load.spice"
needs_ngspice = pytest.mark.skipif(
    shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
    reason="needs ngspice and the kit's models")


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; make test builds it")
    return path.read_text()


def run(netlist, folder, *options):
    return load.main(["--netlist", str(netlist), "--design", str(DESIGN),
                          "--run-dir", str(folder), *options])


def printed(values):
    return "\n".join(f"{name}  =  {value} from=  0 to=  1" for name, value in values.items())


def measures(charge=2.4e-12):
    return {f"q_{edge}_{cycle}": (-charge if edge == "rise" else charge)
            for cycle, *_ in load.windows() for edge in ("rise", "fall")}


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(LoadCapError, match="does not exist"):
        load.measure(tmp_path / "none.spice", "sink_load", "typical", tmp_path)
    assert run(tmp_path / "none.spice", tmp_path) == 1
    assert "none.spice does not exist" in capsys.readouterr().err


def test_design_file_is_required(tmp_path):
    with pytest.raises(SystemExit) as stop:
        load.main(["--netlist", str(CASES), "--run-dir", str(tmp_path)])
    assert stop.value.code == 2


def test_netlist_without_the_cell_or_with_other_ports_fails():
    text = CASES.read_text()
    with pytest.raises(LoadCapError, match="no subcircuit sink_load"):
        load.subcircuit_ports(text, "sink_load")
    with pytest.raises(LoadCapError, match="rc_ports has ports clk vdd vss"):
        load.subcircuit_ports(text, "rc_ports")
    assert load.subcircuit_ports(text, "rc_small") == ["vss", "clk", "vdd_sink"]
    assert load.subcircuit_ports(".subckt cell clk\n+ vss vdd_sink\n.ends\n", "cell") == [
        "clk", "vss", "vdd_sink"]


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(LoadCapError, match="corner 'slow' is not one of typical"):
        load.measure(CASES, "rc_load", "slow", tmp_path)


def test_printed_measures_are_read():
    values = load.parse_measures(printed(measures()), list(measures()))
    assert load.cycle_capacitances(values, 1.2) == pytest.approx([2.0] * load.MEASURED)


def test_garbled_simulator_output_fails():
    names = list(measures())
    text = printed(measures()).replace("-2.4e-12", "-2.4e-1x2", 1)
    with pytest.raises(LoadCapError, match="which is no number"):
        load.parse_measures(text, names)
    with pytest.raises(LoadCapError, match="which is no number"):
        load.parse_measures(printed({**measures(), names[0]: "failed"}), names)
    with pytest.raises(LoadCapError, match="ngspice printed 'q_rise_4  =  nan"):
        load.parse_measures(printed({**measures(), names[0]: "nan"}), names)
    with pytest.raises(LoadCapError, match="twice"):
        load.parse_measures(printed(measures()) + "\n" + printed(measures()), names)


def test_missing_simulator_output_fails():
    names = list(measures())
    with pytest.raises(LoadCapError, match="printed no q_rise_4, q_fall_4"):
        load.parse_measures("", names)
    partial = {name: value for name, value in measures().items() if name != names[-1]}
    with pytest.raises(LoadCapError, match=f"printed no {names[-1]}$"):
        load.parse_measures(printed(partial), names)


def test_minimum_bound():
    with pytest.raises(LoadCapError, match="load_pf = 1.99 is below the minimum of 2 pF"):
        load.check(1.99)
    assert load.check(2.0) == 2.0
    assert load.check(2.01) == 2.01
    with pytest.raises(LoadCapError):
        load.check(math.nan)


def test_unsettled_cycles_fail_in_either_order():
    for values in ([2.0, 2.0, 2.0, 2.03], [2.03, 2.0, 2.0, 2.0], [2.1, 2.05, 2.0, 2.0]):
        with pytest.raises(LoadCapError, match="has not settled"):
            load.settled(values)
    assert load.settled([2.0, 2.01, 2.0, 2.0]) == pytest.approx(2.0025)
    assert load.settled([2.01, 2.0, 2.0, 2.0]) == pytest.approx(2.0025)
    assert load.settled([2.0, 2.02]) == pytest.approx(2.01)
    assert load.settled([2.02, 2.0]) == pytest.approx(2.01)
    for values in ([2.0, 2.0203], [2.0203, 2.0]):
        with pytest.raises(LoadCapError, match="differ by 1.0%"):
            load.settled(values)
    with pytest.raises(LoadCapError, match="not positive"):
        load.settled([-1.0, -1.0])
    with pytest.raises(LoadCapError, match="no cycle"):
        load.settled([])


def test_hand_window_edges_on_both_sides():
    assert load.compare(2.0998, 2.0) == pytest.approx(0.0499)
    assert load.compare(1.9002, 2.0) == pytest.approx(-0.0499)
    with pytest.raises(LoadCapError, match=r"load_pf = 2.1 is \+5.01% from the hand estimate "
                                           r"of 2 pF, outside 1.9 to 2.1 pF"):
        load.compare(2.1002, 2.0)
    with pytest.raises(LoadCapError, match=r"-5.01% from the hand estimate"):
        load.compare(1.8998, 2.0)
    with pytest.raises(LoadCapError):
        load.compare(math.nan, 2.0)
    assert load.window(2.0) == pytest.approx((1.9, 2.1))


def test_every_broken_bound_is_reported():
    assert load.judge(2.05, 2.0) == []
    assert load.judge(1.99, 1.98) == ["load_pf = 1.99 is below the minimum of 2 pF"]
    assert len(load.judge(2.2, 2.0)) == 1
    below_both = load.judge(1.9, 2.1)
    assert len(below_both) == 2 and "minimum" in below_both[0] and "-9.52%" in below_both[1]


def test_view_is_told_from_pre_layout():
    assert load.netlist_view(built(SCHEMATIC), "sink_load") == "schematic"
    assert load.netlist_view(built(EXTRACTED), "sink_load") == "extracted"
    assert load.netlist_view(built(EXTRACTED), "sink_load", "extracted") == "extracted"
    with pytest.raises(LoadCapError, match="is the schematic view .*, not the extracted view"):
        load.netlist_view(built(SCHEMATIC), "sink_load", "extracted")
    with pytest.raises(LoadCapError, match="is the extracted view .*, not the schematic view"):
        load.netlist_view(built(EXTRACTED), "sink_load", "schematic")


def test_view_of_a_mixed_or_deviceless_netlist_fails():
    drawn = "XA d clk vss vss sg13_lv_nmos w=1u l=0.13u"
    extracted = "XB d clk vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0"
    for first, second in ((drawn, extracted), (extracted, drawn)):
        text = f".subckt cell clk vdd_sink vss\n{first}\n{second}\n.ends\n"
        with pytest.raises(LoadCapError, match=r"mixes devices at pre_layout=0 \(XB\) and "
                                               r"pre_layout=1 \(XA\)"):
            load.netlist_view(text, "cell")
    with pytest.raises(LoadCapError, match="rc_load holds no kit MOS device"):
        load.netlist_view(CASES.read_text(), "rc_load")
    with pytest.raises(LoadCapError, match="pre_layout=0.5, which is neither 0 nor 1"):
        load.netlist_view(f".subckt cell clk vdd_sink vss\n{drawn} pre_layout=0.5\n.ends\n",
                              "cell")
    with pytest.raises(LoadCapError, match="no .ends"):
        load.netlist_view(f".subckt cell clk vdd_sink vss\n{drawn}\n", "cell")
    with pytest.raises(LoadCapError, match="no subcircuit other"):
        load.netlist_view(f".subckt cell clk vdd_sink vss\n{drawn}\n.ends\n", "other")


def test_each_view_counts_its_own_devices():
    from ormer_bridge.blocks import sink_load

    size = sink_load.sizes(load_design(DESIGN), "sink_load")
    assert load.sink_devices(size, "nmos", "schematic") == (120, 12, 4)
    assert load.sink_devices(size, "pmos", "schematic") == (260, 26, 4)
    assert load.sink_devices(size, "nmos", "extracted") == (10, 1, 48)
    assert load.sink_devices(size, "pmos", "extracted") == (10, 1, 104)
    with pytest.raises(LoadCapError, match="view 'layout' is not one of schematic, extracted"):
        load.sink_devices(size, "nmos", "layout")


def test_simulator_warnings_and_errors_fail():
    assert runner.simulator_problem("Note: No compatibility mode selected!\nq = 1e-12\n", 0) \
        is None
    for output in ("Warning: 'c.x1.c1 clk 0 ' is not a valid capacitor instance line, ignored!",
                   "Warning: 'r.x1.r1 clk 0 ' is not a valid resistor instance line, ignored!",
                   "warning: model issue on line 4"):
        assert runner.simulator_problem(f"Circuit: x\n{output}\n", 0).startswith(
            "ngspice warned")
    assert "and 1 more" in runner.simulator_problem("Warning: a\nWarning: b\n", 0)
    assert runner.simulator_problem("could not find a valid modelname\n", 0).startswith(
        "ngspice warned")
    assert runner.simulator_problem("Error: unknown subckt: x1\n", 0) == \
        "ngspice failed (Error: unknown subckt: x1)"
    assert runner.simulator_problem("", 1) == "ngspice failed (exit 1)"


def test_magic_coefficients_and_wiring(tmp_path):
    kit = load_kit("sg13g2")
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("needs the kit's Magic rules")
    coefficients = load.extraction_coefficients(pdk_path(kit.MAGIC_EXTRACT_TECH))
    assert coefficients["allm5"] == (7.136, 27.527)
    assert coefficients["allm2"] == (18.180, 34.798)

    class Drawn:
        clk_boxes = {"metal5": [Box(0, 0, 10000, 2000), Box(5000, 0, 15000, 2000)]}

    # 30 um2 and 34 um of edge, after the overlap is merged
    expected = (30 * 7.136 + 34 * 27.527) / 1000
    assert load.wiring_capacitance(Drawn, kit) == pytest.approx(expected)
    with pytest.raises(LoadCapError, match="do not exist"):
        load.extraction_coefficients(tmp_path / "none.tech")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("variants ()\n defaultareacap allm2 metal2 18.18\n")
    with pytest.raises(LoadCapError, match="no nominal area or fringe capacitance for allm2"):
        load.extraction_coefficients(garbled)
    garbled.write_text("variants ()\n defaultareacap allm2 metal2 18.1x\n")
    with pytest.raises(LoadCapError, match="unreadable value"):
        load.extraction_coefficients(garbled)


@needs_ngspice
def test_known_capacitance_is_measured_within_two_percent(tmp_path):
    value = load.measure(CASES, "rc_load", "typical", tmp_path)
    assert value == pytest.approx(2.5, rel=0.02)
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


@needs_ngspice
def test_load_below_the_minimum_fails(tmp_path):
    value = load.measure(CASES, "rc_small", "typical", tmp_path)
    assert value == pytest.approx(1.5, rel=0.02)
    with pytest.raises(LoadCapError, match="below the minimum of 2 pF"):
        load.check(value)


@needs_ngspice
def test_netlist_without_a_kit_device_fails_before_simulation(tmp_path, capsys):
    assert run(CASES, tmp_path, "--cell", "rc_load") == 1
    assert "rc_load holds no kit MOS device" in capsys.readouterr().err
    assert not (tmp_path / "load_cap.sp").exists()


@needs_ngspice
def test_intact_schematic_is_within_its_window(tmp_path, capsys):
    assert run(SCHEMATIC, tmp_path) == 0
    out = capsys.readouterr().out
    assert "view = schematic" in out
    assert "hand_wiring_pf = 0.0000" in out
    assert "pre_layout=1" in (tmp_path / "hand" / "gate_nmos.sp").read_text()


@needs_ngspice
@pytest.mark.parametrize("view, netlist", [("schematic", SCHEMATIC), ("extracted", EXTRACTED)])
def test_one_missing_sink_nmos_fails(tmp_path, capsys, view, netlist):
    text, removed = damaged_load.without_sink_nmos(built(netlist))
    assert len(removed) == (1 if view == "schematic" else 12)
    damaged = tmp_path / "sink_load.spice"
    damaged.write_text(text)
    assert run(damaged, tmp_path / "run", "--view", view) == 1
    captured = capsys.readouterr()
    assert f"view = {view}" in captured.out
    assert "from the hand estimate" in captured.err
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(printed["load_from_hand_pct"]) < -100 * load.HAND_TOLERANCE


@needs_ngspice
def test_capacitor_without_a_value_fails_on_the_warning(tmp_path, capsys):
    damaged = tmp_path / "sink_load.spice"
    damaged.write_text(damaged_load.with_extra_line(built(SCHEMATIC), "Cextra clk vss"))
    assert run(damaged, tmp_path / "run") == 1
    assert "ngspice warned" in capsys.readouterr().err
    assert "is not a valid capacitor instance line" in (tmp_path / "run" / "load_cap.log").read_text()


@needs_ngspice
def test_unknown_model_fails(tmp_path, capsys):
    text, name = damaged_load.with_model_renamed(built(SCHEMATIC), "sg13_lv_nmos", "sg13_lv_nmosx")
    damaged = tmp_path / "sink_load.spice"
    damaged.write_text(text)
    assert run(damaged, tmp_path / "run") == 1
    assert f"unknown subckt: xload.{name.lower()}" in capsys.readouterr().err.lower()
    damaged.write_text(damaged_load.with_extra_line(
        built(SCHEMATIC), "M1 vss clk vss vss nomodel w=1u l=0.13u"))
    assert run(damaged, tmp_path / "run") == 1
    assert "could not find a valid modelname" in (tmp_path / "run" / "load_cap.log").read_text()


@needs_ngspice
def test_ngspice_error_fails(tmp_path):
    with pytest.raises(LoadCapError, match="ngspice failed .*unknown subckt"):
        load.measure(CASES, "rc_broken", "typical", tmp_path)
    assert (tmp_path / "load_cap.log").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("needs the kit's .spiceinit")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LoadCapError, match="ngspice is not on PATH"):
        load.measure(CASES, "rc_load", "typical", tmp_path)


def test_hand_estimate_from_a_missing_design_fails(tmp_path, capsys):
    assert load.main(["--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path),
                          "--design", str(tmp_path / "none.toml")]) == 1
    assert "none.toml does not exist" in capsys.readouterr().err


def test_hand_estimate_of_another_cell_fails(tmp_path):
    with pytest.raises(LoadCapError, match="has no sink_load cell named inverter"):
        load.hand_estimate(load_design(DESIGN), "schematic", "inverter", folder=tmp_path)
