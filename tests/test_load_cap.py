import math
import os
import shutil
from pathlib import Path

import pytest

from ormer_bridge.layout.cell import Box
from ormer_bridge.measure import load_cap
from ormer_bridge.measure.load_cap import LoadCapError

CASES = Path(__file__).parent / "cases" / "rc_load.spice"
needs_ngspice = pytest.mark.skipif(
    shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
    reason="needs ngspice and the kit's models")


def printed(values):
    return "\n".join(f"{name}  =  {value} from=  0 to=  1" for name, value in values.items())


def measures(charge=2.4e-12):
    return {f"q_{edge}_{cycle}": (-charge if edge == "rise" else charge)
            for cycle, *_ in load_cap.windows() for edge in ("rise", "fall")}


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(LoadCapError, match="does not exist"):
        load_cap.measure(tmp_path / "none.spice", "sink_load", "typical", tmp_path)
    assert load_cap.main(["--netlist", str(tmp_path / "none.spice"),
                          "--run-dir", str(tmp_path)]) == 1
    assert "none.spice does not exist" in capsys.readouterr().err


def test_netlist_without_the_cell_or_with_other_ports_fails():
    text = CASES.read_text()
    with pytest.raises(LoadCapError, match="no subcircuit sink_load"):
        load_cap.subcircuit_ports(text, "sink_load")
    with pytest.raises(LoadCapError, match="rc_ports has ports clk vdd vss"):
        load_cap.subcircuit_ports(text, "rc_ports")
    assert load_cap.subcircuit_ports(text, "rc_small") == ["vss", "clk", "vdd_sink"]
    assert load_cap.subcircuit_ports(".subckt cell clk\n+ vss vdd_sink\n.ends\n", "cell") == [
        "clk", "vss", "vdd_sink"]


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(LoadCapError, match="corner 'slow' is not one of typical"):
        load_cap.measure(CASES, "rc_load", "slow", tmp_path)


def test_printed_measures_are_read():
    values = load_cap.parse_measures(printed(measures()), list(measures()))
    assert load_cap.cycle_capacitances(values, 1.2) == pytest.approx([2.0] * load_cap.MEASURED)


def test_garbled_simulator_output_fails():
    names = list(measures())
    text = printed(measures()).replace("-2.4e-12", "-2.4e-1x2", 1)
    with pytest.raises(LoadCapError, match="which is no number"):
        load_cap.parse_measures(text, names)
    with pytest.raises(LoadCapError, match="which is no number"):
        load_cap.parse_measures(printed({**measures(), names[0]: "failed"}), names)
    with pytest.raises(LoadCapError, match="ngspice printed 'q_rise_4  =  nan"):
        load_cap.parse_measures(printed({**measures(), names[0]: "nan"}), names)
    with pytest.raises(LoadCapError, match="twice"):
        load_cap.parse_measures(printed(measures()) + "\n" + printed(measures()), names)


def test_missing_simulator_output_fails():
    names = list(measures())
    with pytest.raises(LoadCapError, match="printed no q_rise_4, q_fall_4"):
        load_cap.parse_measures("", names)
    partial = {name: value for name, value in measures().items() if name != names[-1]}
    with pytest.raises(LoadCapError, match=f"printed no {names[-1]}$"):
        load_cap.parse_measures(printed(partial), names)


def test_minimum_bound():
    with pytest.raises(LoadCapError, match="load_pf = 1.99 is below the minimum of 2 pF"):
        load_cap.check(1.99)
    assert load_cap.check(2.0) == 2.0
    assert load_cap.check(2.01) == 2.01
    with pytest.raises(LoadCapError):
        load_cap.check(math.nan)


