"""The wiring trusts a model of where Magic's generator puts strips and gate bars; draw and compare."""

import os
import shutil
import subprocess

import klayout.db as db
import pytest

from ormer_bridge.kits import load_kit
from ormer_bridge.layout.cell import Cell
from ormer_bridge.layout.fet import place_fet

KIT = load_kit("sg13g2")
CASES = [("nmos", 5000, 130, 5), ("pmos", 5800, 130, 10), ("nmos", 1000, 130, 1),
         ("pmos", 2300, 130, 1), ("nmos", 2000, 300, 2), ("pmos", 700, 200, 3)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    assert shutil.which("magic"), "magic is not on PATH"
    folder = tmp_path_factory.mktemp("fets")
    (folder / "mag").mkdir()
    (folder / "gds").mkdir()
    cell = Cell("fets", KIT)
    fets = [place_fet(cell, KIT, f"x{index}", kind, width, length, fingers, index * 20000, 0)
            for index, (kind, width, length, fingers) in enumerate(CASES)]
    (folder / "fets.tcl").write_text(cell.tcl())
    rcfile = os.path.join(os.environ["PDK_ROOT"], KIT.MAGICRC)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "../fets.tcl"],
                   cwd=folder / "mag", stdin=subprocess.DEVNULL, capture_output=True, check=True)
    layout = db.Layout()
    layout.read(str(folder / "gds" / "fets.gds"))
    return fets, layout


@pytest.mark.parametrize("index", range(len(CASES)))
def test_generated_device_matches_the_model(drawn, index):
    fets, layout = drawn
    fet = fets[index]
    top = layout.top_cell()
    window = db.Region(db.Box(fet.box.x1 - 10, fet.box.y1 - 10, fet.box.x2 + 10, fet.box.y2 + 10))
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*KIT.GDS["Metal2"]))).merged() & window
    activ = db.Region(top.begin_shapes_rec(layout.layer(*KIT.GDS["Activ"]))) & window
    everything = db.Region()
    for layer in layout.layer_indexes():
        everything += db.Region(top.begin_shapes_rec(layer)) & window

    bbox = everything.bbox()
    assert (bbox.left, bbox.bottom, bbox.right, bbox.top) == (fet.box.x1, fet.box.y1, fet.box.x2, fet.box.y2)
    a = activ.bbox()
    assert (a.left, a.bottom, a.right, a.top) == (fet.activ.x1, fet.activ.y1, fet.activ.x2, fet.activ.y2)

    strips = sorted(p.bbox() for p in metal2.each() if p.bbox().height() > 2 * p.bbox().width())
    assert [s.center().x for s in strips] == list(fet.strips)
    for strip in strips:
        assert strip.width() == 200
        assert strip.bottom <= fet.strip_y[0] and strip.top >= fet.strip_y[1]

    bars = [p.bbox() for p in metal2.each() if p.bbox().width() > p.bbox().height()]
    assert len(bars) == 1
    bar = bars[0]
    assert (bar.left, bar.bottom, bar.right, bar.top) == (
        fet.gate_bar.x1, fet.gate_bar.y1, fet.gate_bar.x2, fet.gate_bar.y2)
