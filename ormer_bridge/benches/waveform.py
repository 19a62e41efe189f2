"""Figures of sampled waveforms: crossings, edges, duty, averages, charge and edge counts.

Every function takes time and value arrays as ngspice writes them (rising time, any step)
and interpolates linearly between samples. None of them fails on a misbehaving circuit:
an edge that is missing or does not complete gives a figure that fails its row, and only
input that cannot be a waveform (too short, unsorted, a window outside the run) raises.
"""

import math

import numpy as np


class WaveformError(ValueError):
    pass


def check(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise WaveformError("a waveform needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time must rise from sample to sample")
    result = [time]
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise WaveformError(f"a waveform has {value.shape[0] if value.ndim else 0} values "
                                f"for {len(time)} times")
        if not np.all(np.isfinite(value)):
            raise WaveformError("a waveform holds a value that is not finite")
        result.append(value)
    return result


def window(time, start, end):
    time = np.asarray(time, dtype=float)
    if not start < end:
        raise WaveformError(f"the window {start:g} s to {end:g} s is empty")
    if start < time[0] - 1e-18 or end > time[-1] + 1e-18:
        raise WaveformError(f"the window {start:g} s to {end:g} s is outside the run "
                            f"({time[0]:g} s to {time[-1]:g} s)")
    return start, end


def last_periods(time, period, count):
    """The window of the last count whole periods of the run."""
    if not period > 0 or count < 1:
        raise WaveformError(f"need a positive period and at least one period, not {period}, {count}")
    end = float(np.asarray(time)[-1])
    return window(time, end - count * period, end)


def crossings(time, values, level):
    """Times at which the waveform passes the level, with +1 going up and -1 going down."""
    time, values = check(time, values)
    above = values > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in changes:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        result.append((float(moment), 1 if v1 > v0 else -1))
    return result


def sample(time, values, moment):
    return float(np.interp(moment, time, values))


def integral(time, values, start, end):
    """Integral over [start, end], with the ends interpolated."""
    time, values = check(time, values)
    start, end = window(time, start, end)
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    heights = np.concatenate(([sample(time, values, start)], values[inside],
                              [sample(time, values, end)]))
    return float(np.sum((heights[1:] + heights[:-1]) * np.diff(points)) / 2)


def average(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def extreme(time, values, start, end, pick):
    """Greatest (pick = max) or least (pick = min) value in [start, end]."""
    time, values = check(time, values)
    start, end = window(time, start, end)
    inside = (time >= start) & (time <= end)
    candidates = [sample(time, values, start), sample(time, values, end), *values[inside]]
    return float(pick(candidates))


def duty(time, values, level, start, end):
    """Share of [start, end] that the waveform spends above the level."""
    time, values = check(time, values)
    start, end = window(time, start, end)
    inside = [(moment, sense) for moment, sense in crossings(time, values, level)
              if start <= moment < end]
    # the state before the first crossing is the one it leaves, which also holds when
    # that crossing lies exactly on the window's start
    high = inside[0][1] < 0 if inside else sample(time, values, (start + end) / 2) > level
    above, last = 0.0, start
    for moment in [moment for moment, _ in inside] + [end]:
        if high:
            above += moment - last
        high, last = not high, moment
    return above / (end - start)


def transition_times(time, values, low, high, start, end, direction, limit):
    """10-90 style time of every edge of one direction whose middle lies in [start, end].

    The middle is the crossing of (low + high) / 2. The edge runs from the last crossing of
    low before it to the first crossing of high after it (the other way round for a
    falling edge). An edge that does not reach both levels within limit of its middle
    counts as limit, so a stalled edge gives a failing figure rather than none. An edge
    that the start or end of the run cuts off cannot be judged and is left out.
    """
    time, values = check(time, values)
    start, end = window(time, start, end)
    middle = (low + high) / 2
    first, second = (low, high) if direction > 0 else (high, low)
    before = crossings(time, values, first)
    after = crossings(time, values, second)
    result = []
    for moment, sense in crossings(time, values, middle):
        if sense != direction or not start <= moment <= end:
            continue
        enter = [t for t, s in before if s == direction and moment - limit <= t <= moment]
        leave = [t for t, s in after if s == direction and moment <= t <= moment + limit]
        if enter and leave:
            result.append(min(leave[0] - enter[-1], limit))
        elif (enter or moment - limit >= time[0]) and (leave or moment + limit <= time[-1]):
            result.append(limit)
    return result


def worst(values, empty):
    """The greatest of the values, or empty when there is none."""
    return max(values) if values else empty


def half_cycle_charges(time, current, edges, period, start, end):
    """Charge through a branch in the half-period centred on each edge inside [start, end].

    Returns (rising, falling) lists. Only windows that lie inside the run count.
    """
    time, current = check(time, current)
    rising, falling = [], []
    for moment, sense in edges:
        low, high = moment - period / 4, moment + period / 4
        if not start <= moment <= end or low < time[0] or high > time[-1]:
            continue
        (rising if sense > 0 else falling).append(integral(time, current, low, high))
    return rising, falling


def switched_capacitance(time, current, edges, period, start, end, swing):
    """Charge per cycle into a node over the swing: half the difference of the mean charge
    of its rising and falling half-periods, so that a steady leakage cancels. 0 when an
    edge of either direction is missing."""
    if not swing > 0:
        raise WaveformError(f"the swing must be positive, not {swing}")
    rising, falling = half_cycle_charges(time, current, edges, period, start, end)
    if not rising or not falling:
        return 0.0
    return (sum(rising) / len(rising) - sum(falling) / len(falling)) / 2 / swing


def latency(inputs, outputs, period, inverting):
    """Median delay from an input edge to the next output edge of the expected direction,
    within a period; None when no input edge has one."""
    delays = []
    for moment, sense in inputs:
        wanted = -sense if inverting else sense
        later = [t - moment for t, s in outputs if s == wanted and 0 < t - moment < period]
        if later:
            delays.append(later[0])
    return float(np.median(delays)) if delays else None


def edge_errors(inputs, outputs, period, start, end, inverting):
    """Count of skipped, extra and wrong-way output edges against the input edges.

    Each input edge expects one output edge of its direction (the other one for an
    inverting circuit) a latency later. The expected times of the input edges that fall in
    [start, end] cut the time into slots at the midpoints between them. A slot with no
    output edge counts one, each output edge beyond the first counts one, and a single edge
    of the wrong direction counts one. Only slots wholly inside [start, end] count, so that
    an edge just beyond the end of the run is not taken for a missing one.
    """
    delay = latency(inputs, outputs, period, inverting)
    if delay is None:
        expected = [(t, s) for t, s in inputs if start <= t <= end]
        return len(expected) + sum(1 for t, _ in outputs if start <= t <= end)
    expected = [(t + delay, -s if inverting else s) for t, s in inputs]
    errors = 0
    for index, (moment, wanted) in enumerate(expected):
        low = (expected[index - 1][0] + moment) / 2 if index > 0 else moment - period / 4
        high = (expected[index + 1][0] + moment) / 2 if index + 1 < len(expected) else moment + period / 4
        if low < start or high > end:
            continue
        found = [s for t, s in outputs if low <= t < high]
        if not found:
            errors += 1
        elif len(found) == 1:
            errors += found[0] != wanted
        else:
            errors += len(found) - 1
    return errors


def rounded(value, digits=4):
    """A figure for printing: finite, to the digits given."""
    if not math.isfinite(value):
        raise WaveformError(f"a figure came out as {value}")
    return float(f"{value:.{digits}g}")
