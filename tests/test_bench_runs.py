import os
import shutil
from pathlib import Path

import pytest

from ormer_bridge.benches import contract, decks, gating, restart, runner, steady
from ormer_bridge.benches import waveform as wave
from ormer_bridge.benches.reader import read_settings, read_table
from ormer_bridge.blocks import clock_driver, sink_load
from ormer_bridge.design import load_design
from ormer_bridge.benches import load

needs_ngspice = pytest.mark.skipif(
    shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
    reason="needs ngspice and the kit's models")

PERIOD = 500e-12
VDD = 1.2


def square_deck(lines, vectors, edge=25e-12):
    return "\n".join(["* ideal square wave", *lines,
                      f"Vsrc src 0 pulse(0 {VDD} 10p {edge:g} {edge:g} {PERIOD / 2 - edge:g} {PERIOD:g})",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran 0.5p {8 * PERIOD:g} 0 1p", f"wrdata run.dat {vectors}",
                      ".endc", ".end", ""])


@needs_ngspice
def test_power_of_a_capacitor_is_c_v2_f(tmp_path):
    # 1 pF through 25 ohm settles within each half-period, and the edges are far shorter
    # than RC, so the source gives C V^2 f
    (tmp_path / "rc.sp").write_text(square_deck(["R1 src node 25", "C1 node 0 1p"],
                                                "v(src) i(vsrc)", edge=0.2e-12))
    runner.run(tmp_path, "rc.sp")
    data = read_table(tmp_path / "run.dat")
    start, end = wave.last_periods(data["time"], PERIOD, 4)
    power = wave.average(data["time"], -data["v(src)"] * data["i(vsrc)"], start, end)
    assert power == pytest.approx(1e-12 * VDD ** 2 / PERIOD, rel=0.01)


@needs_ngspice
def test_load_charge_agrees_with_the_load_measurement(tmp_path):
    design = load_design("design/sg13g2/primitives.toml")
    netlist = tmp_path / "sink_load.spice"
    netlist.write_text(sink_load.schematic(design, "sink_load"))
    reference = load.measure(netlist, "sink_load", "typical", tmp_path / "load_cap")

    corner = runner.corners("signoff/clock_driver.limits.toml")["typical"]
    lines = [*runner.model_lines(corner), f".include {netlist}", "Vsink vdd_sink 0 dc {vdd}",
             "Vload src clk dc 0", "Xload clk vdd_sink 0 sink_load"]
    (tmp_path / "load.sp").write_text(square_deck(lines, "v(clk) i(vload)"))
    runner.run(tmp_path, "load.sp")
    data = read_table(tmp_path / "run.dat")
    time = data["time"]
    start, end = wave.last_periods(time, PERIOD, 4)
    edges = wave.crossings(time, data["v(clk)"], VDD / 2)
    value = wave.switched_capacitance(time, data["i(vload)"], edges, PERIOD, start, end, VDD)
    assert value * 1e12 == pytest.approx(reference, rel=0.01)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The driver's cells, L_F model and decks, rendered into a folder of their own."""
    out = tmp_path_factory.mktemp("build")
    assert clock_driver.main(["design/sg13g2/clock_driver.toml", str(out)]) == 0
    primitives = load_design("design/sg13g2/primitives.toml")
    (out / "cells" / "sink_load.spice").write_text(sink_load.schematic(primitives, "sink_load"))
    decks.write(load_design("design/sg13g2/clock_driver.toml"), out)
    return out


@needs_ngspice
def test_steady_deck_runs_by_hand_at_typical(built):
    folder = Path(built, "benches", "hand", "steady-typical")
    runner.run(folder, "deck.sp")
    values = steady.figures(read_table(folder / "steady.dat"),
                            read_settings(folder / "steady.settings", steady.SETTINGS))
    assert values["edge_errors"] == 0
    assert values["load_pf"] > 2.0
    assert 0 < values["header_drop_mv"] < 50
    assert values["rise_ps"] < 100 and values["fall_ps"] < 100


@needs_ngspice
def test_per_um_values_of_the_design_are_the_devices_run(tmp_path):
    from ormer_bridge.benches import devices

    design = load_design("design/sg13g2/clock_driver.toml")
    measured = devices.measure(design, "typical", tmp_path)
    for name, value in design["reference_chain"]["per_um"].items():
        assert measured[name] == pytest.approx(value, rel=0.005), name


def run_short(built, bench, text):
    """A short deck of a bench, beside the full one, run by hand at typical."""
    (built / "benches" / f"{bench}_short.sp").write_text(text)
    corner = runner.corners("signoff/clock_driver.limits.toml")["typical"]
    folder = decks.hand_wrapper(f"{bench}_short", "typical", corner, built)
    runner.run(folder, "deck.sp")
    return folder


@needs_ngspice
def test_gating_deck_runs_one_phase_at_typical(built):
    design = load_design("design/sg13g2/clock_driver.toml")
    folder = run_short(built, "gating", decks.gating_deck(design, phases=[120]))
    phases, values = gating.figures(folder)
    assert phases[0]["phase_ps"] == pytest.approx(120, abs=1)
    # the stopped current is a leakage, and clk settles inside the window
    assert 0 < values["stopped_ua"] < 1000
    assert values["settle_ns"] < design["benches"]["gating"]["window_periods"] * 0.5


@needs_ngspice
def test_restart_deck_runs_one_case_at_typical(built):
    design = load_design("design/sg13g2/clock_driver.toml")
    folder = run_short(built, "restart", decks.restart_deck(design, cases=[[0, 1]]))
    cases, values = restart.figures(folder)
    assert cases[0]["stop_periods"] == pytest.approx(1, abs=0.01)
    # the clock is back in step with clk_in by the end of the run
    assert values["tail_edge_errors"] == 0
    assert values["first_edge_cycles"] < design["benches"]["restart"]["after_periods"]


@needs_ngspice
def test_contract_deck_runs_at_typical(built):
    design = load_design("design/sg13g2/clock_driver.toml")
    folder = run_short(built, "contract", decks.contract_deck(design))
    values = contract.figures(folder)
    # with clk_in static and stop low the supply lies across L_F
    assert values["frozen_ma"] > 10
    assert values["powerup_clk_peak_frac"] < 1
