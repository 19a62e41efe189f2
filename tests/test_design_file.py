import copy
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ormer_bridge import generators
from ormer_bridge.build import main as build_main
from ormer_bridge.design import DesignError, load_design

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sg13g2" / "primitives.toml"
DRIVER = ROOT / "design" / "sg13g2" / "clock_driver.toml"
PROJECT = tomllib.loads(DESIGN.read_text())


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def write_design(path, change=None):
    """The project's design file, altered by change(tables), written to path."""
    tables = copy.deepcopy(PROJECT)
    if change:
        change(tables)
    lines = [f"{key} = {toml_value(value)}" for key, value in tables.items()
             if not isinstance(value, dict)]
    for key, value in tables.items():
        if not isinstance(value, dict):
            continue
        named = value.items() if key == "cells" else [(None, value)]
        for name, table in named:
            lines += ["", f"[{key}.{name}]" if name else f"[{key}]"]
            lines += [f"{item} = {toml_value(entry)}" for item, entry in table.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def refusal(tmp_path, change):
    with pytest.raises(DesignError) as caught:
        load_design(write_design(tmp_path / "design.toml", change))
    return str(caught.value)


def test_the_written_project_file_loads(tmp_path):
    design = load_design(write_design(tmp_path / "design.toml"))
    assert list(design["cells"]) == list(PROJECT["cells"])


# Unknown and missing keys

def test_unknown_top_level_key_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables.update(guardring={"width": 0.36}))
    assert "unknown top-level keys: guardring" in message


def test_unknown_top_level_value_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables.update(process="sg13g2"))
    assert "unknown top-level keys: process" in message


def test_unknown_guard_ring_key_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["guard_ring"].update(contact_pich=0.36))
    assert "[guard_ring] has unknown keys: contact_pich" in message


def test_unknown_cell_key_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["inverter"].update(group=5))
    assert "[cells.inverter] has unknown keys: group" in message


def test_missing_cell_key_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["spiral"].pop("slot"))
    assert "[cells.spiral] has no value for slot" in message


def test_missing_guard_ring_key_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["guard_ring"].pop("device_gap"))
    assert "[guard_ring] has no value for device_gap" in message


def test_missing_guard_ring_table_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables.pop("guard_ring"))
    assert "no [guard_ring] table, which inverter, inverter_unit" in message


def test_missing_generator_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["decap_array"].pop("generator"))
    assert "[cells.decap_array] has no generator" in message


def test_unknown_generator_is_refused(tmp_path):
    def change(tables):
        tables["cells"]["decap_array"]["generator"] = "decap"

    assert "[cells.decap_array] generator: unknown generator 'decap'" in refusal(tmp_path, change)


# Types

def test_boolean_count_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["inverter"].update(groups=True))
    assert "[cells.inverter] groups = True: a count must be a whole number, not a boolean" in message


def test_fractional_count_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["inverter"].update(groups=5.0))
    assert "[cells.inverter] groups = 5.0: a count must be a whole number, not a fraction" in message


def test_string_count_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["spiral"].update(turns="4"))
    assert "[cells.spiral] turns = '4': a count must be a whole number, not a string" in message


def test_string_length_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["spiral"].update(width="10"))
    assert "[cells.spiral] width = '10': a length in um must be a number, not a string" in message


def test_boolean_length_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["guard_ring"].update(width=True))
    assert "[guard_ring] width = True: a length in um must be a number, not a boolean" in message


def test_unknown_choice_is_refused(tmp_path):
    def change(tables):
        tables["cells"]["inverter"]["strap_metal"] = "metal7"

    assert "[cells.inverter] strap_metal = 'metal7': must be one of" in refusal(tmp_path, change)


def test_bad_net_name_is_refused(tmp_path):
    def change(tables):
        tables["cells"]["guard_ring_n"]["port"] = "1vss"

    assert "[cells.guard_ring_n] port = '1vss': must be a net name" in refusal(tmp_path, change)


def test_off_grid_and_odd_lengths_are_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["inverter"].update(nmos_width=125.002))
    assert "[cells.inverter] nmos_width = 125.002: off the 0.005 um grid" in message
    message = refusal(tmp_path, lambda tables: tables["guard_ring"].update(width=0.365))
    assert "[guard_ring] width = 0.365: must be an even number of 0.005 um grid steps" in message


def test_length_below_its_rule_is_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables["cells"]["spiral"].update(space=1.995))
    assert "[cells.spiral] space = 1.995: below TM2.b (2 um)" in message


def test_message_names_the_file(tmp_path):
    path = write_design(tmp_path / "named.toml", lambda tables: tables["cells"]["inverter"].update(groups=0))
    with pytest.raises(DesignError, match=f"{path}: \\[cells.inverter\\] groups = 0: must be at least 1"):
        load_design(path)


# Through build.py

def build(tmp_path, what, change):
    path = write_design(tmp_path / "design.toml", change)
    out = tmp_path / "out"
    return build_main([what, str(path), str(out)]), out


def test_netlists_refuse_an_off_grid_width(tmp_path, capsys):
    code, out = build(tmp_path, "netlists",
                      lambda tables: tables["cells"]["inverter_unit"].update(pmos_width=2.302))
    assert code == 2
    assert "[cells.inverter_unit] pmos_width = 2.302: off the 0.005 um grid" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("what", ["tcl", "netlists", "cells"])
