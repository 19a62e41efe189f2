import os
import shutil
from pathlib import Path

import pytest

from ormer_bridge.benches import spiral_model
from ormer_bridge.benches.spiral_model import BenchError
from ormer_bridge.models import spiral as model

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sg13g2" / "primitives.toml"
INTACT = (Path(__file__).parent / "cases" / "spiral_composed.spice").read_text()
LIBRARIES = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
WINDING_LA = "Cwinding_la LA vss 1.5888e-13\n"
WINDING_LB = "Cwinding_lb LB vss 1.5888e-13\n"
INSTANCE = "XL1 LA LB vss inductor2 w=7.071u s=2.121u d=321.858u nr_r=1 cox=0\n"


@pytest.fixture(scope="module")
def model_file(tmp_path_factory):
    out = tmp_path_factory.mktemp("model")
    assert model.main([str(DESIGN), str(out)]) == 0
    return out / "models" / "inductor2.spice"


@pytest.fixture
def cell(tmp_path, model_file):
    """Simulate a spiral netlist as sign-off gives it, at the typical corner."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = tmp_path / "header.spice"
    header.write_text(f"* typical\n.lib {LIBRARIES / 'cornerRES.lib'} res_typ\n"
                      f".lib {LIBRARIES / 'cornerCAP.lib'} cap_typ\n.temp 27\n"
                      f'.include "{model_file}"\n')

    def simulate(text):
        netlist = tmp_path / "cells.spice"
        netlist.write_text(text)
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        return spiral_model.measure_cell(header, netlist, "spiral", folder)

    return simulate


def values(r_cell=4.39, r_instance=4.39, c_instance=0.0, c_oxide=275e-15,
           c_beside_la=159e-15, c_beside_lb=159e-15):
    return {"r_cell": r_cell, "r_instance": r_instance, "c_cell": c_instance + c_beside_la
            + c_beside_lb, "c_instance": c_instance, "c_oxide": c_oxide, "c_beside_la": c_beside_la,
            "c_beside_lb": c_beside_lb}


# The netlist as composed

def test_intact_cell_gives_its_own_resistance_and_magic_capacitance(cell):
    spiral, figures = cell(INTACT)
    assert spiral.instance[0] == "XL1"
    assert figures["r_cell"] == pytest.approx(4.39115, rel=1e-5)
    assert figures["c_cell"] == pytest.approx(317.76e-15, rel=1e-5)
    assert figures["c_instance"] == 0
    assert figures["c_oxide"] == pytest.approx(275.408e-15, rel=1e-4)
    assert figures["c_beside_la"] == pytest.approx(158.88e-15, rel=1e-5)
    assert figures["c_beside_lb"] == pytest.approx(158.88e-15, rel=1e-5)


def test_model_counting_the_winding_alone_passes(cell):
    text = INTACT.replace(WINDING_LA, "").replace(WINDING_LB, "").replace("cox=0", "cox=1")
    _, figures = cell(text)
    assert figures["c_cell"] == pytest.approx(275.408e-15, rel=1e-4)


# Damage to the netlist

@pytest.mark.parametrize("text, message", [
    (INTACT.replace(INSTANCE, ""), "holds 0 inductor2 instances"),
    (INTACT.replace(INSTANCE, "XL1 LA LB vss inductor2 w=7.071u s=2.121u\n"), "has no d, nr_r"),
    (INTACT.replace(INSTANCE, "* " + INSTANCE), "holds 0 inductor2 instances"),
    (INTACT.replace("cox=0", "cox=1"), "counted twice"),
    (INTACT.replace(" cox=0", ""), "counted twice"),
    (INTACT.replace("cox=0", "cox=0.5"), "neither none nor all"),
    (INTACT.replace(WINDING_LA, "").replace(WINDING_LB, ""), "missing at LA and LB"),
    (INTACT.replace(WINDING_LA, ""), "at LA is missing"),
    (INTACT.replace(WINDING_LB, ""), "at LB is missing"),
    (INTACT.replace(WINDING_LA, WINDING_LA + WINDING_LA.replace("la ", "la2 ")),
     "at LA is counted more than once"),
    (INTACT.replace(WINDING_LB, WINDING_LB + WINDING_LB.replace("lb ", "lb2 ")),
     "at LB is counted more than once"),
    (INTACT.replace(INSTANCE, INSTANCE + "Rshort LA LB 100\n"), "differs from its inductor2"),
    (INTACT.replace("XL1 LA LB vss", "XL1 LB LA vss"), "joins lb la vss"),
    (INTACT.replace("XL1 LA LB vss", "XL1 LA LA vss"), "joins la la vss"),
    (INTACT.replace("w=7.071u", "w=wide"), "w=wide, which is no positive number"),
    (INTACT.replace("d=321.858u", "d=0"), "d=0, which is no positive number"),
    (INTACT.replace("nr_r=1", "nr_r=1.5"), "nr_r=1.5, which is no whole number"),
    (INTACT.replace("cox=0", "cox=off"), "cox=off, which is no number"),
])
def test_damaged_netlist_fails(cell, text, message):
    with pytest.raises(BenchError, match=message):
        cell(text)


@pytest.mark.parametrize("text, message", [
    (INTACT.replace("1.5888e-13\nCwinding_lb", "1.5888e-13xyz\nCwinding_lb"),
     "has no value that the bench reads"),
    (INTACT.replace(WINDING_LA, "Cwinding_la LA\n"), "is not understood"),
    (INTACT.replace(WINDING_LA, "\x00\x17\x8f garbage\n"), "is not understood"),
    (INTACT.replace(WINDING_LA, ".param cwinding = 1\n"), "is not understood"),
    (INTACT.replace(".ends spiral", ""), "has no .ends"),
    (INTACT.replace(".subckt spiral LA LB vss", ".subckt spiral LA LB"), "has ports la lb"),
    (INTACT[:INTACT.index("XL1") + 30], "has no .ends"),
    ("\x89PNG\r\n\x1a\n" + "\x00" * 40, "no subcircuit spiral"),
])
def test_garbled_netlist_fails(cell, text, message):
    with pytest.raises(BenchError, match=message):
        cell(text)


# Counting the winding's capacitance, on figures alone

def test_figures_of_the_intact_cell_pass():
    spiral_model.judge(values())


@pytest.mark.parametrize("terminal, state", [("la", "missing"), ("lb", "missing")])
def test_capacitance_just_under_one_count_fails(terminal, state):
    low = 275e-15 / 2 * 0.66
    with pytest.raises(BenchError, match=f"at {terminal.upper()} is {state}"):
        spiral_model.judge(values(**{f"c_beside_{terminal}": low}))


@pytest.mark.parametrize("terminal", ["la", "lb"])
def test_capacitance_just_over_one_count_fails(terminal):
    high = 275e-15 / 2 * 1.51
    with pytest.raises(BenchError, match=f"at {terminal.upper()} is counted more than once"):
        spiral_model.judge(values(**{f"c_beside_{terminal}": high}))


@pytest.mark.parametrize("share", [0.67, 1.0, 1.5])
def test_capacitance_inside_one_count_passes(share):
    spiral_model.judge(values(c_beside_la=275e-15 / 2 * share, c_beside_lb=275e-15 / 2 * share))


@pytest.mark.parametrize("la, lb", [(0.0, 0.05 * 137.5e-15), (0.051 * 137.5e-15, 0.0)])
def test_model_counting_with_capacitors_beside_it(la, lb):
    figures = values(c_instance=275e-15, c_beside_la=la, c_beside_lb=lb)
    if max(la, lb) > 0.05 * 137.5e-15:
        with pytest.raises(BenchError, match="counted twice"):
            spiral_model.judge(figures)
    else:
        spiral_model.judge(figures)


@pytest.mark.parametrize("share", [0.02, 0.98])
def test_part_of_the_model_capacitance_fails(share):
    with pytest.raises(BenchError, match="neither none nor all"):
        spiral_model.judge(values(c_instance=275e-15 * share))


@pytest.mark.parametrize("r_cell, r_instance", [(4.39, 4.40), (4.40, 4.39)])
def test_resistance_other_than_the_instance_fails(r_cell, r_instance):
    with pytest.raises(BenchError, match="differs from its inductor2"):
        spiral_model.judge(values(r_cell=r_cell, r_instance=r_instance))
