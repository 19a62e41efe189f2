import math

import numpy as np
import pytest

from ormer_bridge.benches import waveform as wave
from ormer_bridge.benches.waveform import WaveformError

from cases.waveforms import clock, pwl

PERIOD = 500e-12
VDD = 1.2


def edges(time, values, direction, limit=PERIOD / 2):
    return wave.transition_times(time, values, 0.1 * VDD, 0.9 * VDD, time[0], time[-1],
                                 direction, limit)


def test_rise_and_fall_of_known_edges():
    # a full ramp of t goes from 10 to 90 percent in 0.8 t
    time, values = clock(PERIOD, VDD, 4, rises=[50e-12], falls=[37.5e-12])
    assert edges(time, values, 1) == pytest.approx([40e-12] * 4, abs=0.01e-12)
    assert edges(time, values, -1) == pytest.approx([30e-12] * 4, abs=0.01e-12)

    swapped = clock(PERIOD, VDD, 4, rises=[37.5e-12], falls=[50e-12])
    assert edges(*swapped, 1) == pytest.approx([30e-12] * 4, abs=0.01e-12)
    assert edges(*swapped, -1) == pytest.approx([40e-12] * 4, abs=0.01e-12)


def test_worst_edge_in_both_orders():
    for rises in ([50e-12, 56.25e-12], [56.25e-12, 50e-12]):
        time, values = clock(PERIOD, VDD, 4, rises=rises, falls=[40e-12])
        assert wave.worst(edges(time, values, 1), PERIOD / 2) == pytest.approx(45e-12, abs=0.01e-12)


def test_edges_just_either_side_of_the_row():
    over = clock(PERIOD, VDD, 3, rises=[50.5e-12 / 0.8], falls=[40e-12])
    under = clock(PERIOD, VDD, 3, rises=[49.5e-12 / 0.8], falls=[40e-12])
    assert max(edges(*over, 1)) * 1e12 > 50
    assert max(edges(*under, 1)) * 1e12 < 50


def test_a_stalled_edge_counts_as_the_limit():
    time, values = pwl([(0, 0), (100e-12, 0), (150e-12, 0.85 * VDD), (600e-12, 0.85 * VDD)])
    assert edges(time, values, 1) == [PERIOD / 2]
    assert wave.worst([], PERIOD / 2) == PERIOD / 2


def test_an_edge_near_the_end_of_the_run_is_left_out():
    time, values = pwl([(0, 0), (100e-12, 0), (150e-12, VDD), (600e-12, VDD), (640e-12, 0.7)])
    assert len(edges(time, values, 1)) == 1
    assert edges(time, values, -1) == []


def test_duty_of_a_forty_percent_pulse():
    time, values = clock(PERIOD, VDD, 6, rises=[30e-12], falls=[30e-12], high=0.4 * PERIOD)
    start, end = wave.last_periods(time, PERIOD, 4)
    assert 100 * wave.duty(time, values, VDD / 2, start, end) == pytest.approx(40.0, abs=1e-6)
    low = clock(PERIOD, VDD, 6, rises=[30e-12], falls=[30e-12], high=0.449 * PERIOD)
    assert 100 * wave.duty(*low, VDD / 2, *wave.last_periods(low[0], PERIOD, 4)) < 45


def test_greatest_and_least_in_both_orders():
    for heights in ((1.30, 1.25), (1.25, 1.30)):
        time, values = pwl([(0, 1.2), (1e-10, heights[0]), (2e-10, 1.2), (3e-10, heights[1]),
                            (4e-10, 1.2)])
        assert wave.extreme(time, values, 0, 4e-10, max) == pytest.approx(1.30)
        dips = pwl([(0, 1.2), (1e-10, 2.4 - heights[0]), (2e-10, 1.2), (3e-10, 2.4 - heights[1]),
                    (4e-10, 1.2)])
        assert wave.extreme(*dips, 0, 4e-10, min) == pytest.approx(1.10)


def test_average_and_integral_interpolate_the_window_ends():
    time, values = pwl([(0, 0), (1e-9, 1.0)])
    assert wave.integral(time, values, 0.25e-9, 0.75e-9) == pytest.approx(0.25e-9)
    assert wave.average(time, values, 0.25e-9, 0.75e-9) == pytest.approx(0.5)


