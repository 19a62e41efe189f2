"""Figures of the steady bench from the waveforms its deck wrote.

    python3 -m ormer_bridge.benches.steady [--dir FOLDER]

FOLDER (default $SIGNOFF_DIR) holds steady.dat and steady.settings. Every figure is taken
over the last measured periods at the load's clk pin, which is the far sink's input in
the schematic, and printed as 'name = number'.
"""

import sys

from . import post, waveform as wave
from .reader import ReadError, read_settings, read_table

SETTINGS = ("period", "measured_periods", "inverting")
VECTORS = ("v(clk_in)", "v(clk)", "v(vdd)", "v(src)", "v(xdut.vg)", "i(vsupply)", "i(vload)")


def figures(data, settings):
    """Every figure of the steady bench, in its printed unit."""
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise ReadError(f"the waveforms hold no {', '.join(missing)}")
    time = data["time"]
    period = settings["period"]
    count = round(settings["measured_periods"])
    start, end = wave.last_periods(time, period, count)
    vdd = wave.average(time, data["v(src)"], start, end)
    clk = data["v(clk)"]
    half = period / 2

    rises = wave.transition_times(time, clk, 0.1 * vdd, 0.9 * vdd, start, end, 1, half)
    falls = wave.transition_times(time, clk, 0.1 * vdd, 0.9 * vdd, start, end, -1, half)
    power = -data["v(src)"] * data["i(vsupply)"]
    edges = wave.crossings(time, clk, vdd / 2)
    inputs = wave.crossings(time, data["v(clk_in)"], vdd / 2)
    inverting = bool(round(settings["inverting"]))
    delay = wave.latency(inputs, edges, period, inverting)
    return {
        "rise_ps": wave.worst(rises, half) * 1e12,
        "fall_ps": wave.worst(falls, half) * 1e12,
        "duty_pct": 100 * wave.duty(time, clk, vdd / 2, start, end),
        "header_drop_mv": 1000 * wave.average(time, data["v(vdd)"] - data["v(xdut.vg)"], start, end),
        "overshoot_frac": wave.extreme(time, clk, start, end, max) / vdd,
        "load_pf": 1e12 * wave.switched_capacitance(time, data["i(vload)"], edges, period,
                                                    start, end, vdd),
        "power_uw": 1e6 * wave.average(time, power, start, end),
        "vg_min": wave.extreme(time, data["v(xdut.vg)"], start, end, min),
        "edge_errors": wave.edge_errors(inputs, edges, period, start, end, inverting),
        "latency_ps": (delay if delay is not None else period) * 1e12,
    }


def main(argv=None):
    def compute(folder):
        settings = read_settings(folder / "steady.settings", SETTINGS)
        return figures(read_table(folder / "steady.dat"), settings), None

    return post.run("steady", compute, argv)


if __name__ == "__main__":
    sys.exit(main())
