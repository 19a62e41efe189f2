import copy
import heapq
import os
import re
import subprocess
from pathlib import Path

import pytest

from ormer_bridge.blocks import sink_load
from ormer_bridge.build import main as build_main, make_layout, make_schematic
from ormer_bridge.design import DesignError, load_design
from ormer_bridge.kits import KitError
from ormer_bridge.layout.cell import SizeError

DESIGN = "design/sg13g2/primitives.toml"


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


def changed(design, **changes):
    other = copy.deepcopy({key: value for key, value in design.items() if key != "kit_module"})
    other["kit_module"] = design["kit_module"]
    other["cells"]["sink_load"].update(changes)
    return other


def test_zero_sinks_are_refused(design):
    with pytest.raises(DesignError, match=r"\[cells.sink_load\] sinks = 0: must be at least 1"):
        sink_load.layout(changed(design, sinks=0), "sink_load")
    with pytest.raises(DesignError, match=r"\[cells.sink_load\] sinks = 0"):
        sink_load.schematic(changed(design, sinks=0), "sink_load")


def test_off_grid_sizes_are_refused(design):
    with pytest.raises(DesignError, match="nmos_width = 120.002: off the 0.005 um grid"):
        sink_load.layout(changed(design, nmos_width=120.002), "sink_load")
    with pytest.raises(DesignError, match="load_length = 0.402: off"):
        sink_load.layout(changed(design, load_length=0.402), "sink_load")
    with pytest.raises(DesignError, match="mesh_width = 2.005: must be an even number"):
        sink_load.layout(changed(design, mesh_width=2.005), "sink_load")


def test_grids_that_give_unequal_tree_paths_are_refused(design):
    with pytest.raises(SizeError, match="grid of 3 by 2 sinks"):
        sink_load.layout(changed(design, sinks=6, columns=3), "sink_load")
    with pytest.raises(SizeError, match="grid of 4 by 1 sinks"):
        sink_load.layout(changed(design, columns=4), "sink_load")
    with pytest.raises(SizeError, match="grid of 1 by 4 sinks"):
        sink_load.layout(changed(design, columns=1), "sink_load")
    with pytest.raises(SizeError, match="4 sinks do not fill rows of 3"):
        sink_load.layout(changed(design, columns=3), "sink_load")


def test_sizes_that_do_not_split_into_fingers_are_refused(design):
    with pytest.raises(SizeError, match="load nmos: total width 325.0 um is not a whole number"):
        sink_load.layout(changed(design, load_nmos_width=325.0), "sink_load")
    with pytest.raises(SizeError, match="from 0.42 um on"):
        sink_load.layout(changed(design, load_length=0.42), "sink_load")


def test_unknown_and_missing_keys_are_refused(design):
    with pytest.raises(DesignError, match=r"\[cells.sink_load\] has unknown keys: mesh_metal"):
        sink_load.layout(changed(design, mesh_metal="metal5"), "sink_load")
    other = changed(design)
    del other["cells"]["sink_load"]["mesh_width"]
    with pytest.raises(DesignError, match=r"\[cells.sink_load\] has no value for mesh_width"):
        sink_load.schematic(other, "sink_load")


