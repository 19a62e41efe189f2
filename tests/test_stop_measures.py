import pytest

from ormer_bridge.benches import waveform as wave
from ormer_bridge.benches.waveform import WaveformError

from cases.waveforms import clock, pwl, together

PERIOD = 500e-12
VDD = 1.2
LOW, MIDDLE, HIGH = 0.2 * VDD, 0.5 * VDD, 0.8 * VDD
STOP = 100e-12
END = 2100e-12


def falling(at, edge=20e-12):
    """clk high until it falls with its middle at at, then low to the end."""
    return pwl([(0, VDD), (at - edge / 2, VDD), (at + edge / 2, 0), (END, 0)])


def settle(waveform):
    return wave.settle_time(*waveform, LOW, STOP, END)


# settle

def test_settle_is_the_last_time_above_low():
    # 0.2 VDD lies 6 ps after the middle of a 20 ps fall
    assert settle(falling(400e-12)) == pytest.approx(406e-12 - STOP, abs=0.01e-12)


def test_settle_of_a_dip_that_comes_back_is_the_later_time():
    dip = pwl([(0, VDD), (300e-12, VDD), (320e-12, 0), (500e-12, 0), (520e-12, 0.3 * VDD),
               (700e-12, 0.3 * VDD), (720e-12, 0), (END, 0)])
    assert settle(dip) == pytest.approx(706.667e-12 - STOP, abs=0.01e-12)
    # mirrored: the bump comes first and the full clock falls later
    bump = pwl([(0, 0.3 * VDD), (300e-12, 0.3 * VDD), (320e-12, 0), (500e-12, 0),
                (520e-12, VDD), (700e-12, VDD), (720e-12, 0), (END, 0)])
    assert settle(bump) == pytest.approx(716e-12 - STOP, abs=0.01e-12)


def test_settle_just_either_side_of_the_row():
    over = falling(STOP + 1e-9 - 6e-12 + 1e-12)
    under = falling(STOP + 1e-9 - 6e-12 - 1e-12)
    assert settle(over) * 1e9 > 1.0
    assert settle(under) * 1e9 < 1.0


def test_settle_of_a_clock_still_high_is_the_window_and_of_one_low_throughout_is_zero():
    assert settle(pwl([(0, VDD), (END, VDD)])) == pytest.approx(END - STOP)
    assert settle(pwl([(0, 0), (END, 0)])) == 0.0


# recrossings

def recrossing(count):
    """clk falls at 300 ps, then crosses VDD/2 count times."""
    points = [(0, VDD), (290e-12, VDD), (310e-12, 0)]
    level = 0
    for index in range(count):
        level = VDD - level
        at = 600e-12 + index * 300e-12
        points += [(at - 10e-12, VDD - level), (at + 10e-12, level)]
    points.append((END, level))
    return pwl(points)


def recrossings(waveform):
    return wave.recrossings(*waveform, LOW, MIDDLE, STOP, END)


def test_no_one_and_two_recrossings():
    assert [recrossings(recrossing(count)) for count in (0, 1, 2)] == [0, 1, 2]


def test_a_pulse_on_its_way_at_stop_is_not_a_recrossing():
    # mirrored: clk is low at stop, and the pulse still on its way ends with the first fall
    pulse = [(0, 0), (290e-12, 0), (310e-12, VDD), (540e-12, VDD), (560e-12, 0)]
    assert recrossings(pwl(pulse + [(END, 0)])) == 0
    assert recrossings(pwl(pulse + [(900e-12, 0), (920e-12, VDD), (END, VDD)])) == 1
    assert recrossings(pwl(pulse + [(900e-12, 0), (920e-12, VDD), (1200e-12, VDD),
                                    (1220e-12, 0), (END, 0)])) == 2


def test_the_fall_after_stop_is_not_a_recrossing():
    # clk high at stop falls through VDD/2 before it reaches 0.2 VDD
    assert recrossings(falling(400e-12)) == 0


