import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from cases import shield_layouts
from cases.shield_layouts import CELL, STRIPS
from ormer_bridge.checks import shield_check

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sg13g2" / "primitives.toml"
PATCH = ROOT / "tests" / "faults" / "shield_segment.patch"


@pytest.fixture
def design(tmp_path):
    return shield_layouts.design(tmp_path / "shieldtest.toml")


def run(tmp_path, design, **drawing):
    gds = shield_layouts.build(tmp_path / "shieldtest.gds", **drawing)
    return shield_check.check(gds, CELL, design, CELL)


def problems(result):
    return result.lines[1:-1]


# Strip count

def test_clean_layout_passes(tmp_path, design):
    result = run(tmp_path, design)
    assert result.ok
    assert result.lines == [
        "shieldtest: 9 strips expected in each quadrant inside a ring of inner half size 13 um "
        "([cells.shieldtest])",
        "shield_check shieldtest: PASS",
    ]


@pytest.mark.parametrize("quadrant", ["north", "east", "south", "west"])
def test_one_strip_short_fails(tmp_path, design, quadrant):
    result = run(tmp_path, design, dropped={(quadrant, 2)})
    assert not result.ok
    assert problems(result) == [f"{quadrant} quadrant: 8 strips, 9 expected from the design file"]
    assert result.lines[-1] == "shield_check shieldtest: FAIL (1 problem)"


def test_extra_strip_fails(tmp_path, design):
    result = run(tmp_path, design, extra={"east"})
    assert not result.ok
    assert problems(result) == ["east quadrant: 10 strips, 9 expected from the design file"]


@pytest.mark.parametrize("short_quadrant, long_quadrant", [("north", "south"), ("south", "north")])
def test_shortfall_and_excess_are_both_named(tmp_path, design, short_quadrant, long_quadrant):
    result = run(tmp_path, design, dropped={(short_quadrant, 0), (short_quadrant, 1)},
                 extra={long_quadrant})
    counts = {short_quadrant: 7, long_quadrant: 10}
    assert problems(result) == [
        f"{quadrant} quadrant: {counts[quadrant]} strips, 9 expected from the design file"
        for quadrant in ("north", "south")
    ]
    assert result.lines[-1] == "shield_check shieldtest: FAIL (2 problems)"


def test_generator_dropping_a_strip_does_not_move_the_expectation(tmp_path, design):
    # Every quadrant one short, as a generator with a smaller reach would draw.
    dropped = {(quadrant, 4) for quadrant in ("north", "east", "south", "west")}
    result = run(tmp_path, design, dropped=dropped)
    assert len(problems(result)) == 4
    assert all("8 strips, 9 expected" in line for line in problems(result))


def test_piece_on_a_diagonal_fails(tmp_path, design):
    result = run(tmp_path, design, diagonal=True)
    assert problems(result) == [
        "Metal1 piece at (5.200, 5.200) um lies on a diagonal, in no quadrant"
    ]


# Expected count from the design file

@pytest.mark.parametrize(
    "sizes, strips",
    [
        ({"corner_clear": 4.5}, 9),         # (13 - 4.5 - 0.5) / 2 = 4 exactly
        ({"corner_clear": 4.505}, 7),       # just past it
        ({"d_out": 1.0, "keepout": 0.1, "corner_clear": 0.25, "strip_width": 0.1,
          "strip_pitch": 0.1}, 7),          # 0.3 / 0.1, which floats floor to 2
        ({"keepout": 0}, 5),
    ],
    ids=["on_the_limit", "past_the_limit", "decimal_exact", "no_keepout"],
)
def test_expected_strip_count(tmp_path, sizes, strips):
    path = shield_layouts.design(tmp_path / "sizes.toml", **sizes)
    shield = shield_check.expected_shield(shield_check.read_sizes(path, CELL))
    assert shield.strips == strips


def test_expected_count_from_the_project_design_file():
    shield = shield_check.expected_shield(shield_check.read_sizes(DESIGN, "spiral"))
    # d_out 336, keepout 15, corner_clear 4, strip_width 1, strip_pitch 2 um
    assert shield.ring_inner == 183
    assert shield.strips == 2 * 89 + 1


# Strips on the ring

def test_strip_cut_short_of_the_ring_fails(tmp_path, design):
    result = run(tmp_path, design, short={("west", -3): 0.5})
    assert problems(result) == [
        "west quadrant: 1 of 9 strips do not reach the vss ring, first at (-10.000, -6.000) um"
    ]


def test_strip_one_database_unit_short_fails(tmp_path, design):
    result = run(tmp_path, design, short={("north", 0): 0.001})
    assert len(problems(result)) == 1
    assert problems(result)[0].startswith("north quadrant: 1 of 9 strips do not reach the vss ring")