def test_unknown_kit_is_refused(tmp_path, capsys):
    text = Path(DESIGN).read_text().replace('kit = "sg13g2"', 'kit = "nokit"')
    path = tmp_path / "nokit.toml"
    path.write_text(text)
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_design(path)
    assert build_main(["tcl", str(path), str(tmp_path), "--cell", "sink_load"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_tcl_holds_every_sink_and_the_ports(design):
    tcl = make_layout(design, "sink_load").tcl()
    for sinks, columns in ((4, 2), (2, 2), (8, 4)):
        cell = sink_load.layout(changed(design, sinks=sinks, columns=columns), "sink_load")
        text = cell.tcl()
        names = re.findall(r"magic::gencell \S+ (\S+)", text)
        assert len(names) == len(set(names)) == 4 * sinks
        owners = {re.match(r"x[sc]\d+", name).group(0) for name in names}
        assert owners == {f"x{part}{k}" for part in "sc" for k in range(sinks)}
        assert cell.ports == ["clk", "vdd_sink", "vss"]
        assert text.count("port make") == 3
        assert text.count("label far c metal2") == 1
    assert "port clk class input" in tcl
    assert tcl.count("magic::gencell sg13g2::sg13_lv_nmos") == 8
    assert tcl.count("magic::gencell sg13g2::sg13_lv_pmos") == 8
    assert tcl.count("l 0.4 nf 32") == 8 and tcl.count("l 0.13 nf 12") == 4


def mesh_lengths(cell, width):
    """Length along the mesh's centre lines from the clk pin to each tap centre."""
    half = width // 2
    pin = cell.clk_boxes["metal5"][-1]
    bars = cell.clk_boxes["metal5"][:-1]
    taps = [(tap.cx, tap.cy) for tap in cell.clk_boxes["metal4"]]
    segments = [((bar.x1 + half, bar.y1 + half), (bar.x2 - half, bar.y2 - half)) for bar in bars]
    points = {(pin.cx, pin.cy), *taps}
    for start, end in segments:
        points |= {start, end, ((start[0] + end[0]) // 2, (start[1] + end[1]) // 2)}
    edges = {point: [] for point in points}
    for (x1, y1), (x2, y2) in segments:
        on = sorted(p for p in points if x1 <= p[0] <= x2 and y1 <= p[1] <= y2)
        for a, b in zip(on, on[1:]):
            length = abs(a[0] - b[0]) + abs(a[1] - b[1])
            edges[a].append((b, length))
            edges[b].append((a, length))
    distance = {(pin.cx, pin.cy): 0}
    queue = [(0, (pin.cx, pin.cy))]
    while queue:
        reached, point = heapq.heappop(queue)
        for other, length in edges[point]:
            if reached + length < distance.get(other, float("inf")):
                distance[other] = reached + length
                heapq.heappush(queue, (reached + length, other))
    return [distance.get(tap) for tap in taps]


@pytest.mark.parametrize("sinks, columns", [(4, 2), (2, 1), (2, 2), (8, 2), (8, 4), (16, 4)])
def test_every_tap_is_the_same_length_from_the_pin(design, sinks, columns):
    cell = sink_load.layout(changed(design, sinks=sinks, columns=columns), "sink_load")
    lengths = mesh_lengths(cell, 2000)
    assert len(lengths) == sinks
    assert None not in lengths
    assert len(set(lengths)) == 1 and lengths[0] > 0


def test_schematic_holds_every_sink_and_its_load(design):
    text = make_schematic(design, "sink_load")
    assert ".subckt sink_load clk vdd_sink vss" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 16
    sinks = [d for d in devices if d[2] == "clk"]
    loads = [d for d in devices if d[2] != "clk"]
    assert {d[1] for d in sinks} == {f"out{k}" for k in range(4)}
    assert {d[2] for d in loads} == {f"out{k}" for k in range(4)}
    nmos = [d for d in sinks if d[5] == "sg13_lv_nmos"]
    assert [d[6:9] for d in nmos] == [["w=120u", "l=0.13u", "ng=12"]] * 4
    assert all(d[3] == d[4] == "vss" for d in nmos)
    pmos_loads = [d for d in loads if d[5] == "sg13_lv_pmos"]
    assert all(d[1] == d[3] == d[4] == "vdd_sink" for d in pmos_loads)
    assert all(d[6:9] == ["w=320u", "l=0.4u", "ng=32"] for d in pmos_loads)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit for Magic")
def test_built_cell_passes_the_ring_check(tmp_path):
    from ormer_bridge.checks import ring_check

    assert build_main(["tcl", DESIGN, str(tmp_path), "--cell", "sink_load"]) == 0
    assert build_main(["netlists", DESIGN, str(tmp_path), "--cell", "sink_load"]) == 0
    (tmp_path / "mag").mkdir()
    (tmp_path / "gds").mkdir()
    rcfile = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                    "../tcl/sink_load.tcl"], cwd=tmp_path / "mag", stdin=subprocess.DEVNULL,
                   capture_output=True, check=True)
    result = ring_check.check(tmp_path / "gds" / "sink_load.gds", "sink_load",
                              tmp_path / "cells" / "sink_load.spice", 0.36)
    assert result.ok, "\n".join(result.lines)
    assert "176 NMOS and 232 PMOS gates" in "\n".join(result.lines)