def test_switched_capacitance_cancels_leakage():
    # 2.4 pC into the node at each rise and out at each fall, plus 1 mA of leakage
    charge, leak, edge = 2.4e-12, 1e-3, 20e-12
    points = [(0, leak)]
    for cycle in range(6):
        for offset, sign in ((0.25, 1), (0.75, -1)):
            middle = (cycle + offset) * PERIOD
            height = sign * charge / edge
            points += [(middle - edge / 2, leak), (middle - edge / 2 + 1e-15, leak + height),
                       (middle + edge / 2, leak + height), (middle + edge / 2 + 1e-15, leak)]
    points.append((6 * PERIOD, leak))
    time, current = pwl(points, step=0.25e-12)
    marks = [((cycle + offset) * PERIOD, sign) for cycle in range(6)
             for offset, sign in ((0.25, 1), (0.75, -1))]
    start, end = wave.last_periods(time, PERIOD, 4)
    value = wave.switched_capacitance(time, current, marks, PERIOD, start, end, VDD)
    assert value == pytest.approx(2e-12, rel=1e-3)
    assert wave.switched_capacitance(time, current, [m for m in marks if m[1] > 0], PERIOD,
                                     start, end, VDD) == 0.0


def square(delay, cycles=8, skip=None, glitch=None, invert=False):
    """Crossings of a clean square wave, with one pulse left out or one glitch added."""
    crossings = []
    for cycle in range(cycles):
        rise, fall = delay + cycle * PERIOD + PERIOD / 4, delay + cycle * PERIOD + 3 * PERIOD / 4
        if cycle == skip:
            continue
        crossings += [(rise, -1 if invert else 1), (fall, 1 if invert else -1)]
        if cycle == glitch:
            middle = (rise + fall) / 2
            crossings += [(middle, 1 if invert else -1), (middle + 10e-12, -1 if invert else 1)]
    return sorted(crossings)


def test_edge_count_of_a_clean_clock_is_zero():
    inputs = square(0)
    for delay in (120e-12, 320e-12):
        outputs = square(delay, invert=True)
        assert wave.edge_errors(inputs, outputs, PERIOD, 0, 8 * PERIOD, True) == 0
        assert wave.latency(inputs, outputs, PERIOD, True) == pytest.approx(delay)


def test_a_skipped_pulse_counts_its_two_edges():
    inputs = square(0)
    outputs = square(120e-12, skip=4, invert=True)
    assert wave.edge_errors(inputs, outputs, PERIOD, 0, 8 * PERIOD, True) == 2


def test_an_extra_glitch_counts_its_two_edges():
    inputs = square(0)
    outputs = square(120e-12, glitch=3, invert=True)
    assert wave.edge_errors(inputs, outputs, PERIOD, 0, 8 * PERIOD, True) == 2


def test_a_phase_slip_counts():
    inputs = square(0)
    slipped = [(t + (PERIOD / 2 if t > 4 * PERIOD else 0), s)
               for t, s in square(120e-12, invert=True)]
    slipped = [(t, s) for t, s in slipped if not 4 * PERIOD < t < 4.6 * PERIOD]
    assert wave.edge_errors(inputs, slipped, PERIOD, 0, 8 * PERIOD, True) > 0


def test_no_output_edge_at_all_counts_every_input_edge():
    inputs = square(0)
    assert wave.edge_errors(inputs, [], PERIOD, 2 * PERIOD, 6 * PERIOD, True) == 8


def test_garbled_waveforms_fail():
    with pytest.raises(WaveformError, match="not finite"):
        wave.crossings([0, 1, 2], [0, math.nan, 1], 0.5)
    with pytest.raises(WaveformError, match="rise"):
        wave.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(WaveformError, match="2 values for 3 times"):
        wave.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(WaveformError, match="at least two samples"):
        wave.crossings([0], [0], 0.5)
    with pytest.raises(WaveformError, match="outside the run"):
        wave.average([0, 1e-9], [0, 1], 0, 2e-9)
    with pytest.raises(WaveformError, match="empty"):
        wave.duty([0, 1e-9], [0, 1], 0.5, 0.5e-9, 0.5e-9)
    with pytest.raises(WaveformError, match="swing"):
        wave.switched_capacitance([0, 1e-9], [0, 0], [], PERIOD, 0, 1e-9, 0)
    with pytest.raises(WaveformError, match="came out as nan"):
        wave.rounded(np.nan)


def test_duty_with_a_crossing_on_the_window_start():
    for high in (0.4 * PERIOD, 0.6 * PERIOD):
        time, values = clock(PERIOD, VDD, 6, rises=[30e-12], falls=[30e-12], high=high)
        # the window starts on the middle of the third rising edge
        start = 2 * PERIOD + PERIOD / 4
        assert wave.duty(time, values, VDD / 2, start, start + 3 * PERIOD) == pytest.approx(
            high / PERIOD, abs=1e-9)
