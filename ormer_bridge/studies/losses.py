"""Where the driver's power goes: the loss of each device group from its terminal currents.

The loss deck is the steady deck with every transistor's four terminal currents and every
node voltage of the driver saved. A device's loss is the average over the measured periods
of the sum of its terminal currents times their node voltages, and the spiral's is its series
current times the voltage from int to clk. The drain-current integrals of Mp2 and Mn1 per
cycle are those of the reference's Figs. 6 and 7.
"""

import re
from pathlib import Path

import numpy as np

from ..benches import decks
from ..benches import waveform as wave
from ..benches.reader import ReadError, read_settings, read_table
from ..render import render

SETTINGS = ("period", "measured_periods", "files")
TERMINALS = ("ide", "ige", "ise", "ibe")
SPIRAL = "i(l.xdut.xlf.lspiral)"
PORTS = {"clk_in": "v(clk_in)", "stop": "v(stop)", "clk": "v(clk)", "vdd": "v(vdd)"}
GROUPS = (
    ("bridge_uw", ("MN1", "MP1", "MN2", "MP2")),
    ("gate_drivers_uw", ("GNN", "GNP", "MP3", "GNB", "GPP", "GPN", "MN3", "GPB")),
    ("chain_uw", ("S1N", "S1P", "S2N", "S2P", "PGN1", "PGN2", "PGP1", "PGP2")),
    ("park_stop_uw", ("SB1N", "SB1P", "SB2N", "SB2P", "CKIN", "CKIP", "WMFP1", "WMFP2",
                      "WMFN2", "WMFN1", "WMON", "WMOP", "WMBP1", "WMBP2", "WMBN2", "WMBN1",
                      "WSFP1", "WSFP2", "WSFN2", "WSFN1", "WSON", "WSOP", "WSBP1", "WSBP2",
                      "WSBN2", "WSBN1", "VLN", "VLP", "VL1N", "VL1P", "VL2N", "VL2P", "SENN1",
                      "SENN2", "SENN3", "SENP1", "SENP2", "SENP3", "VSD", "VSK", "VSP", "VSL",
                      "RDNN1", "RDNN2", "RDNP1", "RDNP2", "RDYN1", "RDYN2", "RDYP1", "RDYP2",
                      "RSFP1", "RSFP2", "RSFN2", "RSFN1", "RSON", "RSOP", "RSBP1", "RSBP2",
                      "RSBN2", "RSBN1", "RELN1", "RELN2", "RELN3", "RELP1", "RELP2", "RELP3",
                      "PLFP1", "PLFP2", "PLFN2", "PLFN1", "PLON", "PLOP", "PLBP1", "PLBP2",
                      "PLBN2", "PLBN1", "HDXN1", "HDXN2", "HDXP1", "HDXP2", "HDANA1",
                      "HDANA2", "HDANB1", "HDANB2", "HDAPA1", "HDAPA2", "HDAPB1", "HDAPB2",
                      "HD1N", "HD1P", "HD2N", "HD2P", "DV1N", "DV1P", "DV2N", "DV2P", "MVD",
                      "MNRN1", "MNRN2", "MNRP1", "MNRP2", "SD1N", "SD1P", "SD2N", "SD2P",
                      "SD3N", "SD3P")),
    ("header_uw", ("MPH",)),
    ("mns_uw", ("MNS", "MNH")),
)
LABELS = {"spiral_uw": "spiral", "bridge_uw": "bridge switches",
          "gate_drivers_uw": "gate drivers and helpers", "chain_uw": "chain and park gate",
          "park_stop_uw": "stop logic, vg discharge", "header_uw": "header Mph",
          "mns_uw": "Mns and its clamp", "load_uw": "into the load's sinks", "grid_uw": "grid model", "rest_uw": "rest (decaps, rounding)"}
FET = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)


def devices(cell_text):
    """{name: (drain, gate, source, body, model)} of the transistors of a cell's text."""
    found = {}
    for line in cell_text.splitlines():
        match = FET.match(line.strip())
        if match:
            found[match.group(1).upper()] = tuple(match.group(index) for index in range(2, 7))
    if not found:
        raise ReadError("the driver's cell holds no transistor")
    return found


def node_vector(node):
    if node in PORTS:
        return PORTS[node]
    if node in ("vss", "0"):
        return None
    return f"v(xdut.{node.lower()})"


def current_vector(name, model, terminal):
    return f"@n.xdut.x{name.lower()}.n{model.lower()}[{terminal}]"


def into(data, name, model, terminal):
    """Current into a terminal. The kit's PSP models give a PMOS's terminal currents with
    the opposite sign (an operating point of sg13_lv_pmos shows ide of the sign of the
    current leaving its drain), so they are turned round here."""
    sign = -1.0 if "pmos" in model.lower() else 1.0
    return sign * data[current_vector(name, model, terminal)]


