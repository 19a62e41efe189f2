"""Figures of the gating bench from the waveforms and operating points its deck wrote.

    python3 -m ormer_bridge.benches.gating [--dir FOLDER]

FOLDER (default $SIGNOFF_DIR) holds gating.settings, gating.op and gating_N.dat for each
stop phase, and gating_tail.dat when the deck has the long run. Each phase is judged over
window_periods from the 50 % point of stop. The worst phase of each figure is printed, and
every phase's figures go to gating_phases.csv.
"""

import sys

from . import post, waveform as wave
from .reader import ReadError, read_settings, read_table

SETTINGS = ("period", "phases", "window_periods", "tail", "inverting")
OPERATING = ("stopped_high", "stopped_low")
VECTORS = ("v(clk_in)", "v(stop)", "v(clk)", "v(src)", "v(xdut.vg)", "v(xdut.int)")
INNER = ("v(xdut.vg)", "v(xdut.int)", "v(xdut.gp)", "v(xdut.gn)")


def missing_vectors(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise ReadError(f"the waveforms hold no {', '.join(missing)}")


def inner_peak(data, start, end):
    """The highest of the inner nets that the waveforms hold, in volts."""
    time = data["time"]
    return max(wave.extreme(time, data[name], start, end, max) for name in INNER if name in data)


def phase_of(time, clk_in, vdd, moment, period):
    """Time from the last rising edge of clk_in before moment. An edge up to 1 ps after it
    counts, since a stop timed on the edge lands on it only as closely as the samples
    allow."""
    edges = [edge for edge, sense in wave.crossings(time, clk_in, vdd / 2)
             if sense > 0 and edge <= moment + 1e-12]
    return moment - edges[-1] if edges else period


def latency_before(time, inputs, clk, vdd, period, moment, inverting):
    """Delay of clk behind clk_in over the last periods of clocking before moment."""
    edges = wave.crossings(time, clk, vdd / 2)
    reference = [(edge, sense) for edge, sense in inputs if edge < moment - period][-8:]
    return wave.latency(reference, edges, period, inverting)


def phase_figures(data, period, window, inverting):
    """settle, recrossings, false pulses, the inner and clk peaks and the phase of one stop.

    Only the input edges sent before stop may be answered after it. Bumps of clk that stay
    under VDD/2 are left to settle_ns, so false_pulses judges only what crosses VDD/2."""
    missing_vectors(data, VECTORS)
    time, clk = data["time"], data["v(clk)"]
    vdd = wave.average(time, data["v(src)"], time[0], time[-1])
    rises = [moment for moment, sense in wave.crossings(time, data["v(stop)"], vdd / 2)
             if sense > 0]
    if len(rises) != 1:
        raise ReadError(f"stop rises {len(rises)} times, not once")
    start = rises[0]
    end = start + window * period
    if end > time[-1]:
        raise ReadError(f"the run ends {(end - time[-1]) * 1e12:.0f} ps before the window does")
    inputs = wave.crossings(time, data["v(clk_in)"], vdd / 2)
    delay = latency_before(time, inputs, clk, vdd, period, start, inverting)
    sent = [(moment, sense) for moment, sense in inputs if moment < start]
    return {
        "settle_ns": 1e9 * wave.settle_time(time, clk, 0.2 * vdd, start, end),
        "recrossings": wave.recrossings(time, clk, 0.2 * vdd, 0.5 * vdd, start, end),
        "false_pulses": wave.false_pulses(time, clk, sent, 0.2 * vdd, 0.5 * vdd, 0.8 * vdd,
                                          period, delay, start, end, judged=0.5 * vdd),
        "inner_peak_frac": inner_peak(data, start, end) / vdd,
        "clk_peak_frac": wave.extreme(time, clk, start, end, max) / vdd,
        "vg_end_frac": wave.sample(time, data["v(xdut.vg)"], end) / vdd,
        "phase_ps": 1e12 * phase_of(time, data["v(clk_in)"], vdd, start, period),
    }


def tail_current(data):
    """Supply current averaged over the last tenth of the long run, in A."""
    missing_vectors(data, ("v(src)", "v(xdut.vg)", "i(vsupply)"))
    time = data["time"]
    end = float(time[-1])
    return -wave.average(time, data["i(vsupply)"], end - (end - float(time[0])) / 10, end)


def stopped(operating):
    """The higher supply current of the two held levels of clk_in, in A."""
    return max(operating["stopped_high"], operating["stopped_low"])


def figures(folder):
    """(every phase's figures, the printed figures) of a run folder."""
    settings = read_settings(folder / "gating.settings", SETTINGS)
    count = round(settings["phases"])
    if count < 1:
        raise ReadError("gating.settings names no phase")
    operating = read_settings(folder / "gating.op", OPERATING)
    inverting = bool(round(settings["inverting"]))
    phases = [phase_figures(read_table(folder / f"gating_{index}.dat"), settings["period"],
                            round(settings["window_periods"]), inverting)
              for index in range(1, count + 1)]
    worst = max(phases, key=lambda phase: phase["settle_ns"])
    values = {
        "settle_ns": worst["settle_ns"],
        "settle_phase_ps": worst["phase_ps"],
        "recrossings": max(phase["recrossings"] for phase in phases),
        "false_pulses": sum(phase["false_pulses"] for phase in phases),
        "inner_peak_frac": max(phase["inner_peak_frac"] for phase in phases),
        "clk_peak_frac": max(phase["clk_peak_frac"] for phase in phases),
        "vg_end_frac": max(phase["vg_end_frac"] for phase in phases),
        "stopped_ua": 1e6 * stopped(operating),
        "stopped_high_ua": 1e6 * operating["stopped_high"],
        "stopped_low_ua": 1e6 * operating["stopped_low"],
    }
    if round(settings["tail"]):
        values["stopped_tran_ua"] = 1e6 * tail_current(read_table(folder / "gating_tail.dat"))
    return phases, values


def write_cases(path, cases):
    names = list(cases[0])
    lines = [",".join(names)] + [",".join(f"{case[name]:.6g}" for name in names) for case in cases]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    def compute(folder):
        phases, values = figures(folder)
        return values, lambda: write_cases(folder / "gating_phases.csv", phases)

    return post.run("gating", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
