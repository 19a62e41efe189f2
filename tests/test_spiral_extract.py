import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from cases import spiral_wires
from ormer_bridge.kits import load_kit
from ormer_bridge.benches import spiral_model
from ormer_bridge.extract import spiral_extract
from ormer_bridge.extract.spiral_extract import ExtractionError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sg13g2" / "primitives.toml"
KIT = load_kit("sg13g2")
PDK_ROOT = os.environ.get("PDK_ROOT", "")
MAGIC_TECH = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")
CORNER_RES = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerRES.lib")

STAND_IN = """\
.subckt inductor2 LA LB SUB w=1u s=1u d=1u nr_r=1 cox=1
Lstand LA mid 8n
Rstand mid LB 4 tc1=0.0038
Cstand_la LA SUB {cox * 70f}
Cstand_lb LB SUB {cox * 70f}
.ends inductor2
"""
SPIRAL_NETLIST = """\
* the spiral cell as sign-off simulates it
.subckt spiral la lb vss
Cwinding_la la vss 100f
Cwinding_lb lb vss 100f
XL1 la lb vss inductor2 w=7.071u s=2.121u d=321.858u nr_r=1 cox=0
.ends spiral
"""


@pytest.fixture(scope="module")
def spiral_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("spiral_build")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    build = [sys.executable, "-m", "ormer_bridge.build"]
    subprocess.run(build + ["tcl", str(DESIGN), str(out), "--cell", "spiral"], cwd=ROOT,
                   env=environment, check=True)
    (out / "mag").mkdir()
    (out / "gds").mkdir()
    rcfile = Path(PDK_ROOT, KIT.MAGICRC)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "../tcl/spiral.tcl"],
                   cwd=out / "mag", stdin=subprocess.DEVNULL, capture_output=True, check=True)
    subprocess.run(build + ["marks", str(DESIGN), str(out), "--cell", "spiral"], cwd=ROOT,
                   env=environment, check=True)
    gds = out / "gds" / "spiral.gds"
    assert gds.is_file()
    return gds


def ngspice_resistance(tmp_path, resistors, node_a, node_b):
    deck = ["* resistor network between two nodes"]
    deck += [f"R{index} {a} {b} {ohm!r}" for index, (a, b, ohm) in enumerate(resistors)]
    deck += [f"Vdrive {node_a} 0 dc 1", f"Vsink {node_b} 0 dc 0",
             ".control", "set numdgt=12", "op", "let r_network = -1 / i(vdrive)",
             "print r_network", ".endc", ".end", ""]
    (tmp_path / "network.sp").write_text("\n".join(deck))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    completed = subprocess.run(["ngspice", "-b", "network.sp"], cwd=tmp_path, capture_output=True,
                               text=True, stdin=subprocess.DEVNULL, check=True)
    match = re.search(r"^r_network = (\S+)$", completed.stdout, re.MULTILINE)
    assert match, completed.stdout + completed.stderr
    return float(match.group(1))


# Network reduction

BRIDGE = [("la", "n1", 3.0), ("la", "n2", 5.0), ("n1", "n2", 7.0), ("n1", "lb", 11.0),
          ("n2", "lb", 2.0), ("lb", "stub", 100.0)]


def test_reduction_of_an_unbalanced_bridge_matches_hand_and_ngspice(tmp_path):
    # By hand: la at 1 V, lb at 0; node equations for n1 and n2
    #   (1/3 + 1/7 + 1/11) v1 - v2 / 7 = 1/3,  -v1 / 7 + (1/5 + 1/7 + 1/2) v2 = 1/5
    # give v1 = 0.676441 and v2 = 0.351939, so I = (1 - v1)/3 + (1 - v2)/5 = 0.237465 A.
    expected = 1 / ((1 - 0.676441) / 3 + (1 - 0.351939) / 5)
    reduced = spiral_extract.reduce_network(BRIDGE, "la", "lb")
    assert reduced == pytest.approx(expected, rel=1e-4)
    assert reduced == pytest.approx(ngspice_resistance(tmp_path, BRIDGE, "la", "lb"), rel=1e-9)
    assert spiral_extract.reduce_network(BRIDGE, "lb", "la") == pytest.approx(reduced, rel=1e-12)


def test_reduction_of_the_spiral_network_matches_ngspice(tmp_path, spiral_gds):
    winding = tmp_path / "winding.gds"
    spiral_extract.write_winding_copy(KIT, spiral_gds, "spiral", winding)
    network = spiral_extract.magic_network(KIT, winding, "spiral", "typical", tmp_path / "r")
    reduced = spiral_extract.reduce_network(network.resistors, "la", "lb")
    assert len(network.resistors) > 1000
    assert reduced == pytest.approx(
        ngspice_resistance(tmp_path, network.resistors, "la", "lb"), rel=1e-6)