@pytest.mark.parametrize("shortfalls", [(2.0, 0.5), (0.5, 2.0)], ids=["left_shorter", "right_shorter"])
def test_first_strip_off_the_ring_is_the_leftmost(tmp_path, design, shortfalls):
    short = {("north", -3): shortfalls[0], ("north", 2): shortfalls[1]}
    result = run(tmp_path, design, short=short)
    centre_y = (7.5 + 13.0 - shortfalls[0]) / 2
    assert problems(result) == [
        "north quadrant: 2 of 9 strips do not reach the vss ring, "
        f"first at (-6.000, {centre_y:.3f}) um"
    ]


def test_strip_ending_in_the_ring_cut_fails(tmp_path, design):
    # A cut of 7 um at the south-west corner leaves the outermost south strip half
    # on the ring, one west strip half on it and the outermost west strip off it.
    result = run(tmp_path, design, ring_cuts=(("south-west", 7.0),),
                 activ_cuts=(("south-west", 7.0),))
    assert problems(result) == [
        "south quadrant: 1 of 9 strips do not reach the vss ring, first at (-8.000, -11.250) um",
        "west quadrant: 2 of 9 strips do not reach the vss ring, first at (-11.250, -8.000) um",
    ]


def test_ring_apart_from_the_strips_fails(tmp_path, design):
    result = run(tmp_path, design, ring_offset=0.5)
    assert problems(result) == [
        f"{quadrant} quadrant: 9 of 9 strips do not reach the vss ring, first at {first} um"
        for quadrant, first in [("north", "(-8.000, 11.250)"), ("east", "(7.250, 0.000)"),
                                ("south", "(-8.000, -11.250)"), ("west", "(-11.250, -8.000)")]
    ]


def test_ring_in_two_pieces_fails(tmp_path, design):
    cuts = (("south-west", 3.0), ("north-east", 3.0))
    result = run(tmp_path, design, ring_cuts=cuts, activ_cuts=cuts)
    assert problems(result) == ["the Metal1 vss ring is in 2 pieces, one expected"]


def test_ind_short_of_the_ring_fails(tmp_path, design):
    result = run(tmp_path, design, ind_inner=12.0)
    assert problems(result)[:2] == [
        "IND does not cover the vss ring's inner square (-13.000, -13.000)-(13.000, 13.000) um",
        "no Metal1 vss ring lies between the inner square and the IND edge",
    ]


# Substrate tie under the ring

@pytest.mark.parametrize(
    "tie, missing",
    [((), "Activ and no pSD and no Cont"), (("pSD", "Cont"), "Activ"),
     (("Activ", "Cont"), "pSD"), (("Activ", "pSD"), "Cont")],
    ids=["all", "activ", "psd", "cont"],
)
def test_ring_without_its_substrate_tie_fails(tmp_path, design, tie, missing):
    result = run(tmp_path, design, tie=tie)
    assert not result.ok
    assert problems(result) == [f"the vss ring has no substrate tie: no {missing} under its Metal1"]


@pytest.mark.parametrize("sides", [("east",), ("north", "west")], ids=["one", "two"])
def test_ring_side_without_contacts_fails(tmp_path, design, sides):
    gds = shield_layouts.build(tmp_path / "shieldtest.gds")
    inner = shield_layouts.RING_INNER

    def bare(layout, top):
        shapes = top.shapes(layout.layer(*shield_layouts.CONT))
        centre = {"north": lambda box: box.center().y > inner, "east": lambda box: box.center().x > inner,
                  "south": lambda box: box.center().y < -inner, "west": lambda box: box.center().x < -inner}
        for shape in list(shapes.each()):
            if any(centre[side](shape.dbbox()) for side in sides):
                shapes.erase(shape)

    shield_layouts.edit(gds, bare)
    result = shield_check.check(gds, CELL, design, CELL)
    plural = "s" if len(sides) > 1 else ""
    assert problems(result) == [f"the vss ring has no contact to p+ diffusion on its "
                                f"{', '.join(sides)} side{plural}"]


def test_ring_tie_in_an_nwell_fails(tmp_path, design):
    gds = shield_layouts.build(tmp_path / "shieldtest.gds")

    def well(layout, top):
        top.shapes(layout.layer(31, 0)).insert(kdb.DBox(-16, -16, 16, 16))

    shield_layouts.edit(gds, well)
    result = shield_check.check(gds, CELL, design, CELL)
    assert problems(result) == ["the vss ring has no contact to p+ diffusion on its north, "
                                "east, south, west sides"]


# Closed loops

def test_closed_metal1_ring_fails(tmp_path, design):
    result = run(tmp_path, design, ring_cuts=())
    assert problems(result) == ["Metal1 loop around (-13.000, -13.000)-(13.000, 13.000) um"]