def vectors(cell_text):
    found = devices(cell_text)
    nodes = sorted({node for terminals in found.values() for node in terminals[:4]})
    result = ["v(src)", "i(vsupply)", "i(vload)", SPIRAL, "v(xdut.int)", "v(clk)"]
    result += [vector for vector in map(node_vector, nodes) if vector and vector not in result]
    for name, (*_, model) in sorted(found.items()):
        result += [current_vector(name, model, terminal) for terminal in TERMINALS]
    return result


def deck(design, cell_text):
    counts, max_step = decks.run_settings(design, "steady")
    frequency = decks.table(design, "benches").get("frequency")
    shape = decks.pulse(design, frequency)
    stop = (counts["warmup_periods"] + counts["measured_periods"]) * shape["seconds"]
    return render("benches/study_loss.sp.j2", cell="clock_driver", pulse=shape,
                  measured=counts["measured_periods"], step=f"{max_step / 2:g}",
                  stop=f"{stop:.6g}", max_step=f"{max_step:g}", vectors=vectors(cell_text),
                  **decks.common(design))


def read(folder):
    """All the saved vectors of a loss run, and its settings."""
    folder = Path(folder)
    settings = read_settings(folder / "study_loss.settings", SETTINGS)
    data = {}
    for index in range(1, round(settings["files"]) + 1):
        table = read_table(folder / f"study_loss_{index}.dat")
        if "time" in data and (len(table["time"]) != len(data["time"])
                               or np.any(table["time"] != data["time"])):
            raise ReadError(f"{folder}: the loss tables do not share their time steps")
        data.update(table)
    return data, settings


def figures(data, settings, cell_text, grid_ohm):
    """Loss of each group in uW, the supply's power, and the Mp2 and Mn1 charges in pC."""
    found = devices(cell_text)
    missing = [vector for vector in vectors(cell_text) if vector not in data]
    if missing:
        raise ReadError(f"the loss waveforms hold no {', '.join(missing[:3])}"
                        f"{' and more' if len(missing) > 3 else ''}")
    time, period = data["time"], settings["period"]
    count = round(settings["measured_periods"])
    start, end = wave.last_periods(time, period, count)

    def voltage(node):
        vector = node_vector(node)
        return np.zeros_like(time) if vector is None else data[vector]

    def loss(name):
        drain, gate, source, body, model = found[name]
        power = sum(into(data, name, model, terminal) * voltage(node)
                    for terminal, node in zip(TERMINALS, (drain, gate, source, body)))
        return wave.average(time, power, start, end)

    values = {}
    listed = set()
    for group, names in GROUPS:
        present = [name for name in names if name in found]
        listed.update(present)
        values[group] = sum(loss(name) for name in present) * 1e6
    others = sorted(set(found) - listed)
    if others:
        raise ReadError(f"the loss groups do not name {', '.join(others)}")
    values["spiral_uw"] = wave.average(time, data[SPIRAL] * (data["v(xdut.int)"] - data["v(clk)"]),
                                    start, end) * 1e6
    supply = -data["v(src)"] * data["i(vsupply)"]
    values["supply_uw"] = wave.average(time, supply, start, end) * 1e6
    values["load_uw"] = wave.average(time, data["v(clk)"] * data["i(vload)"], start, end) * 1e6
    values["grid_uw"] = wave.average(time, grid_ohm * data["i(vsupply)"] ** 2, start, end) * 1e6
    accounted = sum(value for key, value in values.items() if key != "supply_uw")
    values["rest_uw"] = values["supply_uw"] - accounted

    mp2 = into(data, "MP2", found["MP2"][4], "ide")
    mn1 = into(data, "MN1", found["MN1"][4], "ide")
    values["mp2_net_pc"] = wave.integral(time, mp2, start, end) / count * 1e12
    values["mp2_returned_pc"] = wave.integral(time, np.maximum(mp2, 0), start, end) / count * 1e12
    values["mn1_pc"] = wave.integral(time, np.maximum(mn1, 0), start, end) / count * 1e12
    vdd = wave.average(time, data["v(src)"], start, end)
    edges = wave.crossings(time, data["v(clk)"], vdd / 2)
    falling = wave.half_cycle_charges(time, mn1, edges, period, start, end)[1]
    if not falling:
        raise ReadError("the loss run has no falling clk edge in its measured periods")
    values["mn1_falling_pc"] = sum(falling) / len(falling) * 1e12
    values["vdd"] = vdd
    values["load_pf"] = 1e12 * wave.switched_capacitance(time, data["i(vload)"], edges, period,
                                                         start, end, vdd)
    values["i_lf_peak_ma"] = (wave.extreme(time, data[SPIRAL], start, end, max)
                              - wave.extreme(time, data[SPIRAL], start, end, min)) / 2 * 1e3
    return values