def test_disconnected_terminals_fail():
    with pytest.raises(ExtractionError, match="not connected"):
        spiral_extract.reduce_network([("la", "n1", 1.0), ("lb", "n2", 1.0)], "la", "lb")


def test_missing_terminal_node_fails():
    with pytest.raises(ExtractionError, match="no node lb"):
        spiral_extract.reduce_network([("la", "n1", 1.0)], "la", "lb")


# Parsing Magic's output

GOOD_NETWORK = """\
scale 1000 1 0.5
rnode "la" 0 0 0 0 0
rnode "lb" 0 0 49800 1000 0
resist "la" "lb" 0.2739
"""


def test_network_file_is_read():
    network = spiral_extract.parse_res_ext(GOOD_NETWORK)
    assert network.resistors == [("la", "lb", 0.2739)]
    assert network.nodes == {"la": (0, 0), "lb": (49800, 1000)}


@pytest.mark.parametrize("line", [
    'resist "la" "lb" abc',
    'resist "la" "lb" -0.5',
    'resist "la" "lb" 0',
    'resist la lb 0.2739',
    'resist "la" "lb"',
    'device nfet "la" "lb" 1 2',
    "rnode \"la\" 0 0 x 0 0",
])
def test_garbled_network_line_fails(line):
    with pytest.raises(ExtractionError, match="not understood"):
        spiral_extract.parse_res_ext(GOOD_NETWORK + line + "\n")


def test_capacitance_netlist_is_read():
    text = ("* SPICE3 file created from spiral.ext\n\n"
            "C0 lb vss 0.1378p\nC1 lb sub 50.7f **FLOATING\n")
    assert spiral_extract.parse_capacitors(text) == [("lb", "vss", pytest.approx(1.378e-13)),
                                                     ("lb", "sub", pytest.approx(5.07e-14))]


@pytest.mark.parametrize("line", ["C0 lb vss", "C0 lb vss 12x", "R0 lb vss 3", "X0 a b c d",
                                  "C0 lb vss 1f extra"])
def test_garbled_capacitance_line_fails(line):
    with pytest.raises(ExtractionError, match="not understood"):
        spiral_extract.parse_capacitors(f"* ext2spice\nC9 lb vss 1f\n{line}\n")


# extresist

def test_extresist_counts_the_squares_of_a_straight_wire(tmp_path):
    gds = spiral_wires.straight(tmp_path / "wire.gds")
    result = spiral_extract.extresist_resistance(gds, "wire", "typical", tmp_path / "r", KIT)
    # from the port's centre (x = 1) to the label of lb (x = 249), 10 um wide
    assert result.ohm == pytest.approx(0.011 * 248 / 10, rel=0.01)


def test_extresist_and_polygons_agree_on_a_manhattan_bend_with_vias(tmp_path):
    gds = spiral_wires.bend_with_underpass(tmp_path / "bend.gds", two_ports=True)
    magic = spiral_extract.extresist_resistance(gds, "wire", "typical", tmp_path / "r", KIT)
    polygons = spiral_extract.polygon_resistance(gds, "wire", "typical", KIT)
    assert magic.ohm == pytest.approx(polygons.ohm, rel=0.02)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="Magic's extresist takes each tile's current along its longer "
                   "spread of breakpoints, and the 45 degree sides are cut into thin "
                   "tiles, so it reads about three times the drawn resistance "
                   "(13.1 against 4.33 ohm at typical)")
def test_extresist_and_polygons_agree_on_the_spiral(tmp_path, spiral_gds):
    magic = spiral_extract.extresist_resistance(spiral_gds, "spiral", "typical", tmp_path / "r",
                                                KIT)
    polygons = spiral_extract.polygon_resistance(spiral_gds, "spiral", "typical", KIT,
                                                 pixel_um=0.5)
    assert magic.ohm == pytest.approx(polygons.ohm, rel=0.05)


def test_extresist_follows_the_style(tmp_path):
    gds = spiral_wires.straight(tmp_path / "wire.gds")
    values = {style: spiral_extract.extresist_resistance(gds, "wire", style, tmp_path / style,
                                                         KIT).ohm
              for style in ("typical", "wcs", "bcs")}
    assert values["wcs"] / values["typical"] == pytest.approx(15 / 11, rel=1e-3)
    assert values["bcs"] / values["typical"] == pytest.approx(7 / 11, rel=1e-3)


def test_shorted_ports_crash_magic_and_fail(tmp_path):
    # la and lb both as ports of one net is what crashes Magic 8.3.629's extresist
    gds = spiral_wires.bend_with_underpass(tmp_path / "bend.gds", two_ports=True)
    with pytest.raises(ExtractionError, match="crashed"):
        spiral_extract.magic_network(KIT, gds, "wire", "typical", tmp_path / "r")


def test_magic_killed_by_a_signal_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nkill -SEGV $$\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    gds = spiral_wires.two_layers(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="crashed"):
        spiral_extract.magic_resistance(gds, "wire", "typical", tmp_path / "r", KIT)
    with pytest.raises(ExtractionError, match="crashed"):
        spiral_extract.extresist_resistance(gds, "wire", "typical", tmp_path / "x", KIT)


