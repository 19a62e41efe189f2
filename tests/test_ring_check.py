import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from cases import ring_layouts
from ormer_bridge.checks import ring_check

PITCH = ring_layouts.PITCH
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def schematic(tmp_path):
    return ring_layouts.schematic(tmp_path / "ringtest.spice")


def run(tmp_path, schematic, pitch=PITCH, **drawing):
    gds = ring_layouts.build(tmp_path / "ringtest.gds", **drawing)
    return ring_check.check(gds, "ringtest", schematic, pitch)


def problems(result):
    return result.lines[1:-1]


# Rings around the gates

def test_clean_layout_passes(tmp_path, schematic):
    result = run(tmp_path, schematic)
    assert result.ok
    assert result.lines[0] == "ringtest: 4 NMOS and 3 PMOS gates expected from the schematic"
    assert result.lines[-1] == "ring_check ringtest: PASS"


def test_open_ring_side_fails(tmp_path, schematic):
    result = run(tmp_path, schematic, nmos_ring_options={"open_side": "right"})
    assert not result.ok
    assert problems(result) == [
        "NMOS: 4 of 4 gates lie in an open p+ substrate ring, first at (0.315, 0.500) um"
    ]
    assert result.lines[-1] == "ring_check ringtest: FAIL (1 problem)"


def test_missing_ring_fails_while_the_other_ring_stands(tmp_path, schematic):
    result = run(tmp_path, schematic, nmos_ring=None)
    assert not result.ok
    assert problems(result) == [
        "NMOS: 4 of 4 gates lie in no closed p+ substrate ring, first at (0.315, 0.500) um"
    ]


def test_ring_of_the_wrong_type_fails(tmp_path, schematic):
    result = run(tmp_path, schematic, nmos_ring="n", pmos_ring="p")
    assert not result.ok
    assert problems(result) == [
        "NMOS: 4 of 4 gates lie only in a closed n+ well ring, first at (0.315, 0.500) um",
        "PMOS: 3 of 3 gates lie only in a closed p+ substrate ring, first at (11.315, 0.500) um",
    ]
    assert result.lines[-1] == "ring_check ringtest: FAIL (2 problems)"


def test_gate_across_the_well_edge_fails(tmp_path, schematic):
    gds = ring_layouts.build(tmp_path / "ringtest.gds")
    nwell = ring_layouts.NWELL

    def cover_half_a_gate(layout, top):
        top.shapes(layout.layer(*nwell)).insert(kdb.DBox(0.3, 0.2, 0.6, 0.8))

    ring_layouts.edit(gds, cover_half_a_gate)
    result = ring_check.check(gds, "ringtest", schematic, PITCH)
    assert not result.ok
    assert "gate at (0.315, 0.500) crosses the NWell edge" in problems(result)
    assert "NMOS gates: 3 in the layout, 4 from the schematic" in problems(result)


# Finger count against the schematic

@pytest.mark.parametrize("fingers", [3, 5])
def test_finger_count_off_by_one_fails(tmp_path, schematic, fingers):
    result = run(tmp_path, schematic, nmos_fingers=fingers)
    assert not result.ok
    assert problems(result) == [f"NMOS gates: {fingers} in the layout, 4 from the schematic"]


def test_renamed_layer_fails(tmp_path, schematic):
    gds = ring_layouts.build(tmp_path / "ringtest.gds")

    def move_psd(layout, top):
        index = layout.find_layer(*ring_layouts.PSD)
        layout.set_info(index, kdb.LayerInfo(14, 1))

    ring_layouts.edit(gds, move_psd)
    result = ring_check.check(gds, "ringtest", schematic, PITCH)
    assert not result.ok
    assert problems(result)[0] == "layer pSD (14/0) is not in the GDS"
    assert "NMOS: 4 of 4 gates lie in no closed p+ substrate ring" in problems(result)[1]


# Contacts along the ring