def test_a_clock_that_never_gets_low_counts_every_crossing():
    time, values = clock(PERIOD, VDD, 4, rises=[30e-12], falls=[30e-12])
    values = 0.3 * VDD + 0.7 * values
    count = len([moment for moment, _ in wave.crossings(time, values, MIDDLE)
                 if STOP < moment <= time[-1]])
    assert count > 0
    assert wave.recrossings(time, values, LOW, MIDDLE, STOP, time[-1]) == count


# false and partial pulses

LATENCY = 200e-12


def pulses(widths, runt_at=None, runt=0.6 * VDD, periods=4):
    """clk_in falling a quarter period in and every period after, and a clk pulse of each
    width (a share of the period) one latency after each of those edges, with a runt of
    the given height at runt_at."""
    points = [(0, 0)]
    for index, width in enumerate(widths):
        rise = PERIOD / 4 + index * PERIOD + LATENCY
        points += [(rise - 10e-12, 0), (rise + 10e-12, VDD),
                   (rise + width * PERIOD - 10e-12, VDD), (rise + width * PERIOD + 10e-12, 0)]
    if runt_at is not None:
        points += [(runt_at - 20e-12, 0), (runt_at, runt), (runt_at + 20e-12, 0)]
        points.sort()
    points.append(((periods + 1) * PERIOD, 0))
    clk_in = clock(PERIOD, VDD, periods, rises=[30e-12], falls=[30e-12], start_high=True)
    time, (clk_in, clk) = together(clk_in, pwl(points))
    return time, clk_in, clk


def count(time, clk_in, clk, latency=LATENCY):
    inputs = wave.crossings(time, clk_in, MIDDLE)
    return wave.false_pulses(time, clk, inputs, LOW, MIDDLE, HIGH, PERIOD, latency,
                             time[0], time[-1])


def test_clean_pulses_count_nothing():
    assert count(*pulses([0.5, 0.5, 0.5])) == 0


def test_a_runt_of_0_6_vdd_counts_in_both_orders():
    assert count(*pulses([0.5, 0.5], runt_at=50e-12)) == 1
    assert count(*pulses([0.5, 0.5], runt_at=3.2 * PERIOD)) == 1


def test_runts_either_side_of_the_levels():
    # under 0.8 VDD a wide excursion is still a runt; over 0.2 VDD only it is seen at all
    assert count(*pulses([0.5, 0.5], runt_at=3.2 * PERIOD, runt=0.79 * VDD)) == 1
    assert count(*pulses([0.5, 0.5], runt_at=3.2 * PERIOD, runt=0.21 * VDD)) == 1
    assert count(*pulses([0.5, 0.5], runt_at=3.2 * PERIOD, runt=0.19 * VDD)) == 0
    # one that reaches 0.81 VDD for a few ps is a short pulse
    assert count(*pulses([0.5, 0.5], runt_at=3.2 * PERIOD, runt=0.81 * VDD)) == 1


def test_a_pulse_of_35_percent_counts_in_both_orders():
    assert count(*pulses([0.35, 0.5, 0.5])) == 1
    assert count(*pulses([0.5, 0.5, 0.35])) == 1


def test_pulse_widths_either_side_of_40_percent():
    assert count(*pulses([0.41, 0.5])) == 0
    assert count(*pulses([0.39, 0.5])) == 1


def test_a_pulse_without_an_input_pulse_counts():
    time, clk_in, clk = pulses([0.5, 0.5, 0.5])
    # a full pulse between the second and third answers
    extra = pwl([(0, 0), (1640e-12, 0), (1660e-12, VDD), (1880e-12, VDD), (1900e-12, 0),
                 (2500e-12, 0)])
    time, (clk_in, clk, more) = together((time, clk_in), (time, clk), extra)
    assert count(time, clk_in, clk + more) == 1