def test_magic_past_its_time_limit_fails(tmp_path):
    gds = spiral_wires.two_layers(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="did not finish"):
        spiral_extract.magic_resistance(gds, "wire", "typical", tmp_path / "r", KIT,
                                        timeout=0.01)


def test_empty_extraction_fails(tmp_path):
    # a port and no second node: Magic writes a network without a resistor
    gds = spiral_wires.build(tmp_path / "alone.gds", top_metal2=[(0, 0, 100, 10)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10))})
    with pytest.raises(ExtractionError, match="no resistor network"):
        spiral_extract.magic_network(KIT, gds, "wire", "typical", tmp_path / "r")


def test_stale_network_in_the_folder_is_not_read(tmp_path):
    folder = tmp_path / "r"
    folder.mkdir()
    (folder / "wire.res.ext").write_text(GOOD_NETWORK)
    gds = spiral_wires.build(tmp_path / "alone.gds", top_metal2=[(0, 0, 100, 10)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10))})
    with pytest.raises(ExtractionError, match="no resistor network"):
        spiral_extract.magic_network(KIT, gds, "wire", "typical", folder)


@pytest.mark.parametrize("measure", [spiral_extract.magic_resistance,
                                     spiral_extract.magic_capacitance])
def test_scratch_folder_is_emptied_before_magic_runs(tmp_path, monkeypatch, measure):
    folder = tmp_path / "scratch"
    folder.mkdir()
    (folder / "wire.res.ext").write_text(GOOD_NETWORK)
    (folder / "wire.spice").write_text("C0 la vss 100f\n")
    (folder / "wire.ext").write_text("style ngspice()\nsubstrate \"VSUBS\" 0 0\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    gds = spiral_wires.two_layers(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="Magic set-up .*nokit.* does not exist"):
        measure(gds, "wire", "typical", folder, KIT)
    assert not {"wire.res.ext", "wire.spice", "wire.ext"} & {path.name for path in folder.iterdir()}


def test_scratch_folder_holding_the_gds_is_refused(tmp_path):
    gds = spiral_wires.straight(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="holds the input"):
        spiral_extract.magic_capacitance(gds, "wire", "typical", tmp_path, KIT)
    assert gds.is_file()


def test_missing_terminal_text_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "nolb.gds", top_metal2=[(0, 0, 100, 10)],
                             top_metal1=[(40, 0, 60, 10)], cuts=[(45, 5)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10))})
    with pytest.raises(ExtractionError, match="no text 'lb'"):
        spiral_extract.magic_resistance(gds, "wire", "typical", tmp_path / "r", KIT)


def test_missing_layer_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "novia.gds", top_metal2=[(0, 0, 100, 10)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                                   "lb": ("TopMetal2", (98, 0, 100, 10))})
    with pytest.raises(ExtractionError, match="has no TopVia2"):
        spiral_extract.magic_resistance(gds, "wire", "typical", tmp_path / "r", KIT)
    with pytest.raises(ExtractionError, match="has no TopVia2"):
        spiral_extract.polygon_resistance(gds, "wire", "typical", KIT)


def test_missing_gds_and_cell_fail(tmp_path):
    with pytest.raises(ExtractionError, match="does not exist"):
        spiral_extract.magic_resistance(tmp_path / "none.gds", "wire", "typical", tmp_path, KIT)
    gds = spiral_wires.straight(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="cell other is not in"):
        spiral_extract.magic_capacitance(gds, "other", "typical", tmp_path / "c", KIT)


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(ExtractionError, match="cannot be read"):
        spiral_extract.magic_resistance(garbled, "wire", "typical", tmp_path / "r", KIT)


@pytest.mark.parametrize("style", ["typ", "slow", ""])
def test_unknown_style_fails(tmp_path, style):
    gds = spiral_wires.straight(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="unknown extraction style"):
        spiral_extract.magic_resistance(gds, "wire", style, tmp_path / "r", KIT)


def test_kit_sheet_values_equal_magic_styles():
    text = MAGIC_TECH.read_text()
    blocks = re.split(r"^variants\s+", text, flags=re.MULTILINE)
    found = {}
    for block in blocks:
        variants = block.split("\n", 1)[0]
        for style, variant in (("typical", "()"), ("wcs", "(hrhc)"), ("bcs", "(lrlc)")):
            if variant in variants.split(","):
                metal7 = re.search(r"resist \(allm7\)/metal7\s+(\d+)", block)
                metal6 = re.search(r"resist \(allm6\)/metal6\s+(\d+)", block)
                via6 = re.search(r"contact via6\s+(\d+)", block)
                if metal7 and metal6 and via6:
                    found[style] = tuple(int(match.group(1)) / 1000 for match in
                                         (metal7, metal6, via6))
    assert set(found) == {"typical", "wcs", "bcs"}
    for style, (metal7, metal6, via6) in found.items():
        assert KIT.SHEET_RESISTANCE["TopMetal2"][style] == pytest.approx(metal7)
        assert KIT.SHEET_RESISTANCE["TopMetal1"][style] == pytest.approx(metal6)
        assert KIT.VIA_RESISTANCE["TopVia2"][style] == pytest.approx(via6)