def test_closed_diffusion_ring_fails(tmp_path, design):
    result = run(tmp_path, design, activ_cuts=())
    assert problems(result) == ["Activ loop around (-13.000, -13.000)-(13.000, 13.000) um"]


def test_closed_loop_on_top_metal1_fails(tmp_path, design):
    result = run(tmp_path, design, loops=[(shield_layouts.TOP_METAL1, 4.0, 0.5)])
    assert problems(result) == ["TopMetal1 loop around (-4.000, -4.000)-(4.000, 4.000) um"]


@pytest.mark.parametrize(
    "layer, name",
    [(shield_layouts.ACTIV, "Activ"), ((5, 0), "GatPoly"), (shield_layouts.METAL2, "Metal2"),
     ((30, 0), "Metal3"), ((50, 0), "Metal4"), ((67, 0), "Metal5"),
     (shield_layouts.TOP_METAL2, "TopMetal2")],
)
def test_closed_loop_on_every_conductor_fails(tmp_path, design, layer, name):
    result = run(tmp_path, design, loops=[(layer, 2.0, 0.5)])
    assert problems(result) == [f"{name} loop around (-2.000, -2.000)-(2.000, 2.000) um"]


def test_loop_around_the_inductor_fails(tmp_path, design):
    # A guard ring outside IND that encloses it
    result = run(tmp_path, design, loops=[(shield_layouts.METAL2, 20.0, 1.0)])
    assert problems(result) == ["Metal2 loop around (-20.000, -20.000)-(20.000, 20.000) um"]


def test_loop_away_from_the_inductor_passes(tmp_path, design):
    gds = shield_layouts.build(tmp_path / "shieldtest.gds")

    def ring_aside(layout, top):
        layer = layout.layer(*shield_layouts.METAL2)
        for box in [(30, 0, 34, 1), (30, 3, 34, 4), (30, 1, 31, 3), (33, 1, 34, 3)]:
            top.shapes(layer).insert(kdb.DBox(*box))

    shield_layouts.edit(gds, ring_aside)
    assert shield_check.check(gds, CELL, design, CELL).ok


def test_ring_cut_on_metal1_and_diffusion_at_different_corners_fails(tmp_path, design):
    result = run(tmp_path, design, activ_cuts=(("north-east", 3.0),))
    assert problems(result) == [
        "loop of Activ and Metal1 through Cont around (-15.000, -15.000)-(15.000, 15.000) um"
    ]


def test_ring_cut_bridged_on_metal2_fails(tmp_path, design):
    result = run(tmp_path, design, bridge=True)
    assert problems(result) == [
        "loop of Metal1 and Metal2 through Via1 around (-15.000, -15.000)-(15.000, 15.000) um"
    ]


@pytest.mark.parametrize("gates, loops", [(True, 0), (False, 1)], ids=["fingers", "no_gates"])
def test_sources_on_one_bus_close_no_loop_through_the_channels(gates, loops):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("device")

    def box(layer, *corners):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*corners))

    box(shield_layouts.ACTIV, -1.2, -0.3, 1.2, 0.3)
    if gates:
        box((5, 0), -0.5, -0.6, -0.3, 0.6)
        box((5, 0), 0.3, -0.6, 0.5, 0.6)
    for x in (-0.92, 0.0, 0.92):
        box(shield_layouts.CONT, x - 0.08, -0.08, x + 0.08, 0.08)
    box(shield_layouts.METAL1, -1.05, -0.13, -0.79, 1.2)     # source bus
    box(shield_layouts.METAL1, 0.79, -0.13, 1.05, 1.2)
    box(shield_layouts.METAL1, -1.05, 1.0, 1.05, 1.2)
    box(shield_layouts.METAL1, -0.13, -0.13, 0.13, 0.13)     # drain
    ind = kdb.Region(kdb.Box(-5000, -5000, 5000, 5000))
    found = shield_check.check_loops(layout, top, ind)
    assert len(found) == loops
    if loops:
        assert found[0] == "loop of Activ and Metal1 through Cont around (-1.200, -0.300)-(1.200, 1.200) um"


# Inputs that can't be read

def arguments(gds, cell, design):
    return ["--gds", str(gds), "--cell", cell, "--design", str(design)]


def move_layer(gds, layer):
    def change(layout, top):
        layout.set_info(layout.find_layer(*layer), kdb.LayerInfo(layer[0], 1))

    shield_layouts.edit(gds, change)