@pytest.mark.parametrize(
    "dropped, between",
    [
        ({3, 4, 25}, "(0.950, -0.940) and (-0.130, -0.940)"),
        ({3, 25, 26}, "(0.950, 1.940) and (2.030, 1.940)"),
        ({39, 0, 25}, "(-0.490, -0.940) and (-0.850, -0.220)"),
    ],
    ids=["large_gap_early", "large_gap_late", "large_gap_across_the_start"],
)
def test_largest_contact_gap_is_reported(tmp_path, schematic, dropped, between):
    result = run(tmp_path, schematic, nmos_ring_options={"dropped": dropped})
    assert not result.ok
    assert problems(result) == [
        "p+ substrate ring around (-0.550, -0.640)-(3.170, 1.640) has a contact gap of "
        f"1.080 um along its contact row between {between}, limit 0.370 um"
    ]


@pytest.mark.parametrize("pitch, ok", [(0.35, True), (0.349, False)])
def test_contact_gap_limit(tmp_path, schematic, pitch, ok):
    result = run(tmp_path, schematic, pitch=pitch)
    assert result.ok is ok
    if not ok:
        assert len(problems(result)) == 2
        assert all("contact gap of 0.360 um" in line for line in problems(result))
        assert all("limit 0.359 um" in line for line in problems(result))


@pytest.mark.parametrize("pitch, ok", [(0.351, True), (0.350, False)])
def test_contact_count_limit(tmp_path, schematic, pitch, ok):
    # The long ring carries 300 contacts at 0.36 um on 108 um of centre line.
    # At a 0.350 um pitch it needs 301, while every gap still lies within the limit.
    result = run(tmp_path, schematic, pitch=pitch, pmos_ring_options={"columns": 142})
    assert result.ok is ok
    if not ok:
        assert problems(result) == [
            "n+ well ring around (10.450, -0.640)-(60.970, 1.640) carries 300 contacts, "
            "at least 301 needed for 108.000 um of centre line at 0.350 um pitch"
        ]


def test_rings_sharing_a_side(tmp_path):
    schematic = ring_layouts.schematic(tmp_path / "ringtest.spice", nmos_legs=4)
    assert run(tmp_path, schematic, second_nmos=True).ok

    # The shared side loses two contacts, which both rings must see.
    result = run(tmp_path, schematic, second_nmos=True,
                 nmos_ring_options={"dropped": {13, 14}},
                 second_ring_options={"dropped": {38, 39}})
    assert not result.ok
    assert len(problems(result)) == 2
    assert all("contact gap of 1.080 um" in line for line in problems(result))


# Schematic

def test_schematic_counts(tmp_path):
    path = tmp_path / "counts.spice"
    path.write_text(
        "* title line\n"
        ".SUBCKT pair a y vdd vss\n"
        "MN1 y a vss vss sg13_hv_nmos W=1.5u L=0.45u ng=2 m=3\n"
        "XMP1 y a vdd vdd SG13_LV_PMOS\n"
        "+ w = 2e-6 l=130n\n"
        "* XMP2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=9\n"
        ".ENDS\n"
        ".subckt top in out vdd vss\n"
        "X1 in mid vdd vss pair\n"
        "X2 in mid vdd vss pair\n"
        "X3 mid out vdd vss pair\n"
        "XR1 out vss rppd w=0.5u l=2u\n"
        ".ends top\n"
    )
    assert ring_check.schematic_fingers(path, "pair") == {"nmos": 6, "pmos": 1}
    assert ring_check.schematic_fingers(path, "top") == {"nmos": 18, "pmos": 3}


@pytest.mark.parametrize(
    "device",
    [
        "XMN0 d g s b sg13_lv_nmos l=0.13u ng=2",
        "XMN0 d g s b sg13_lv_nmos w=2x l=0.13u",
        "XMN0 d g s b sg13_lv_nmos w=2u l=0.13u ng=0",
        "XMN0 d g s sg13_lv_nmos w=2u l=0.13u",
        "XMN0 d g s b sg13_lv_nmos w=2u l=0.13u ng",
    ],
    ids=["no_w", "bad_w", "zero_fingers", "three_nets", "bare_token"],
)
def test_garbled_device_line_is_an_input_error(tmp_path, device):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt ringtest a y vdd vss\n{device}\n.ends\n")
    with pytest.raises(ring_check.InputError):
        ring_check.schematic_fingers(path, "ringtest")