# Magic's lumped resistance

def lumped_ext(printed=3, area=100000000, perimeter=104000, extra=""):
    # a 250 x 10 um rectangle in 5 nm units, 25 squares of the 110 mohm class
    return ("timestamp 1626491335\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\n"
            "scale 1000 1 0.5\nresistclasses 110 11\n"
            'port "la" 1 0 0 400 2000 m1\n'
            f'node "la" {printed} 120000 0 0 m1 {area} {perimeter} 0 0\n'
            'equiv "la" "lb"\n'
            'substrate "sub!" 0 0 -1073741817 -1073741817 space 0 0 0 0\n' + extra)


def test_lumped_resistance_of_a_rectangle_is_its_squares():
    assert spiral_extract.lumped_resistance(lumped_ext(), 2500.0) == pytest.approx(2750.0)


@pytest.mark.parametrize("printed", [2, 4])
def test_lumped_resistance_off_magic_own_rounding_fails(printed):
    with pytest.raises(ExtractionError, match="does not round"):
        spiral_extract.lumped_resistance(lumped_ext(printed=printed), 2500.0)


@pytest.mark.parametrize("scale", [1 + 0.9e-4, 1 - 0.9e-4])
def test_lumped_area_just_inside_the_drawn_area_passes(scale):
    assert spiral_extract.lumped_resistance(lumped_ext(), 2500.0 * scale) == pytest.approx(2750.0)


@pytest.mark.parametrize("scale", [1 + 1.1e-4, 1 - 1.1e-4])
def test_lumped_area_just_past_the_drawn_area_fails(scale):
    with pytest.raises(ExtractionError, match="drawn layers cover"):
        spiral_extract.lumped_resistance(lumped_ext(), 2500.0 * scale)


def test_lumped_area_that_fits_no_rectangle_fails():
    with pytest.raises(ExtractionError, match="fit no rectangle"):
        spiral_extract.lumped_resistance(lumped_ext(area=700000000), 17500.0)


@pytest.mark.parametrize("text, message", [
    (lumped_ext().replace('equiv "la" "lb"\n', ""), "no node named lb"),
    (lumped_ext().replace('equiv "la" "lb"\n', 'node "lb" 0 1 0 0 m1 1 4 0 0\n'),
     "two nets, so the winding is open"),
    (lumped_ext(extra='node "stray" 0 1 0 0 m1 1 4 0 0\n'), "finds 2 nets"),
])
def test_lumped_net_that_is_not_one_winding_fails(text, message):
    with pytest.raises(ExtractionError, match=message):
        spiral_extract.lumped_resistance(text, 2500.0)


@pytest.mark.parametrize("text", [
    lumped_ext().replace(" 0 0\nequiv", "\nequiv"),
    lumped_ext().replace("104000", "104e3"),
    lumped_ext(extra='device mosfet sg13_lv_nmos 0 0 1 1 "la" 1 0 "lb" 1 0\n'),
    lumped_ext().replace('equiv "la" "lb"', "equiv la lb"),
])
def test_garbled_extraction_line_fails(text):
    with pytest.raises(ExtractionError, match="not understood"):
        spiral_extract.lumped_resistance(text, 2500.0)


def test_extraction_without_resistance_classes_fails():
    with pytest.raises(ExtractionError, match="no scale or no resistclasses"):
        spiral_extract.parse_ext("timestamp 1\nscale 1000 1 0.5\n")


@pytest.mark.parametrize("style, expected", [("typical", 0.011 * 10 + 0.018 * 10 + 1.1 / 4),
                                             ("wcs", 0.015 * 10 + 0.021 * 10 + 2.2 / 4),
                                             ("bcs", 0.007 * 10 + 0.015 * 10 + 0.5 / 4)])
def test_lumped_route_counts_each_layer_and_the_cuts(tmp_path, style, expected):
    gds = spiral_wires.two_layers(tmp_path / "wire.gds")
    result = spiral_extract.magic_resistance(gds, "wire", style, tmp_path / "r", KIT)
    assert result.ohm == pytest.approx(expected, rel=1e-4)
    assert "plus 4 TopVia2 cuts in parallel" in result.source


@pytest.mark.parametrize("style", ["typical", "wcs", "bcs"])
def test_lumped_route_and_polygons_agree_on_the_spiral(tmp_path, spiral_gds, style):
    lumped = spiral_extract.magic_resistance(spiral_gds, "spiral", style, tmp_path / "r", KIT)
    polygons = spiral_extract.polygon_resistance(spiral_gds, "spiral", style, KIT, pixel_um=0.5)
    assert lumped.ohm == pytest.approx(polygons.ohm, rel=0.03)


