import pytest

from ormer_bridge.kits import load_kit
from ormer_bridge.layout.cell import SizeError
from ormer_bridge.layout.guard_ring import device_gap_least, guard_ring_cell
from ormer_bridge.layout.header import switch_cell
from ormer_bridge.layout.inverter import inverter_cell
from ormer_bridge.layout.spiral import ring_width_least, slot_least, spiral_cell

KIT = load_kit("sg13g2")
RING = dict(ring_width=0.36, contact_pitch=0.36)
UNIT = dict(nmos_width=1.0, pmos_width=2.3, length=0.13, nmos_finger_width=1.0,
            pmos_finger_width=2.3, groups=1, strap_metal="metal4")
SWITCH = dict(kind="nmos", width=10.0, finger_width=5.0, fingers_per_group=2, rows=1, columns=1,
              length=0.13)
# A small spiral whose shield sits on every limit checked below
SPIRAL = dict(turns=2, width=3.0, space=3.0, d_out=80.0, underpass_width=3.0, keepout=2.0,
              ring_width=0.38, ring_gap=1.0, strip_width=0.16, strip_pitch=0.34, slot=0.13,
              corner_clear=2.0)
GAP_RULE = r"below Act.b and pSD.d \+ pSD.c1 \(0.21 um\)"


# Device gap: Act.b, and pSD.d beyond the ring's pSD.c1

def test_device_gap_limit_is_the_kit_rules():
    assert device_gap_least(KIT) == (210, "Act.b and pSD.d + pSD.c1")


@pytest.mark.parametrize("draw", [
    lambda gap: inverter_cell(KIT, "inv", **UNIT, **RING, device_gap=gap),
    lambda gap: switch_cell(KIT, "sw", **SWITCH, **RING, device_gap=gap),
    lambda gap: guard_ring_cell(KIT, "ring", "n", 1.0, 0.13, 0.36, 0.36, gap, "vss"),
    lambda gap: guard_ring_cell(KIT, "ring", "p", 1.0, 0.13, 0.36, 0.36, gap, "vdd"),
], ids=["inverter", "switch", "guard_ring_n", "guard_ring_p"])
def test_device_gap_at_and_past_its_limit(draw):
    draw(0.21)
    with pytest.raises(SizeError, match=f"device gap 0.205 um is {GAP_RULE}"):
        draw(0.205)


# Shield: strip width (M1.a), strip space and slot (M1.b), ring width (Cnt)

def spiral(**changes):
    return spiral_cell(KIT, "spiral", **{**SPIRAL, **changes})


def test_shield_at_every_limit_is_drawn():
    cell = spiral()
    assert cell.ports == ["LA", "LB", "vss"]


def test_strip_width_past_m1_a_is_refused():
    with pytest.raises(SizeError, match=r"strip width 0.15 um is below M1.a \(0.16 um\)"):
        spiral(strip_width=0.15, strip_pitch=0.33)


def test_strip_width_off_the_double_grid_is_refused():
    with pytest.raises(SizeError, match="strip width 0.165 um must be an even number"):
        spiral(strip_width=0.165, strip_pitch=0.345)


def test_strip_space_past_m1_b_is_refused():
    with pytest.raises(SizeError, match=r"strip space 0.175 um .* is below M1.b \(0.18 um\)"):
        spiral(strip_pitch=0.335)


def test_slot_limit_is_m1_b_across_the_diagonal():
    assert slot_least(KIT) == (128, "M1.b over sqrt(2)")
    with pytest.raises(SizeError, match=r"slot 0.125 um is below M1.b over sqrt\(2\) \(0.128 um\)"):
        spiral(slot=0.125)


def test_ring_width_limit_is_the_contact_rows_at_the_corners():
    assert ring_width_least(KIT) == (380, "Cnt.a + 2 Cnt.b - 2 Cnt.c")
    with pytest.raises(SizeError, match=r"shield ring width 0.37 um is below "
                                        r"Cnt.a \+ 2 Cnt.b - 2 Cnt.c \(0.38 um\)"):
        spiral(ring_width=0.37)
    with pytest.raises(SizeError, match="shield ring width 0.385 um must be an even number"):
        spiral(ring_width=0.385)
