"""The study's stop transient: the driver clocks, stop rises once, and clk must settle low.

This is the stop path of the schematic as it stands (stop buffer, park latch and gate, Mph
off, Mns on). The figures follow the gating rows of the specification: settle is the time
from stop's 50 % point to the last time clk is above 0.2 VDD, and recrossings count every
crossing of VDD/2 after clk first falls below 0.2 VDD, both to the end of the window.
"""

from pathlib import Path

from ..benches import decks
from ..benches import waveform as wave
from ..benches.reader import ReadError, read_settings, read_table
from ..render import render

SETTINGS = ("period", "stop_at", "window")
MNS = "@n.xdut.xmns.nsg13_lv_nmos[ide]"
INNER = ("v(xdut.vg)", "v(xdut.int)", "v(xdut.gp)", "v(xdut.gn)")
WARMUP_PERIODS = 4
WINDOW = 5e-9


def deck(design, phase):
    """The stop deck, with stop rising phase (0 to 1) of a period into the first period
    after the warm-up."""
    if not 0 <= phase < 1:
        raise ValueError(f"stop phase {phase!r} must lie in [0, 1)")
    counts, max_step = decks.run_settings(design, "steady")
    frequency = decks.table(design, "benches").get("frequency")
    shape = decks.pulse(design, frequency)
    period = shape["seconds"]
    edge = float(shape["edge"])
    stop_at = (WARMUP_PERIODS + phase) * period
    arrangement = design["cells"]["clock_driver"].get("arrangement", "zvs")
    return render("benches/study_stop.sp.j2", cell="clock_driver", pulse=shape,
                  warmup=WARMUP_PERIODS, phase=f"{phase:g}", stop_at=f"{stop_at:.6g}",
                  stop_end=f"{stop_at + edge:.6g}", window=f"{WINDOW:.6g}",
                  step=f"{max_step / 2:g}", stop=f"{stop_at + WINDOW:.6g}",
                  max_step=f"{max_step:g}", arrangement=arrangement, **decks.common(design))


def figures(data, settings):
    """settle_ns, recrossings, bump_frac, rail_settle_ns, inner_peak_frac and mns_peak_ma.

    bump_frac and rail_settle_ns look only at the time after vg has fallen below 0.8 VDD:
    the highest clk there, and the time from stop to the last moment clk is above 0.2 VDD
    there (0 when it never is)."""
    needed = ("v(clk)", "v(stop)", "v(src)", "v(xdut.vg)", MNS)
    missing = [name for name in needed if name not in data]
    if missing:
        raise ReadError(f"the stop waveforms hold no {', '.join(missing)}")
    time, clk = data["time"], data["v(clk)"]
    end = float(time[-1])
    vdd = wave.sample(time, data["v(src)"], settings["stop_at"])
    rising = [moment for moment, sense in wave.crossings(time, data["v(stop)"], vdd / 2)
              if sense > 0]
    if not rising:
        raise ReadError("stop never rises in the stop waveforms")
    start = rising[0]
    if end - start < settings["window"] * 0.99:
        raise ReadError(f"the stop run ends {(end - start) * 1e9:.3g} ns after stop, short of "
                        f"its {settings['window'] * 1e9:.3g} ns window")
    low = 0.2 * vdd
    crossings = [(moment, sense) for moment, sense in wave.crossings(time, clk, low)
                 if moment >= start]
    settle = wave.settle_time(time, clk, low, start, end)
    recrossings = wave.recrossings(time, clk, low, vdd / 2, start, end)
    # The bump is the highest clk once the gated rail has fallen below 0.8 VDD, which is
    # what Mns holds down while C_G empties through L_F. A runt pulse that the park latch
    # lets through comes earlier, while the chain still runs on vg, and is left to the
    # gating rows.
    collapse = [moment for moment, sense in wave.crossings(time, data["v(xdut.vg)"], 0.8 * vdd)
                if sense < 0 and moment >= start]
    if collapse:
        bump = wave.extreme(time, clk, collapse[0], end, max) / vdd
        late = [moment for moment, _ in crossings if moment >= collapse[0]]
        if wave.sample(time, clk, end) > low:
            rail_settle = end - start
        elif late:
            rail_settle = late[-1] - start
        else:
            rail_settle = 0.0
    else:
        bump, rail_settle = 1.0, end - start
    inner = [wave.extreme(time, data[name], start, end, max) for name in INNER if name in data]
    return {
        "settle_ns": settle * 1e9,
        "recrossings": recrossings,
        "bump_frac": bump,
        "rail_settle_ns": rail_settle * 1e9,
        "inner_peak_frac": max(inner) / vdd if inner else 0.0,
        "mns_peak_ma": wave.extreme(time, data[MNS], start, end, max) * 1e3,
    }


def read(folder):
    folder = Path(folder)
    return figures(read_table(folder / "study_stop.dat"),
                   read_settings(folder / "study_stop.settings", SETTINGS))