def test_lumped_route_with_both_terminals_on_one_metal_fails(tmp_path):
    gds = spiral_wires.straight(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="both on TopMetal2"):
        spiral_extract.magic_resistance(gds, "wire", "typical", tmp_path / "r", KIT)


def test_lumped_route_on_an_open_winding_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "open.gds", top_metal2=[(0, 0, 40, 10), (50, 0, 100, 10)],
                             top_metal1=[(88, 0, 188, 10)],
                             cuts=[(90.5, 1.5), (92.5, 1.5), (90.5, 3.5), (92.5, 3.5)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                                   "lb": ("TopMetal1", (186, 0, 188, 10))})
    with pytest.raises(ExtractionError, match="two nets, so the winding is open"):
        spiral_extract.magic_resistance(gds, "wire", "typical", tmp_path / "r", KIT)


def test_lumped_route_with_two_cut_arrays_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "two.gds", top_metal2=[(0, 0, 100, 10)],
                             top_metal1=[(88, 0, 188, 10), (20, 0, 30, 10)],
                             cuts=[(90.5, 1.5), (92.5, 1.5), (22.5, 1.5)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                                   "lb": ("TopMetal1", (186, 0, 188, 10))})
    with pytest.raises(ExtractionError, match="not one array"):
        spiral_extract.magic_resistance(gds, "wire", "typical", tmp_path / "r", KIT)


def fake_magic(tmp_path, monkeypatch, body):
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + body)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")


def test_magic_that_writes_no_extraction_fails(tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "echo 'Extraction style is now \"ngspice()\"'\n")
    folder = tmp_path / "r"
    folder.mkdir()
    (folder / "wire.ext").write_text(lumped_ext())
    gds = spiral_wires.two_layers(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="wrote no wire.ext"):
        spiral_extract.magic_resistance(gds, "wire", "typical", folder, KIT)


def test_command_line_prints_the_lumped_route(tmp_path, capsys):
    gds = spiral_wires.two_layers(tmp_path / "wire.gds")
    assert spiral_extract.main([str(gds), "wire", "typical", "--kit", "sg13g2",
                                "--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "r_ohm = 0.565\n" in out
    assert "source of r_ohm: Magic's lumped resistance" in out


def test_command_line_failure_is_reported(tmp_path, capsys):
    gds = spiral_wires.straight(tmp_path / "wire.gds")
    assert spiral_extract.main([str(gds), "wire", "typical", "--kit", "sg13g2",
                                "--work", str(tmp_path)]) == 1
    assert "both on TopMetal2" in capsys.readouterr().err


# extresist on the winding as drawn and turned by 45 degrees

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="every bend joins a Manhattan side to a diagonal one in either "
                   "frame, and extresist's error at the bends stays (6.05 against 4.33 ohm "
                   "at typical)")
def test_turned_route_and_polygons_agree_on_the_spiral(tmp_path, spiral_gds):
    turned = spiral_extract.turned_resistance(spiral_gds, "spiral", "typical", tmp_path / "r",
                                              KIT)
    polygons = spiral_extract.polygon_resistance(spiral_gds, "spiral", "typical", KIT,
                                                 pixel_um=0.5)
    assert turned.ohm == pytest.approx(polygons.ohm, rel=0.05)


def test_resistor_powers_add_up_to_the_resistance():
    positions = {name: (index, 0) for index, name in enumerate(["la", "n1", "n2", "lb",
                                                                   "stub"])}
    network = spiral_extract.Network(positions, BRIDGE, 5.0)
    power, middle = spiral_extract.resistor_powers(network)
    assert power.sum() == pytest.approx(spiral_extract.reduce_network(BRIDGE, "la", "lb"))
    assert power[-1] == 0
    assert middle[0].tolist() == [2.5, 0.0]


def test_resistor_powers_without_a_node_position_fail():
    network = spiral_extract.Network({"la": (0, 0), "lb": (1, 0)}, BRIDGE, 5.0)
    with pytest.raises(ExtractionError, match="no position for node n1"):
        spiral_extract.resistor_powers(network)


def test_turned_copy_is_the_winding_at_45_degrees(tmp_path):
    gds = spiral_wires.two_layers(tmp_path / "wire.gds")
    turned = tmp_path / "turned.gds"
    spiral_extract.write_turned_copy(KIT, gds, "wire", turned)
    layout = kdb.Layout()
    layout.read(str(turned))
    top = layout.top_cell()
    metal2 = kdb.Region(top.shapes(layout.find_layer(*KIT.GDS["TopMetal2"]))).merged()
    metal1 = kdb.Region(top.shapes(layout.find_layer(*KIT.GDS["TopMetal1"]))).merged()
    # The turn scales by sqrt(2), so areas double. lb's stub is an 11 um square of the
    # turned frame that reaches 1 um back over the end of TopMetal1, so 2 um2 of it overlap.
    assert metal2.area() * 1e-6 == pytest.approx(2 * 100 * 10)
    assert metal1.area() * 1e-6 == pytest.approx(2 * 100 * 10 + 11 * 11 - 2)
    assert all(abs(edge.dx()) == abs(edge.dy()) for edge in metal2.edges().each())
    texts = {shape.text.string: shape.text.position() for index in layout.layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text()}
    assert set(texts) == {"la", "lb"}
    assert not metal1.merged().interacting(
        kdb.Region(kdb.Box(texts["lb"], texts["lb"]).enlarged(1, 1))).is_empty()


def test_turned_route_on_a_winding_without_45_degree_sides_fails(tmp_path):
    gds = spiral_wires.two_layers(tmp_path / "wire.gds")
    with pytest.raises(ExtractionError, match="no 45 degree edge"):
        spiral_extract.turned_resistance(gds, "wire", "typical", tmp_path / "r", KIT)


def test_turned_copy_with_lb_inside_the_winding_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "inside.gds", top_metal2=[(0, 0, 100, 10)],
                             top_metal1=[(88, 0, 188, 10)],
                             cuts=[(90.5, 1.5), (92.5, 1.5), (90.5, 3.5), (92.5, 3.5)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                                   "lb": ("TopMetal1", (150, 0, 152, 10))})
    with pytest.raises(ExtractionError, match="touches no one side"):
        spiral_extract.write_turned_copy(KIT, gds, "wire", tmp_path / "turned.gds")


