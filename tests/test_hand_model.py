import math

import pytest

from ormer_bridge.design import load_design
from ormer_bridge.blocks.clock_driver import spiral_geometry_of
from ormer_bridge.models import hand, spiral
from ormer_bridge.models.hand import HandModelError


def test_equation1_against_a_hand_value():
    # 4/3 x 2.5 pF x (1.2 V)^2 x 2 GHz = 9.6 mW
    assert hand.equation1(2.5e-12, 1.2, 2e9) == pytest.approx(9.6e-3)


def test_equation3_against_a_hand_value():
    # I = 1.2 / (4 x 8 nH x 2 GHz + 0.58 x 10 ohm) = 1.2 / 69.8 = 17.19 mA
    current = hand.peak_current(1.2, 8e-9, 2e9, 10.0)
    assert current == pytest.approx(1.2 / 69.8)
    power = hand.equation3(2.5e-12, 1.2, 2e9, 8e-9, 10.0, 0.5)
    assert power == pytest.approx(10 / 3 * current ** 2 + 0.5 * 9.6e-3)


def test_peak_current_refuses_a_resistive_drop_as_large_as_the_inductive_term():
    # 4 L f = 64 ohm, so R_eq may not reach 64 / 0.58 = 110.3 ohm
    assert hand.peak_current(1.2, 8e-9, 2e9, 110.3) > 0
    with pytest.raises(HandModelError, match="no triangle"):
        hand.peak_current(1.2, 8e-9, 2e9, 110.4)


def test_alpha_outside_its_range_is_refused():
    assert hand.equation3(2.5e-12, 1.2, 2e9, 8e-9, 10.0, 1.0) > 0
    assert hand.equation3(2.5e-12, 1.2, 2e9, 8e-9, 10.0, 0.0) > 0
    for value in (1.001, -0.001, math.nan, True, "0.5", None):
        with pytest.raises(HandModelError, match="alpha"):
            hand.equation3(2.5e-12, 1.2, 2e9, 8e-9, 10.0, value)
    assert hand.alpha(2.4e-12, 2.5e-12, 1.2) == pytest.approx(0.8)
    with pytest.raises(HandModelError, match="more than the clock net holds"):
        hand.alpha(3.1e-12, 2.5e-12, 1.2)


def test_missing_or_garbled_inputs_are_refused():
    for value in (0, -1e-12, math.inf, math.nan, None, "2.5p", False):
        with pytest.raises(HandModelError, match="C_clk must be a positive finite number"):
            hand.equation1(value, 1.2, 2e9)
    with pytest.raises(HandModelError, match="VDD"):
        hand.equation1(2.5e-12, -1.2, 2e9)
    with pytest.raises(HandModelError, match="R_eq needs"):
        hand.r_eq(4.4)
    with pytest.raises(HandModelError, match="K must be"):
        hand.inductance(0, 8e-9)


def test_hand_ratio_just_inside_and_outside_a_factor_of_two():
    assert not hand.within_factor(0.49)
    assert hand.within_factor(0.51)
    assert hand.within_factor(1.99)
    assert not hand.within_factor(2.01)
    assert hand.hand_ratio(9.6e-3, 10e-3) == pytest.approx(0.96)
    assert hand.hand_ratio(10e-3, 9.6e-3) == pytest.approx(1 / 0.96)
    with pytest.raises(HandModelError, match="simulated power"):
        hand.hand_ratio(9.6e-3, 0)


def test_driver_values_of_the_design():
    design = load_design("design/sg13g2/clock_driver.toml")
    values = hand.driver_values(design, 2e9)
    geometry = spiral_geometry_of(design)
    assert values["l_f"] == pytest.approx(
        spiral.inductance(geometry.d_out / 1000, geometry.d_in / 1000, geometry.turns))
    assert values["r_eq"] == pytest.approx(values["r_spiral"] + values["r_switches"])
    # Mp2, Mn1, Mp1 and Mn2 at 2087 and 648 ohm um, two of them in each path
    (mn1, mp1), (mn2, mp2) = design["driver"]["leg1"], design["driver"]["leg2"]
    expected = (2087 / mp2 + 648 / mn1 + 2087 / mp1 + 648 / mn2) / 2
    assert values["r_switches"] == pytest.approx(expected, rel=0.01)
    assert values["r_spiral"] > spiral.dc_resistance(design["kit_module"], geometry, "typical")