def test_bumps_under_the_judged_level_are_left_out():
    time, clk_in, clk = pulses([0.5, 0.5], runt_at=3.2 * PERIOD, runt=0.45 * VDD)
    inputs = wave.crossings(time, clk_in, MIDDLE)
    judged = [wave.false_pulses(time, clk, inputs, LOW, MIDDLE, HIGH, PERIOD, LATENCY,
                                time[0], time[-1], judged=level) for level in (None, MIDDLE)]
    assert judged == [1, 0]
    time, clk_in, clk = pulses([0.5, 0.5], runt_at=3.2 * PERIOD, runt=0.55 * VDD)
    assert wave.false_pulses(time, clk, inputs, LOW, MIDDLE, HIGH, PERIOD, LATENCY,
                             time[0], time[-1], judged=MIDDLE) == 1


def test_a_pulse_answering_an_edge_left_out_of_the_inputs_counts():
    time, clk_in, clk = pulses([0.5, 0.5, 0.5])
    inputs = wave.crossings(time, clk_in, MIDDLE)
    falling = [moment for moment, sense in inputs if sense < 0]
    kept = [(moment, sense) for moment, sense in inputs if moment != falling[1]]
    assert wave.false_pulses(time, clk, kept, LOW, MIDDLE, HIGH, PERIOD, LATENCY,
                             time[0], time[-1]) == 1


def test_without_a_latency_every_pulse_lacks_its_input():
    assert count(*pulses([0.5, 0.5]), latency=None) == 2


def test_a_pulse_open_at_the_end_of_the_run_is_not_judged():
    time, clk_in, clk = pulses([])
    time, (clk_in, clk) = together((time, clk_in), pwl([(0, 0), (2200e-12, 0),
                                                        (2230e-12, 0.5 * VDD), (2500e-12, 0.5 * VDD)]))
    assert count(time, clk_in, clk) == 0


def test_excursions_of_a_run_that_starts_and_ends_high():
    time, values = pwl([(0, VDD), (100e-12, VDD), (120e-12, 0), (300e-12, 0), (320e-12, 0.5 * VDD),
                        (400e-12, 0.5 * VDD), (420e-12, 0), (600e-12, 0), (620e-12, VDD),
                        (700e-12, VDD)])
    found = wave.excursions(time, values, LOW)
    assert [begin is None for begin, _, _ in found] == [True, False, False]
    assert found[-1][1] is None
    assert [peak for _, _, peak in found] == pytest.approx([VDD, 0.5 * VDD, VDD])


# first full-swing edge

def test_first_full_edge_skips_a_rise_that_falls_back():
    time, values = pwl([(0, 0), (300e-12, 0), (320e-12, 0.7 * VDD), (340e-12, 0),
                        (600e-12, 0), (640e-12, VDD), (END, VDD)])
    first = wave.first_full_edge(time, values, 0.1 * VDD, 0.9 * VDD, STOP, END)
    assert first == pytest.approx(604e-12, abs=0.01e-12)
    assert wave.first_full_edge(time, values, 0.1 * VDD, 0.9 * VDD, 700e-12, END) is None


# input that is no waveform

def test_garbled_waveforms_and_windows_fail():
    with pytest.raises(WaveformError, match="rise"):
        wave.settle_time([0.0, 1.0, 0.5], [0.0, 1.0, 2.0], LOW, 0.0, 1.0)
    with pytest.raises(WaveformError, match="not finite"):
        wave.recrossings([0.0, 1e-9], [0.0, float("nan")], LOW, MIDDLE, 0.0, 1e-9)
    with pytest.raises(WaveformError, match="outside the run"):
        wave.settle_time([0.0, 1e-9], [0.0, 1.0], LOW, 0.0, 2e-9)
    with pytest.raises(WaveformError, match="2 values for 3 times"):
        wave.false_pulses([0.0, 1e-9, 2e-9], [0.0, 1.0], [], LOW, MIDDLE, HIGH, PERIOD, None,
                          0.0, 2e-9)