def test_diagonal_regions_of_the_spiral(spiral_gds):
    layout, cell = spiral_extract.load_flat(spiral_gds, "spiral")
    points = {"north side": (0, 150), "north-east side": (106, 106), "jog band": (140, 0),
              "east side under the band": (140, -20), "south-west side": (-106, -106),
              "west side": (-150, 0)}
    mask = spiral_extract.diagonal_mask(KIT, layout, cell,
                                        np.array(list(points.values()), float) * 1000)
    assert dict(zip(points, mask)) == {"north side": False, "north-east side": True,
                                       "jog band": True, "east side under the band": False,
                                       "south-west side": True, "west side": False}


# Resistance from the polygons

def test_polygons_give_the_squares_of_a_straight_wire(tmp_path):
    gds = spiral_wires.straight(tmp_path / "wire.gds")
    result = spiral_extract.polygon_resistance(gds, "wire", "wcs", KIT)
    # between the inner edges of the two 2 um pins
    assert result.ohm == pytest.approx(0.015 * 246 / 10, rel=1e-3)
    assert result.coarse_ohm > result.fine_ohm > result.ohm


def test_polygon_terminal_without_metal_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "offpin.gds", top_metal2=[(0, 0, 100, 10)],
                             top_metal1=[(40, 0, 60, 10)], cuts=[(45, 5)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                                   "lb": ("TopMetal2", (150, 0, 152, 10))})
    with pytest.raises(ExtractionError, match="holds no TopMetal2 pixel"):
        spiral_extract.polygon_resistance(gds, "wire", "typical", KIT)


def test_polygon_via_off_its_metal_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "offvia.gds", top_metal2=[(0, 0, 100, 10)],
                             top_metal1=[(40, 0, 60, 10)], cuts=[(45, 5), (70, 5)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                                   "lb": ("TopMetal2", (98, 0, 100, 10))})
    with pytest.raises(ExtractionError, match="not covered by both"):
        spiral_extract.polygon_resistance(gds, "wire", "typical", KIT)


def test_polygon_open_winding_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "open.gds", top_metal2=[(0, 0, 40, 10), (60, 0, 100, 10)],
                             top_metal1=[(10, 0, 20, 10)], cuts=[(15, 5)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                                   "lb": ("TopMetal2", (98, 0, 100, 10))})
    with pytest.raises(ExtractionError, match="not connected"):
        spiral_extract.polygon_resistance(gds, "wire", "typical", KIT)


# Magic's capacitance

def test_spiral_capacitance_by_style(tmp_path, spiral_gds):
    values = {}
    for style in ("typical", "wcs", "bcs"):
        result = spiral_extract.magic_capacitance(spiral_gds, "spiral", style, tmp_path / style,
                                                  KIT)
        assert result.farad == pytest.approx(sum(farad for _, _, farad in result.parts))
        assert all({first.lower(), second.lower()} & {"la", "lb"}
                   for first, second, _ in result.parts)
        values[style] = result.farad
    assert values["wcs"] > values["typical"] > values["bcs"] > 100e-15


