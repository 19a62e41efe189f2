"""Figures of the restart bench from the waveforms its deck wrote.

    python3 -m ormer_bridge.benches.restart [--dir FOLDER]

FOLDER (default $SIGNOFF_DIR) holds restart.settings and restart_N.dat for each case of
stop phase and length. Each case is judged from stop rising (or the start of the run,
when stop is high from the operating point on) to the end of its run, which holds
several periods of clocking after the release. The worst case of each figure is printed,
false_pulses is the sum over the cases, and every case's figures go to restart_cases.csv.
"""

import sys

from . import post, waveform as wave
from .gating import (VECTORS, inner_peak, latency_before, missing_vectors, phase_of,
                     write_cases)
from .reader import ReadError, read_settings, read_table

SETTINGS = ("period", "cases", "inverting")
# periods at the end of each run over which the clock must be back in step with clk_in
TAIL_PERIODS = 4


def stop_times(time, stop, vdd):
    """(start, release, held): stop's rise, or the start of the run when stop is high from
    the start on, and its fall."""
    edges = wave.crossings(time, stop, vdd / 2)
    rises = [moment for moment, sense in edges if sense > 0]
    falls = [moment for moment, sense in edges if sense < 0]
    held = stop[0] > vdd / 2
    if held and not rises and len(falls) == 1:
        return float(time[0]), falls[0], True
    if not held and len(rises) == 1 and len(falls) == 1 and rises[0] < falls[0]:
        return rises[0], falls[0], False
    raise ReadError("stop does not rise once and then fall once")


def case_figures(data, period, inverting):
    missing_vectors(data, VECTORS)
    time, clk = data["time"], data["v(clk)"]
    vdd = wave.average(time, data["v(src)"], time[0], time[-1])
    start, release, held = stop_times(time, data["v(stop)"], vdd)
    end = float(time[-1])
    if end - release < (TAIL_PERIODS + 1) * period:
        raise ReadError(f"the run ends {(end - release) * 1e12:.0f} ps after the release, "
                        f"short of {TAIL_PERIODS + 1} periods")

    # The latency is that of the clocking before stop, or of the last periods when the run
    # starts stopped; without one, every pulse lacks its input. The input edges while stop
    # is high must not be answered.
    inputs = wave.crossings(time, data["v(clk_in)"], vdd / 2)
    edges = wave.crossings(time, clk, vdd / 2)
    delay = latency_before(time, inputs, clk, vdd, period, end if held else start, inverting)
    answerable = [(moment, sense) for moment, sense in inputs
                  if moment < start or moment > release]
    first = wave.first_full_edge(time, clk, 0.1 * vdd, 0.9 * vdd, release, end)
    tail = end - TAIL_PERIODS * period
    timed = release if held else start
    return {
        "overshoot_frac": wave.extreme(time, clk, start, end, max) / vdd,
        "inner_peak_frac": inner_peak(data, start, end) / vdd,
        "false_pulses": wave.false_pulses(time, clk, answerable, 0.2 * vdd, 0.5 * vdd,
                                          0.8 * vdd, period, delay, start, end),
        "first_edge_cycles": ((first if first is not None else end) - release) / period,
        "tail_edge_errors": wave.edge_errors(inputs, edges, period, tail, end, inverting),
        "stop_periods": 0.0 if held else (release - start) / period,
        "phase_ps": 1e12 * phase_of(time, data["v(clk_in)"], vdd, timed, period),
    }


def figures(folder):
    """(every case's figures, the printed figures) of a run folder."""
    settings = read_settings(folder / "restart.settings", SETTINGS)
    count = round(settings["cases"])
    if count < 1:
        raise ReadError("restart.settings names no case")
    inverting = bool(round(settings["inverting"]))
    cases = [case_figures(read_table(folder / f"restart_{index}.dat"), settings["period"], inverting)
             for index in range(1, count + 1)]
    worst = max(cases, key=lambda case: case["overshoot_frac"])
    return cases, {
        "overshoot_frac": worst["overshoot_frac"],
        "overshoot_phase_ps": worst["phase_ps"],
        "overshoot_stop_periods": worst["stop_periods"],
        "inner_peak_frac": max(case["inner_peak_frac"] for case in cases),
        "false_pulses": sum(case["false_pulses"] for case in cases),
        "first_edge_cycles": max(case["first_edge_cycles"] for case in cases),
        "tail_edge_errors": sum(case["tail_edge_errors"] for case in cases),
    }


def main(argv=None):
    def compute(folder):
        cases, values = figures(folder)
        return values, lambda: write_cases(folder / "restart_cases.csv", cases)

    return post.run("restart", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
