import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from ormer_bridge.build import main as build_main, make_schematic
from ormer_bridge.design import DesignError, load_design
from ormer_bridge.kits import KitError, load_kit
from ormer_bridge.layout.cell import SizeError
from ormer_bridge.layout.decap import decap_cell, layout, schematic

ROOT = Path(__file__).resolve().parent.parent
KIT = load_kit("sg13g2")
SIZES = dict(rows=2, columns=2, unit_width=10.0, unit_length=8.0, bus_width=4.0)
SECTION = ('[cells.decap]\ngenerator = "decap_array"\nrows = 2\ncolumns = 2\n'
           'unit_width = 10.0\nunit_length = 8.0\nbus_width = 4.0\n')


def decap(kit=KIT, **changes):
    return decap_cell(kit, "decap", **{**SIZES, **changes})


def kit_with(**rules):
    tables = {name: getattr(KIT, name) for name in dir(KIT) if name.isupper()}
    return SimpleNamespace(**{**tables, "RULES": {**KIT.RULES, **rules}})


def design_with(**changes):
    spec = {"generator": "decap_array", **SIZES, **changes}
    section = {key: value for key, value in spec.items() if value is not None}
    return {"kit_module": KIT, "cells": {"decap": section}}


def capacitors(text):
    """(top, bottom, model, w um, l um) of every instance line of a schematic."""
    units = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        assert len(nets) == 3 and set(values) == {"w", "l"}, f"unexpected line: {line}"
        units.append((*nets, float(values["w"].removesuffix("u")),
                      float(values["l"].removesuffix("u"))))
    return units


# Kits

def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_design_file_with_unknown_kit_is_refused(tmp_path, capsys):
    path = tmp_path / "design.toml"
    path.write_text('kit = "nokit"\n' + SECTION)
    with pytest.raises(KitError, match="nokit"):
        load_design(path)
    assert build_main(["tcl", str(path), str(tmp_path), "--cell", "decap"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_kit_without_a_needed_rule_is_refused():
    kit = kit_with()
    kit.RULES = {name: value for name, value in KIT.RULES.items() if name != "TM1.b"}
    with pytest.raises(SizeError, match="the kit table has no TM1.b"):
        decap(kit=kit)


def test_kit_without_a_cap_generator_is_refused():
    with pytest.raises(SizeError, match="no cap_cmim generator is known for kit 'nokit'"):
        devices = {key: value for key, value in KIT.DEVICES.items() if key != "cap_cmim"}
        decap(kit=SimpleNamespace(**{**vars(kit_with()), "NAME": "nokit", "DEVICES": devices}))


# Sizes

@pytest.mark.parametrize("side", ["unit_width", "unit_length"])
def test_unit_below_the_minimum_is_refused(side):
    with pytest.raises(SizeError, match="below the kit minimum of 2 um"):
        decap(**{side: 1.99})
    decap(**{side: 2.0})


def test_minimum_is_the_greater_of_the_rule_and_the_generator():
    with pytest.raises(SizeError, match="below the kit minimum of 2.5 um"):
        decap(kit=kit_with(**{"MIM.a": 2.5}), unit_width=2.49)
    decap(kit=kit_with(**{"MIM.a": 2.5}), unit_width=2.5)
    with pytest.raises(SizeError, match="below the kit minimum of 2 um"):
        decap(kit=kit_with(**{"MIM.a": 1.5}), unit_width=1.99)


def test_unit_above_the_generator_maximum_is_refused():
    with pytest.raises(SizeError, match="above the generator's maximum of 30 um"):
        decap(unit_length=30.01)
    decap(unit_length=30.0)


def test_off_grid_unit_is_refused():
    with pytest.raises(SizeError, match="off the 0.005 um grid"):
        decap(unit_width=10.003)


def test_unit_on_an_odd_grid_step_is_refused():
    with pytest.raises(SizeError, match="even number of 0.005 um grid steps"):
        decap(unit_length=8.005)
    decap(unit_length=8.01)


@pytest.mark.parametrize("value", [0, -1, 2.5, "five", True])
@pytest.mark.parametrize("key", ["rows", "columns"])
def test_bad_row_or_column_count_is_refused(key, value):
    with pytest.raises(SizeError, match=f"{key} must be a whole number of at least 1"):
        decap(**{key: value})


def test_bus_narrower_than_top_metal_minimum_is_refused():
    with pytest.raises(SizeError, match="below TM1.a"):
        decap(bus_width=1.635)
    decap(bus_width=1.64)


def test_garbled_lengths_are_refused():
    with pytest.raises(SizeError, match="unit width must be a length"):
        decap(unit_width="wide")
    with pytest.raises(SizeError, match="bus width must be a length"):
        decap(bus_width=None)


@pytest.mark.parametrize("rule, limit, what", [
    ("Mn.f", 0.6, "COLUMN_GAP"),
    ("MIM.c", 0.6, "the generator's Metal5 margin"),
    ("MIM.b", 1.2, "MIM space along a column"),
    ("TM1.b", 2.2, "TopMetal1 space across columns")])
def test_fixed_spacings_must_hold_the_kit_rules(rule, limit, what):
    with pytest.raises(SizeError, match=f"{what} of {limit:g} um does not hold"):
        decap(kit=kit_with(**{rule: limit + 0.005}))
    decap(kit=kit_with(**{rule: limit}))


def test_section_with_a_missing_or_unknown_key_is_refused():
    with pytest.raises(DesignError, match=r"\[cells.decap\] has no value for bus_width"):
        layout(design_with(bus_width=None), "decap")
    with pytest.raises(DesignError, match=r"\[cells.decap\] has unknown keys: guard"):
        schematic(design_with(guard=1), "decap")
    with pytest.raises(DesignError, match=r"\[cells.decap\] rows = 0: must be at least 1"):
        schematic(design_with(rows=0), "decap")


# Tcl and schematic

def test_two_by_two_array_places_four_units_and_both_ports():
    cell = layout(design_with(), "decap")
    lines = cell.tcl().splitlines()
    units = [line for line in lines if line.startswith("magic::gencell sg13g2::cap_cmim ")]
    assert len(units) == 4
    assert all(" w 10 l 8 " in line and " guard 0 " in line for line in units)
    assert cell.ports == ["top", "bot"]
    assert lines[lines.index("label top c metal6") + 1] == "port make 1"
    assert lines[lines.index("label bot c metal5") + 1] == "port make 2"


def test_schematic_has_one_line_per_unit_top_plate_first():
    text = schematic(design_with(columns=3), "decap")
    assert ".subckt decap top bot" in text
    assert capacitors(text) == [("top", "bot", "cap_cmim", 10.0, 8.0)] * 6
    assert "m=" not in text


# Magic

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """A 2 x 3 array drawn and extracted by Magic."""
    assert shutil.which("magic"), "magic is not on PATH"
    folder = tmp_path_factory.mktemp("decap")
    (folder / "mag").mkdir()
    (folder / "gds").mkdir()
    cell = decap(columns=3)
    extraction = "extract all\next2spice lvs\next2spice hierarchy off\next2spice\n"
    script = cell.tcl().replace("quit -noprompt", extraction + "quit -noprompt")
    (folder / "decap.tcl").write_text(script)
    rcfile = os.path.join(os.environ["PDK_ROOT"], KIT.MAGICRC)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "../decap.tcl"],
                   cwd=folder / "mag", stdin=subprocess.DEVNULL, capture_output=True, check=True)
    layout = db.Layout()
    layout.read(str(folder / "gds" / "decap.gds"))
    return layout, (folder / "mag" / "decap.spice").read_text()