@pytest.mark.parametrize(
    "case",
    ["missing_gds", "garbage_gds", "unknown_cell", "no_ind", "ind_renamed", "no_metal1",
     "missing_design", "garbled_design", "no_cell_table", "no_strip_pitch", "text_size",
     "negative_size", "no_room_for_a_strip", "ring_off_the_database_grid"],
)
def test_unreadable_input_exits_2(tmp_path, design, capsys, case):
    gds = shield_layouts.build(tmp_path / "shieldtest.gds")
    cell = CELL
    if case == "missing_gds":
        gds = tmp_path / "absent.gds"
    elif case == "garbage_gds":
        gds.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 60)
    elif case == "unknown_cell":
        cell = "absent_cell"
        shield_layouts.design(design, cell_name=cell)
    elif case == "no_ind":
        shield_layouts.build(gds, ind=False)
    elif case == "ind_renamed":
        move_layer(gds, shield_layouts.IND)
    elif case == "no_metal1":
        shield_layouts.build(gds, metal1=False)
    elif case == "missing_design":
        design = tmp_path / "absent.toml"
    elif case == "garbled_design":
        design.write_text("[cells.shieldtest\nd_out = 20.0\n")
    elif case == "no_cell_table":
        shield_layouts.design(design, cell_name="other")
    elif case == "no_strip_pitch":
        shield_layouts.design(design, strip_pitch=None)
    elif case == "text_size":
        design.write_text(design.read_text().replace("d_out = 20.0", 'd_out = "20"'))
    elif case == "negative_size":
        shield_layouts.design(design, strip_width=-1.0)
    elif case == "no_room_for_a_strip":
        shield_layouts.design(design, corner_clear=12.6)
    elif case == "ring_off_the_database_grid":
        shield_layouts.design(design, keepout=3.0005)

    assert shield_check.main(arguments(gds, cell, design)) == 2
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("input error: ")
    assert lines[-1] == f"shield_check {cell}: FAIL (1 problem)"


@pytest.mark.parametrize(
    "drawing, code, verdict",
    [({}, 0, "PASS"), ({"dropped": {("south", 0)}}, 1, "FAIL (1 problem)"),
     ({"ind": False}, 2, "FAIL (1 problem)")],
    ids=["pass", "fail", "input_error"],
)
def test_command_line(tmp_path, design, drawing, code, verdict):
    gds = shield_layouts.build(tmp_path / "shieldtest.gds", **drawing)
    command = [sys.executable, "-m", "ormer_bridge.checks.shield_check"]
    finished = subprocess.run(command + arguments(gds, CELL, design), cwd=ROOT,
                              capture_output=True, text=True)
    assert finished.returncode == code
    assert finished.stdout.splitlines()[-1] == f"shield_check {CELL}: {verdict}"


def test_command_line_design_cell(tmp_path):
    design = shield_layouts.design(tmp_path / "named.toml", cell_name="shield_small")
    gds = shield_layouts.build(tmp_path / "shieldtest.gds")
    assert shield_check.main(arguments(gds, CELL, design) + ["--design-cell", "shield_small"]) == 0


# The project's spiral, drawn by Magic from the design file

def magic_spiral(tree, out):
    """Build the spiral cell of tree's design file into out, as make layout does."""
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                  "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    assert shutil.which("magic"), "magic is needed to draw the spiral"
    assert rcfile.is_file(), f"the kit's Magic setup {rcfile} is missing"
    environment = dict(os.environ, PYTHONPATH=str(tree))
    design = tree / "design" / "sg13g2" / "primitives.toml"
    build = [sys.executable, "-m", "ormer_bridge.build"]
    subprocess.run(build + ["tcl", str(design), str(out), "--cell", "spiral"], cwd=tree,
                   env=environment, check=True)
    (out / "mag").mkdir()
    (out / "gds").mkdir()
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "../tcl/spiral.tcl"],
                   cwd=out / "mag", stdin=subprocess.DEVNULL, capture_output=True, check=True)
    subprocess.run(build + ["marks", str(design), str(out), "--cell", "spiral"], cwd=tree,
                   env=environment, check=True)
    return out / "gds" / "spiral.gds", design


def test_project_spiral_passes(tmp_path):
    gds, design = magic_spiral(ROOT, tmp_path)
    result = shield_check.check(gds, "spiral", design, "spiral")
    assert result.lines == [
        "spiral: 179 strips expected in each quadrant inside a ring of inner half size 183 um "
        "([cells.spiral])",
        "shield_check spiral: PASS",
    ]


def test_shield_segment_fault_is_caught(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "ormer_bridge", tree / "ormer_bridge",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", tree / "design")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=tree, check=True)
    gds, design = magic_spiral(tree, tmp_path / "build")
    result = shield_check.check(gds, "spiral", design, "spiral")
    assert problems(result) == ["north quadrant: 178 strips, 179 expected from the design file"]
