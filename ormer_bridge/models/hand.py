"""Hand model of the driver and its FO4 reference, from equations (1) to (3) of "A 4 GHz
Non-Resonant Clock Driver With Inductor-Assisted Energy Return to Power Grid", Section IV.

Equation (1) is the FO4 chain's power from its clock-net capacitance. Equation (3) is the
driver's power as the loss of a triangular inductor current in R_eq plus the share alpha
of the clock net's charge that leg 1 still takes from the supply. Both hold only where
their assumptions do, so every function refuses inputs outside them.
"""

import math

# the share of the equivalent resistance in the peak current, 1/sqrt(3) of a triangle
RMS_SHARE = 0.58
HAND_RATIO_FACTOR = 2.0


class HandModelError(ValueError):
    pass


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise HandModelError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def share(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1:
        raise HandModelError(f"{name} must lie between 0 and 1, not {value!r}")
    return float(value)


def equation1(c_clk, vdd, frequency):
    """P_in2 = 4/3 C_clk VDD^2 f, in watts, for C_clk in farads."""
    return 4 / 3 * positive("C_clk", c_clk) * positive("VDD", vdd) ** 2 * positive("f", frequency)


def peak_current(vdd, inductance, frequency, r_eq):
    """I_LF,max = VDD / (4 L_F f + 0.58 R_eq), in amperes.

    The current is a triangle only while the inductor's voltage is near the full supply,
    so a resistive term as large as the inductive one is refused.
    """
    vdd, inductance = positive("VDD", vdd), positive("L_F", inductance)
    frequency, r_eq = positive("f", frequency), positive("R_eq", r_eq)
    inductive = 4 * inductance * frequency
    if RMS_SHARE * r_eq >= inductive:
        raise HandModelError(f"0.58 R_eq = {RMS_SHARE * r_eq:.3g} ohm is not below 4 L_F f = "
                             f"{inductive:.3g} ohm, so the inductor current is no triangle and "
                             f"equation (3) does not hold")
    return vdd / (inductive + RMS_SHARE * r_eq)


def equation3(c_clk, vdd, frequency, inductance, r_eq, alpha):
    """P_in1 = R_eq/3 I_LF,max^2 + 4/3 alpha C_clk VDD^2 f, in watts."""
    current = peak_current(vdd, inductance, frequency, r_eq)
    return r_eq / 3 * current ** 2 + share("alpha", alpha) * equation1(c_clk, vdd, frequency)


def inductance(k, l_0):
    """L_F = K L_0."""
    return positive("K", k) * positive("L_0", l_0)


def r_eq(spiral, *switches):
    """The spiral's resistance at the bench frequency plus the on-resistance of the bridge
    switches in the current path, in ohms."""
    if not switches:
        raise HandModelError("R_eq needs the on-resistance of at least one bridge switch")
    return positive("R_spiral", spiral) + sum(positive("R_on", value) for value in switches)


def alpha(charge_mn1, c_clk, vdd):
    """Share of C_clk VDD per cycle that flows through Mn1."""
    value = positive("charge through Mn1", charge_mn1) / (positive("C_clk", c_clk) * positive("VDD", vdd))
    if value > 1:
        raise HandModelError(f"Mn1 carries {value:.3g} times C_clk VDD per cycle, more than the "
                             f"clock net holds, so C_clk or the charge is wrong")
    return value


def hand_ratio(estimate, simulated):
    """Equation (1) over the simulated power of the FO4 reference."""
    return positive("equation (1)", estimate) / positive("simulated power", simulated)


def within_factor(ratio, factor=HAND_RATIO_FACTOR):
    """Whether a ratio lies within a factor of the simulation, both ways."""
    return 1 / positive("factor", factor) <= positive("ratio", ratio) <= factor


def driver_values(design, frequency, style="typical"):
    """L_F, R_eq and I_LF,max of the driver's sizes at a frequency, at typical VDD.

    R_eq is the spiral's series resistance at the frequency plus the average of the two
    paths' switches: Mp2 and Mn1 in one half-cycle, Mp1 and Mn2 in the other.
    """
    from ..blocks.clock_driver import spiral_geometry_of, table
    from ..blocks.reference_chain import per_um
    from .spiral import inductance as spiral_inductance, ladder_resistance

    kit = design["kit_module"]
    geometry = spiral_geometry_of(design)
    l_f = spiral_inductance(geometry.d_out / 1000, geometry.d_in / 1000, geometry.turns)
    spiral = float(ladder_resistance(kit, geometry, style, frequency))
    constants = per_um(design)
    driver = table(design, "driver")
    on = {}
    for leg in ("leg1", "leg2"):
        nmos, pmos = driver[leg]
        on[leg] = (constants["nmos_on_ohm_um"] / nmos, constants["pmos_on_ohm_um"] / pmos)
    switches = (on["leg2"][1] + on["leg1"][0] + on["leg1"][1] + on["leg2"][0]) / 2
    resistance = r_eq(spiral, switches)
    return {"l_f": l_f, "r_spiral": spiral, "r_switches": switches, "r_eq": resistance}