def test_no_fill_markers_are_left_out_of_the_capacitance_copy(tmp_path, spiral_gds):
    copy = tmp_path / "shielded.gds"
    spiral_extract.write_shielded_copy(KIT, spiral_gds, "spiral", copy)
    layout = kdb.Layout()
    layout.read(str(copy))
    top = layout.top_cell()
    kept = {(layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes() if not top.shapes(index).is_empty()}
    assert not any(datatype == 23 for _, datatype in kept)
    assert {KIT.GDS["TopMetal2"], KIT.GDS["Metal1"], KIT.GDS["IND"]} <= kept


def test_capacitance_to_a_foreign_net_fails(tmp_path):
    gds = spiral_wires.build(tmp_path / "foreign.gds", top_metal2=[(0, 0, 100, 10)],
                             metal1=[(20, -5, 40, 15)],
                             pins={"la": ("TopMetal2", (0, 0, 2, 10)),
                                   "lb": ("TopMetal2", (98, 0, 100, 10)),
                                   "other": ("Metal1", (20, -5, 22, 15))})
    with pytest.raises(ExtractionError, match="net other"):
        spiral_extract.magic_capacitance(gds, "wire", "typical", tmp_path / "c", KIT)


# The spiral_model bench

@pytest.fixture
def bench(tmp_path, monkeypatch):
    model = tmp_path / "stand_in.spice"
    model.write_text(STAND_IN)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SPIRAL_NETLIST)
    folder = tmp_path / "run"
    folder.mkdir()

    def header(section, temp=125):
        path = tmp_path / f"header_{section}.spice"
        path.write_text(f"* corner\n.lib {CORNER_RES} {section}\n.temp {temp}\n"
                        f'.include "{model}"\n')
        return path

    values = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header("res_typ")),
              "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_DIR": str(folder),
              "SIGNOFF_CORNER": "typical", "SIGNOFF_TEMP": "125"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return {"header": header, "netlist": netlist, "folder": folder}


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_bench_prints_ratios_of_model_over_extraction(bench, spiral_gds, capsys):
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds)]) == 0
    out = capsys.readouterr().out
    values = figures(out)
    # the stand-in's 4 ohm carries tc1, so 4 ohm shows that .temp 125 was overridden
    assert values["r_model_ohm"] == pytest.approx(4.0, rel=1e-5)
    # the cell's 200 fF are its own capacitors; the stand-in's cox=0 adds none
    assert values["c_model_ff"] == pytest.approx(200.0, rel=1e-4)
    assert values["c_oxide_ff"] == pytest.approx(140.0, rel=1e-4)
    assert values["r_ratio"] == pytest.approx(4.0 / values["r_extracted_ohm"], rel=1e-4)
    assert values["c_ratio"] == pytest.approx(140.0 / values["c_extracted_ff"], rel=1e-4)
    assert values["c_ratio_cell"] == pytest.approx(200.0 / values["c_extracted_ff"], rel=1e-4)
    assert "measured at 27 C" in out
    assert "source of r_extracted_ohm: Magic's lumped resistance in style ngspice()" in out
    assert "source of c_extracted_ff: Magic extract in style ngspice()" in out


@pytest.mark.parametrize("top_metal2_length", [4196.0, 2600.0])
def test_bench_ratio_just_past_each_bound(bench, tmp_path, capsys, top_metal2_length):
    # A two-layer wire stands in for the spiral's layout. Against the stand-in's 4 ohm,
    # 4196 um of TopMetal2 puts r_ratio at 0.789, under the row's 0.8, and 2600 um at
    # 1.207, over its 1.2.
    gds = spiral_wires.two_layers(tmp_path / "wire.gds", cell="spiral",
                                  top_metal2_length=top_metal2_length)
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(gds)]) == 0
    values = figures(capsys.readouterr().out)
    hand = 0.011 * top_metal2_length / 10 + 0.018 * 10 + 1.1 / 4
    assert values["r_extracted_ohm"] == pytest.approx(hand, rel=1e-4)
    assert values["r_ratio"] == pytest.approx(4.0 / hand, rel=1e-4)
    assert not 0.8 <= values["r_ratio"] <= 1.2


def test_bench_with_polygon_resistance_names_it(bench, spiral_gds, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RES", "wcs")
    monkeypatch.setenv("SIGNOFF_CAP", "wcs")
    monkeypatch.setenv("SIGNOFF_HEADER", str(bench["header"]("res_wcs")))
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds),
                              "--r-from-polygons"]) == 0
    out = capsys.readouterr().out
    assert "source of r_extracted_ohm: nodal solve on the drawn polygons" in out
    assert "style ngspice(hrhc)" in out
    assert figures(out)["r_ratio"] == pytest.approx(4.0 / figures(out)["r_extracted_ohm"], rel=1e-4)


@pytest.mark.parametrize("res, section", [("wcs", "res_typ"), ("typ", "res_wcs"),
                                          ("bcs", "res_wcs")])
def test_bench_corner_mismatch_fails(bench, spiral_gds, capsys, monkeypatch, res, section):
    monkeypatch.setenv("SIGNOFF_RES", res)
    monkeypatch.setenv("SIGNOFF_CAP", res)
    monkeypatch.setenv("SIGNOFF_HEADER", str(bench["header"](section)))
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"the model follows {section}" in captured.err