def test_schematic_without_mos_passes(tmp_path):
    gds = ring_layouts.build(tmp_path / "ring.gds", cell_name="ring_only", nmos_fingers=0,
                             pmos_fingers=0, pmos_ring=None)
    schematic = tmp_path / "ring_only.spice"
    schematic.write_text(".subckt ring_only vss\nXC0 vss vss cap_cmim w=5u l=5u\n.ends\n")
    result = ring_check.check(gds, "ring_only", schematic, PITCH)
    assert result.ok
    assert result.lines == [
        "ring_only: the schematic has no MOS device, so no guard ring is required",
        "ring_check ring_only: PASS",
    ]


# Inputs that can't be read

def arguments(gds, cell, schematic, pitch=PITCH):
    return ["--gds", str(gds), "--cell", cell, "--schematic", str(schematic),
            "--pitch", str(pitch)]


def garbled_schematic(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt ringtest a y vdd vss\nXMN0 y a vss vss sg13_lv_nmos w=2u l=\n.ends\n")
    return path


@pytest.mark.parametrize(
    "case",
    ["missing_gds", "garbage_gds", "unknown_cell", "missing_schematic", "garbled_device",
     "missing_subcircuit", "zero_pitch", "pitch_below_database_unit"],
)
def test_unreadable_input_exits_2(tmp_path, schematic, capsys, case):
    gds = ring_layouts.build(tmp_path / "ringtest.gds")
    cell = "ringtest"
    pitch = PITCH
    if case == "missing_gds":
        gds = tmp_path / "absent.gds"
    elif case == "garbage_gds":
        gds = tmp_path / "garbage.gds"
        gds.write_bytes(b"not a stream file\n" * 8)
    elif case == "unknown_cell":
        cell = "absent_cell"
        ring_layouts.schematic(schematic, cell_name=cell)
    elif case == "missing_schematic":
        schematic = tmp_path / "absent.spice"
    elif case == "garbled_device":
        schematic = garbled_schematic(tmp_path)
    elif case == "missing_subcircuit":
        ring_layouts.schematic(schematic, cell_name="other")
    elif case == "zero_pitch":
        pitch = 0
    elif case == "pitch_below_database_unit":
        pitch = 0.0004

    assert ring_check.main(arguments(gds, cell, schematic, pitch)) == 2
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("input error: ")
    assert lines[-1] == f"ring_check {cell}: FAIL (1 problem)"


@pytest.mark.parametrize("drawing, code", [({}, 0), ({"nmos_ring": None}, 1)], ids=["pass", "fail"])
def test_command_line(tmp_path, schematic, drawing, code):
    gds = ring_layouts.build(tmp_path / "ringtest.gds", **drawing)
    command = [sys.executable, "-m", "ormer_bridge.checks.ring_check"]
    finished = subprocess.run(command + arguments(gds, "ringtest", schematic), cwd=ROOT,
                              capture_output=True, text=True)
    assert finished.returncode == code
    verdict = "PASS" if code == 0 else "FAIL (1 problem)"
    assert finished.stdout.splitlines()[-1] == f"ring_check ringtest: {verdict}"


def test_command_line_garbage_gds(tmp_path, schematic):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 60)
    command = [sys.executable, "-m", "ormer_bridge.checks.ring_check"]
    finished = subprocess.run(command + arguments(gds, "ringtest", schematic), cwd=ROOT,
                              capture_output=True, text=True)
    assert finished.returncode == 2
    assert finished.stdout.splitlines()[-1] == "ring_check ringtest: FAIL (1 problem)"
