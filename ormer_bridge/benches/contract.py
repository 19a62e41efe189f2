"""Figures of the contract bench from the waveforms its deck wrote.

    python3 -m ormer_bridge.benches.contract [--dir FOLDER]

FOLDER (default $SIGNOFF_DIR) holds contract.settings, contract_frozen_1.dat and
contract_frozen_2.dat (clk_in frozen high, then low, after clocking with stop low), and
contract_N.dat for each power-up with stop high. The frozen current is the supply's
average over the last period of its run. powerup_pulses counts every stretch of clk above 0.2 VDD
in the power-up runs, with VDD the supply's final value.
"""

import sys

from . import post, waveform as wave
from .gating import missing_vectors
from .reader import ReadError, read_settings, read_table

SETTINGS = ("period", "frozen_periods", "powerups")
FROZEN = ("v(clk_in)", "v(src)", "i(vsupply)")
POWERUP = ("v(clk_in)", "v(stop)", "v(clk)", "v(src)", "v(xdut.vg)")


def frozen_current(data, period):
    """Supply current over the last period of a frozen run, in A."""
    missing_vectors(data, FROZEN)
    start, end = wave.last_periods(data["time"], period, 1)
    return -wave.average(data["time"], data["i(vsupply)"], start, end)


def powerup(data):
    """(stretches of clk above 0.2 VDD, highest clk over VDD) of one power-up run."""
    missing_vectors(data, POWERUP)
    time, clk = data["time"], data["v(clk)"]
    vdd = float(data["v(src)"][-1])
    if not vdd > 0:
        raise ReadError("the supply is not up at the end of the power-up run")
    peak = wave.extreme(time, clk, time[0], time[-1], max)
    return len(wave.excursions(time, clk, 0.2 * vdd)), peak / vdd


def figures(folder):
    settings = read_settings(folder / "contract.settings", SETTINGS)
    high, low = (frozen_current(read_table(folder / f"contract_frozen_{index}.dat"),
                              settings["period"]) for index in (1, 2))
    count = round(settings["powerups"])
    if count < 1:
        raise ReadError("contract.settings names no power-up run")
    runs = [powerup(read_table(folder / f"contract_{index}.dat")) for index in range(1, count + 1)]
    return {
        "frozen_ma": 1e3 * max(high, low),
        "frozen_high_ma": 1e3 * high,
        "frozen_low_ma": 1e3 * low,
        "powerup_pulses": sum(pulses for pulses, _ in runs),
        "powerup_clk_peak_frac": max(peak for _, peak in runs),
    }


def main(argv=None):
    return post.run("contract", lambda folder: (figures(folder), None), argv)


if __name__ == "__main__":
    sys.exit(main())