def test_unsettled_cycles_fail_in_either_order():
    for values in ([2.0, 2.0, 2.0, 2.03], [2.03, 2.0, 2.0, 2.0], [2.1, 2.05, 2.0, 2.0]):
        with pytest.raises(LoadCapError, match="has not settled"):
            load_cap.settled(values)
    assert load_cap.settled([2.0, 2.01, 2.0, 2.0]) == pytest.approx(2.0025)
    assert load_cap.settled([2.01, 2.0, 2.0, 2.0]) == pytest.approx(2.0025)
    assert load_cap.settled([2.0, 2.02]) == pytest.approx(2.01)
    assert load_cap.settled([2.02, 2.0]) == pytest.approx(2.01)
    for values in ([2.0, 2.0203], [2.0203, 2.0]):
        with pytest.raises(LoadCapError, match="differ by 1.0%"):
            load_cap.settled(values)
    with pytest.raises(LoadCapError, match="not positive"):
        load_cap.settled([-1.0, -1.0])
    with pytest.raises(LoadCapError, match="no cycle"):
        load_cap.settled([])


def test_hand_estimate_bound_in_both_directions():
    assert load_cap.compare(2.0, 2.198) == pytest.approx(0.099)
    assert load_cap.compare(2.0, 1.802) == pytest.approx(-0.099)
    for hand in (2.202, 1.798):
        with pytest.raises(LoadCapError, match="outside 10%"):
            load_cap.compare(2.0, hand)


def test_magic_coefficients_and_wiring(tmp_path):
    kit = load_cap.kit_folder() if os.environ.get("PDK_ROOT") else None
    if kit is None:
        pytest.skip("needs the kit's Magic rules")
    coefficients = load_cap.extraction_coefficients(kit / "magic" / "ihp-sg13g2-extract.tech")
    assert coefficients["allm5"] == (7.136, 27.527)
    assert coefficients["allm2"] == (18.180, 34.798)

    class Drawn:
        clk_boxes = {"metal5": [Box(0, 0, 10000, 2000), Box(5000, 0, 15000, 2000)]}

    # 30 um2 and 34 um of edge, after the overlap is merged
    expected = (30 * 7.136 + 34 * 27.527) / 1000
    assert load_cap.wiring_capacitance(Drawn, kit) == pytest.approx(expected)
    with pytest.raises(LoadCapError, match="do not exist"):
        load_cap.extraction_coefficients(tmp_path / "none.tech")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("variants ()\n defaultareacap allm2 metal2 18.18\n")
    with pytest.raises(LoadCapError, match="no nominal area or fringe capacitance for allm2"):
        load_cap.extraction_coefficients(garbled)
    garbled.write_text("variants ()\n defaultareacap allm2 metal2 18.1x\n")
    with pytest.raises(LoadCapError, match="unreadable value"):
        load_cap.extraction_coefficients(garbled)


@needs_ngspice
def test_known_capacitance_is_measured_within_two_percent(tmp_path, capsys):
    value = load_cap.measure(CASES, "rc_load", "typical", tmp_path)
    assert value == pytest.approx(2.5, rel=0.02)
    assert load_cap.main(["--netlist", str(CASES), "--cell", "rc_load", "--run-dir",
                          str(tmp_path / "cli")]) == 0
    assert capsys.readouterr().out.startswith("load_pf = 2.4")
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


@needs_ngspice
def test_load_below_the_minimum_fails(tmp_path, capsys):
    assert load_cap.main(["--netlist", str(CASES), "--cell", "rc_small", "--run-dir",
                          str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "load_pf = 1.50" in captured.out
    assert "below the minimum of 2 pF" in captured.err


@needs_ngspice
def test_ngspice_error_fails(tmp_path):
    with pytest.raises(LoadCapError, match="ngspice failed .*unknown subckt"):
        load_cap.measure(CASES, "rc_broken", "typical", tmp_path)
    assert (tmp_path / "load_cap.log").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("needs the kit's .spiceinit")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LoadCapError, match="ngspice is not on PATH"):
        load_cap.measure(CASES, "rc_load", "typical", tmp_path)


@needs_ngspice
def test_hand_estimate_from_a_missing_design_fails(tmp_path, capsys):
    assert load_cap.main(["--netlist", str(CASES), "--cell", "rc_load", "--run-dir", str(tmp_path),
                          "--hand", str(tmp_path / "none.toml")]) == 1
    assert "none.toml does not exist" in capsys.readouterr().err
