"""Piecewise-linear clock waveforms with known edges, duty and charge."""

import numpy as np

STEP = 0.5e-12


def pwl(points, step=STEP):
    """Samples of a piecewise-linear waveform on a fine grid that holds every corner."""
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    grid = np.arange(times[0], times[-1], step)
    time = np.union1d(grid, times)
    return time, np.interp(time, times, values)


def clock(period, vdd, cycles, rises, falls, high=None, delay=0.0, start_high=False):
    """Corner points of a clock whose n-th rise and fall take rises[n] and falls[n] from 0
    to 100 %. high is the time each cycle spends above its midpoint (default half a period).
    With start_high the wave starts high and falls first."""
    high = period / 2 if high is None else high
    points = [(0.0, vdd if start_high else 0.0)]
    for cycle in range(cycles):
        rise, fall = rises[cycle % len(rises)], falls[cycle % len(falls)]
        base = delay + cycle * period + period / 4
        if start_high:
            down = base
            up = base + (period - high)
            points += [(down - fall / 2, vdd), (down + fall / 2, 0.0),
                       (up - rise / 2, 0.0), (up + rise / 2, vdd)]
        else:
            up = base
            down = base + high
            points += [(up - rise / 2, 0.0), (up + rise / 2, vdd),
                       (down - fall / 2, vdd), (down + fall / 2, 0.0)]
    points.append((delay + cycles * period + period / 4, points[-1][1]))
    return pwl(points)


def together(*waves):
    """Several (time, values) waveforms on one time axis that holds every sample of each."""
    time = waves[0][0]
    for other, _ in waves[1:]:
        time = np.union1d(time, other)
    # times closer than an attosecond would print as one
    time = np.unique(np.round(time, 18))
    return time, [np.interp(time, other, values) for other, values in waves]