def region(layout, gds):
    layer = layout.find_layer(*gds)
    assert layer is not None, f"layer {gds} is not in the GDS"
    return db.Region(layout.top_cell().begin_shapes_rec(layer)).merged()


def test_magic_draws_the_units_where_the_wiring_expects_them(drawn):
    layout, _ = drawn
    mim = sorted((box.left, box.bottom, box.right, box.top)
                 for box in (polygon.bbox() for polygon in region(layout, (36, 0)).each()))
    # plates of 11.2 x 9.2 um at a 11.8 um column pitch above the 4 um bus
    expected = sorted((x + 600, y + 600, x + 10600, y + 8600)
                      for x in (0, 11800, 23600) for y in (4000, 13200))
    assert mim == expected


def test_plates_and_straps_are_each_one_net(drawn):
    layout, _ = drawn
    assert region(layout, KIT.GDS["Metal5"]).count() == 1
    assert region(layout, KIT.GDS["TopMetal1"]).count() == 1
    vmim = region(layout, (129, 0))
    assert not vmim.is_empty() and (vmim - region(layout, (36, 0))).is_empty()


def test_magic_extracts_every_unit_between_top_and_bot(drawn):
    _, netlist = drawn
    units = capacitors(netlist)
    assert units == [("top", "bot", "cap_cmim", 10.0, 8.0)] * 6


# Sign-off cell

def model_terms():
    """Area (F/um2) and perimeter (F/um) terms of cap_cmim at typical, from the kit's models."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    corner = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ", corner, re.M | re.S | re.I)
    assert typical, "cornerCAP.lib has no cap_typ section"
    area = re.search(r"\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)\s*$", typical.group(1), re.M)
    assert area, "cap_typ sets no plain cap_carea"
    text = (models / "capacitors_mod.lib").read_text()
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", text, re.I)
    assert core and "CJ=cap_carea" in core.group(1), "cmim_core does not take CJ from cap_carea"
    perimeter = re.search(r"CJSW=([0-9.eE+-]+)", core.group(1))
    assert perimeter, "cmim_core has no CJSW"
    # The subcircuit passes w and l in um to a model whose terms are per um.
    assert re.search(r"C1 1 MINUS cmim_core l=l/sf w=w/sf scale=1", text)
    assert re.search(r"\.param sf=1E-6", text)
    return float(area.group(1)), float(perimeter.group(1))


def test_sign_off_cell_holds_50_pF_at_typical():
    design = load_design(ROOT / "design" / "sg13g2" / "primitives.toml")
    text = make_schematic(design, "decap_array")
    units = capacitors(text)
    spec = design["cells"]["decap_array"]
    assert len(units) == spec["rows"] * spec["columns"]
    assert {unit[:3] for unit in units} == {("top", "bot", "cap_cmim")}
    area, perimeter = model_terms()
    total = sum(area * w * l + 2 * perimeter * (w + l) for _, _, _, w, l in units)
    assert total >= 50e-12, f"decap_array holds {total * 1e12:.2f} pF at typical"
