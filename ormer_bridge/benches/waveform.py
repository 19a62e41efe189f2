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


def settle_time(time, values, level, start, end):
    """Time from start to the last moment in [start, end] at which the waveform is above the
    level, so that it stays at or below the level from then to end.

    0 when it is at or below the level over the whole window, and end - start when it is
    still above the level at end.
    """
    time, values = check(time, values)
    start, end = window(time, start, end)
    if sample(time, values, end) > level:
        return end - start
    falls = [moment for moment, sense in crossings(time, values, level)
             if sense < 0 and start <= moment <= end]
    return falls[-1] - start if falls else 0.0


def recrossings(time, values, low, middle, start, end):
    """Crossings of middle in (settled, end], where settled is the first time in [start, end]
    that the waveform falls through low.

    A pulse that was on its way at start (the waveform below low at start, then up and
    down again) ends with that first fall and is not counted; a pulse cut short there is
    left to false_pulses. When the waveform never falls through low in the window, nothing
    in it has settled and every crossing of middle from start on counts.
    """
    time, values = check(time, values)
    start, end = window(time, start, end)
    falls = [moment for moment, sense in crossings(time, values, low)
             if sense < 0 and start <= moment <= end]
    settled = falls[0] if falls else start
    return sum(1 for moment, _ in crossings(time, values, middle) if settled < moment <= end)


def excursions(time, values, level):
    """Every stretch of the run above the level, as (begin, finish, peak). begin is None
    when the run starts above the level, and finish None when it ends above it."""
    time, values = check(time, values)
    stretches = []
    begin = None if values[0] > level else False
    for moment, sense in crossings(time, values, level):
        if sense > 0:
            begin = moment
        elif begin is not False:
            stretches.append((begin, moment))
            begin = False
    if begin is not False:
        stretches.append((begin, None))
    result = []
    for begin, finish in stretches:
        low = time[0] if begin is None else begin
        high = time[-1] if finish is None else finish
        result.append((begin, finish, extreme(time, values, low, high, max)))
    return result


def false_pulses(time, clk, inputs, low, middle, high, period, latency, start, end,
                 judged=None):
    """Count of false or partial clk pulses among the stretches above low that end inside
    [start, end].

    A stretch that never reaches high is a runt and counts one. Each pulse of a stretch
    that does (a rise through middle and the next fall) counts one when it is narrower
    than 40 % of the period, or when no falling edge of inputs lies a latency before it,
    within a quarter period; each input edge answers one pulse only, and inputs holds only
    the edges that may be answered. With latency None (the clock never ran) every pulse
    lacks its input. A stretch still open at the end of the run cannot be judged and is
    left out, and so is one whose peak stays under judged, when that is given.
    """
    time, clk = check(time, clk)
    start, end = window(time, start, end)
    falling_inputs = [moment for moment, sense in inputs if sense < 0]
    middles = crossings(time, clk, middle)
    used = set()
    count = 0
    for begin, finish, peak in excursions(time, clk, low):
        if finish is None or not start <= finish <= end:
            continue
        if judged is not None and peak < judged:
            continue
        if peak < high:
            count += 1
            continue
        first = time[0] if begin is None else begin
        edges = [(moment, sense) for moment, sense in middles if first <= moment <= finish]
        for rise in [moment for moment, sense in edges if sense > 0]:
            fall = next((moment for moment, sense in edges if sense < 0 and moment > rise), finish)
            if fall - rise < 0.4 * period:
                count += 1
                continue
            answer = None
            if latency is not None:
                answer = next((index for index, moment in enumerate(falling_inputs)
                               if index not in used
                               and abs(rise - moment - latency) <= period / 4), None)
            if answer is None:
                count += 1
            else:
                used.add(answer)
    return count


def first_full_edge(time, clk, low, high, start, end):
    """Time at which the first rise from low to high after start leaves low, or None when
    no rise reaches high before end without falling back through low."""
    time, clk = check(time, clk)
    start, end = window(time, start, end)
    lows = crossings(time, clk, low)
    highs = [moment for moment, sense in crossings(time, clk, high) if sense > 0]
    for enter in [moment for moment, sense in lows if sense > 0 and moment >= start]:
        leave = next((moment for moment in highs if moment > enter), None)
        if leave is None or leave > end:
            return None
        if not any(sense < 0 and enter < moment < leave for moment, sense in lows):
            return enter
    return None
