"""Figures of the saving bench from the waveforms its deck wrote.

    python3 -m ormer_bridge.benches.saving [--dir FOLDER]

FOLDER (default $SIGNOFF_DIR) holds saving.settings and one saving_TAG.dat for each
frequency (2g, 1g5). Each circuit's power is the average power of its ideal source over
the last measured whole periods of its frequency. The savings are against the FO4
reference and the matched chain at each frequency, and hand_ratio is equation (1) at the
first frequency over the reference chain's simulated power there.
"""

import re
import sys
from pathlib import Path

from ..models import hand
from . import post, waveform as wave
from .reader import ReadError, read_table, read_values

CIRCUITS = ("driver", "reference", "matched")
SETTINGS = ("measured_periods", "inverting", "reference_extra_pf")


def saving(power, reference):
    """Saving in percent of the reference's power; negative when the circuit draws more."""
    if not reference > 0:
        raise wave.WaveformError(f"the reference draws {reference:g} W, so no saving can be taken")
    return 100 * (reference - power) / reference


def circuit_figures(data, name, tag, period, count, inverting):
    keys = {key: f"{key}_{name}_{tag}" for key in ("src", "vsupply", "clk_in", "clk", "vload")}
    vectors = {"src": f"v({keys['src']})", "supply": f"i({keys['vsupply']})",
               "input": f"v({keys['clk_in']})", "clk": f"v({keys['clk']})",
               "load": f"i({keys['vload']})"}
    missing = [vector for vector in vectors.values() if vector not in data]
    if missing:
        raise ReadError(f"the {tag} waveforms hold no {', '.join(missing)}")
    time = data["time"]
    start, end = wave.last_periods(time, period, count)
    vdd = wave.average(time, data[vectors["src"]], start, end)
    power = wave.average(time, -data[vectors["src"]] * data[vectors["supply"]], start, end)
    edges = wave.crossings(time, data[vectors["clk"]], vdd / 2)
    inputs = wave.crossings(time, data[vectors["input"]], vdd / 2)
    load = wave.switched_capacitance(time, data[vectors["load"]], edges, period, start, end, vdd)
    return {"power": power, "vdd": vdd, "load": load,
            "edge_errors": wave.edge_errors(inputs, edges, period, start, end, inverting)}


def figures(folder, settings):
    tags = [name[len("period_"):] for name in settings if name.startswith("period_")]
    if not tags:
        raise ReadError("saving.settings names no period_TAG")
    count = round(settings["measured_periods"])
    inverting = bool(round(settings["inverting"]))
    values, first = {}, None
    for tag in tags:
        period = settings[f"period_{tag}"]
        data = read_table(Path(folder, f"saving_{tag}.dat"))
        found = {name: circuit_figures(data, name, tag, period, count, inverting)
                 for name in CIRCUITS}
        for name in CIRCUITS:
            values[f"power_{name}_{tag}_uw"] = 1e6 * found[name]["power"]
            values[f"edge_errors_{name}_{tag}"] = found[name]["edge_errors"]
        values[f"saving_{tag}_pct"] = saving(found["driver"]["power"], found["reference"]["power"])
        values[f"saving_matched_{tag}_pct"] = saving(found["driver"]["power"],
                                                     found["matched"]["power"])
        if first is None:
            first = (tag, period, found["reference"])
    tag, period, reference = first
    c_clk = reference["load"] + settings["reference_extra_pf"] * 1e-12
    estimate = hand.equation1(c_clk, reference["vdd"], 1 / period)
    values["c_clk_pf"] = 1e12 * c_clk
    values[f"equation1_{tag}_uw"] = 1e6 * estimate
    values["hand_ratio"] = hand.hand_ratio(estimate, reference["power"])
    return values


def main(argv=None):
    def compute(folder):
        path = folder / "saving.settings"
        if not path.is_file():
            raise ReadError(f"{path} does not exist")
        text = path.read_text(errors="replace")
        names = [match.lower() for match in re.findall(r"(?m)^\s*(period_\w+)\s*=", text)]
        settings = read_values(text, [*SETTINGS, *names], str(path))
        return figures(str(folder), settings), None

    return post.run("saving", compute, argv, errors=(hand.HandModelError,))


if __name__ == "__main__":
    sys.exit(main())