def test_bench_mixed_res_and_cap_fail(bench, spiral_gds, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP", "wcs")
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds)]) == 1
    assert "$SIGNOFF_CAP is wcs" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_RES",
                                  "SIGNOFF_CAP", "SIGNOFF_DIR"])
def test_bench_missing_variable_fails(bench, spiral_gds, capsys, monkeypatch, name):
    monkeypatch.delenv(name)
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds)]) == 1
    assert f"${name} is not set" in capsys.readouterr().err


def test_bench_missing_files_fail(bench, spiral_gds, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds)]) == 1
    assert "does not exist" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bench["netlist"]))
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(tmp_path / "none.gds")]) == 1
    assert "none.gds does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("netlist, message", [
    (".subckt spiral la lb vss\nXL1 la lb vss inductor2 w=7u\n", "has no .ends"),
    (".subckt spiral la lb vss\nXL1 la lb vss inductor2 w=7u\nRbroken la\n.ends\n",
     "line 'Rbroken la' of subcircuit spiral is not understood"),
    (".subckt spiral la lb vss\nRwire la lb 4\n.ends\n", "holds 0 inductor2 instances"),
    (".subckt spiral la lb vss\nXL1 la n vss inductor2 w=7u\nXL2 n lb vss inductor2 w=7u\n.ends\n",
     "holds 2 inductor2 instances"),
    (".subckt spiral la lb\nXL1 la lb 0 inductor2\n.ends\n", "has ports la lb"),
    (".subckt other la lb vss\nXL1 la lb vss inductor2\n.ends\n", "no subcircuit spiral"),
])
def test_bench_garbled_netlist_fails(bench, spiral_gds, capsys, netlist, message):
    bench["netlist"].write_text(netlist)
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_bench_reads_a_quoted_library_path(bench, spiral_gds, capsys, monkeypatch, tmp_path):
    header = tmp_path / "quoted_header.spice"
    header.write_text(f'.lib "{CORNER_RES}" res_wcs\n.include "{tmp_path / "stand_in.spice"}"\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds)]) == 1
    assert "the model follows res_wcs" in capsys.readouterr().err


def test_bench_header_without_resistor_corner_fails(bench, spiral_gds, capsys, monkeypatch,
                                                    tmp_path):
    header = tmp_path / "bare_header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert spiral_model.main(["--kit", "sg13g2", "--gds", str(spiral_gds)]) == 1
    assert "cornerRES.lib 0 times" in capsys.readouterr().err


TEMP_27 = "Doing analysis at TEMP = 27.000000\n"
OP = "r_cell = 4.0\nr_instance = 4.0\n"
AC = ("c_cell = 2e-13\nc_instance = 0\nc_oxide = 1.4e-13\nc_beside_la = 1e-13\n"
      "c_beside_lb = 1e-13\n")


@pytest.mark.parametrize("output, message", [
    (TEMP_27 + OP + TEMP_27, "printed no c_cell"),
    (TEMP_27 + "r_cell = 4.0\n" + TEMP_27 + AC, "printed no r_instance"),
    (TEMP_27 + OP + TEMP_27 + AC.replace("c_beside_lb = 1e-13\n", ""), "printed no c_beside_lb"),
    (TEMP_27 + OP + TEMP_27 + AC + "c_oxide = 1.4e-13\n", "printed c_oxide twice"),
    (TEMP_27.replace("27", "125") + OP + TEMP_27.replace("27", "125") + AC, "not at 27 C"),
    (TEMP_27 + OP + AC, "not at 27 C twice"),
    (TEMP_27 + OP.replace("4.0", "nan") + TEMP_27 + AC, "must be positive"),
    (TEMP_27 + OP + TEMP_27 + AC.replace("c_cell = 2e-13", "c_cell = 0"), "holds no capacitance"),
    (TEMP_27 + OP + TEMP_27 + AC.replace("c_cell = 2e-13", "c_cell = -2e-13"), "must be positive"),
    (TEMP_27 + OP + TEMP_27 + AC.replace("c_instance = 0", "c_instance = -1e-15"),
     "must not be negative"),
    (TEMP_27 + OP.replace("r_cell = 4.0", "r_cell = 4.0.1") + TEMP_27 + AC, "no number"),
])
def test_unparsed_ngspice_output_fails(tmp_path, output, message):
    with pytest.raises(spiral_model.BenchError, match=message):
        spiral_model.parse_ngspice(output, tmp_path / "log")


def test_parsed_ngspice_output_reads_rounding_as_none(tmp_path):
    output = TEMP_27 + OP + TEMP_27 + AC.replace("c_instance = 0", "c_instance = 2.7e-26")
    assert spiral_model.parse_ngspice(output, tmp_path / "log")["c_instance"] == 0