def test_every_command_refuses_an_unknown_key(tmp_path, capsys, what):
    code, _ = build(tmp_path, what, lambda tables: tables["cells"]["spiral"].update(turn=4))
    assert code == 2
    assert "[cells.spiral] has unknown keys: turn" in capsys.readouterr().err


def test_netlists_refuse_what_only_the_layout_checks(tmp_path, capsys):
    # The strip space is checked where the shield is drawn, which netlists also do.
    code, out = build(tmp_path, "netlists",
                      lambda tables: tables["cells"]["spiral"].update(strip_pitch=1.175))
    assert code == 2
    assert "cell spiral: shield: strip space 0.175 um" in capsys.readouterr().err
    assert not out.exists()


def test_a_refused_cell_leaves_no_file_of_any_cell(tmp_path, capsys):
    # The last cell fails only when drawn; no cell before it may be written.
    code, out = build(tmp_path, "tcl", lambda tables: tables["cells"]["sink_load"].update(columns=3))
    assert code == 2
    assert "4 sinks do not fill rows of 3" in capsys.readouterr().err
    assert not out.exists()


# The registry

def test_every_generator_gives_a_table_a_layout_and_a_schematic():
    designs = [load_design(DESIGN), load_design(DRIVER)]
    used = {table["generator"] for design in designs for table in design["cells"].values()}
    assert used == set(generators.names())
    for design in designs:
        for name, table in design["cells"].items():
            module = generators.generator(table["generator"])
            assert {parameter.key for parameter in module.PARAMETERS} == set(table) - {"generator"}
            if module.layout is None:
                with pytest.raises(DesignError, match=f"cell {name}: .* draws no layout yet"):
                    generators.layout_of(design, name)
            else:
                assert module.layout(design, name).name == name
            assert f".subckt {name} " in module.schematic(design, name)


def test_build_renders_the_driver_cells_and_refuses_their_layout(tmp_path, capsys):
    out = tmp_path / "build"
    assert build_main(["netlists", str(DRIVER), str(out)]) == 0
    for name in ("clock_driver", "reference_chain", "matched_chain"):
        assert f".subckt {name} " in (out / "cells" / f"{name}.spice").read_text()
    model = (out / "models" / "clock_driver" / "inductor2.spice").read_text()
    assert ".subckt inductor2 LA LB SUB" in model
    for stage in ("tcl", "marks", "rings"):
        assert build_main([stage, str(DRIVER), str(tmp_path / stage)]) == 2
        assert "cell clock_driver: generator clock_driver draws no layout yet" in \
            capsys.readouterr().err
        assert not (tmp_path / stage).exists()


def test_tables_of_a_generator_not_in_the_file_are_refused(tmp_path):
    message = refusal(tmp_path, lambda tables: tables.update(driver={"s1": [1.0, 2.3]}))
    assert "unknown top-level keys: driver" in message


def test_driver_cell_table_is_checked(tmp_path):
    text = DRIVER.read_text()
    for old, new, message in (('arrangement = "simplified"', 'arrangement = "resonant"',
                               "arrangement = 'resonant': must be one of 'zvs', 'simplified'"),
                              ('arrangement = "simplified"', 'arrangment = "simplified"',
                               r"\[cells.clock_driver\] has unknown keys: arrangment"),
                              ("[reference_chain.per_um]", "[reference_chains.per_um]",
                               "unknown top-level keys: reference_chains")):
        assert old in text
        path = tmp_path / "driver.toml"
        path.write_text(text.replace(old, new))
        with pytest.raises(DesignError, match=message):
            load_design(path)


def test_build_names_no_generator():
    text = (ROOT / "ormer_bridge" / "build.py").read_text()
    for name in generators.names():
        assert f'"{name}"' not in text


@pytest.mark.parametrize("table, key, value, message", [
    ("guard_ring", "device_gap", 0.205, r"below Act.b and pSD.d + pSD.c1 (0.21 um)"),
    ("spiral", "strip_width", 0.15, "below M1.a (0.16 um)"),
    ("spiral", "slot", 0.125, "below M1.b over sqrt(2) (0.128 um)"),
    ("spiral", "ring_width", 0.37, "below Cnt.a + 2 Cnt.b - 2 Cnt.c (0.38 um)"),
])
def test_design_file_past_a_generator_rule_is_refused(tmp_path, table, key, value, message):
    def change(tables):
        (tables[table] if table == "guard_ring" else tables["cells"][table])[key] = value

    where = "[guard_ring]" if table == "guard_ring" else f"[cells.{table}]"
    assert f"{where} {key} = {value}: {message}" in refusal(tmp_path, change)


def test_refused_make_stages_leave_no_earlier_output(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "ormer_bridge", tree / "ormer_bridge",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", tree)
    write_design(tree / "bad.toml", lambda tables: tables["cells"]["sink_load"].update(groups=True))
    earlier = {"gds": "inverter.gds", "mag": "inverter.mag", "tcl": "inverter.tcl",
               "cells": "inverter.spice"}
    for folder, name in earlier.items():
        (tree / "build" / folder).mkdir(parents=True)
        (tree / "build" / folder / name).write_text("from an earlier run")
    for target in ("layout", "netlists"):
        finished = subprocess.run(["make", "-o", "build/venv/.done", target,
                                   f"PYTHON={sys.executable}", "DESIGN_SG13G2=bad.toml"],
                                  cwd=tree, capture_output=True, text=True)
        assert finished.returncode != 0
        assert "[cells.sink_load] groups = True" in finished.stderr
    assert sorted(path.name for path in (tree / "build").iterdir()) == []
