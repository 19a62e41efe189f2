"""Tables and the plot of the K and helper study, for doc/study.rst and build/study."""

import json
import math
from pathlib import Path

from . import k_study, losses, points, ranking

CORNER_SHORT = {"slow_hot": "SH", "fast_cold": "FC", "ss_cold": "SC"}
ROW_SHORT = {"rise": "rise", "fall": "fall", "duty": "duty", "overshoot": "over",
             "edge_errors": "errors", "header_drop": "drop"}


def grid_table(header, rows):
    """An RST simple table; every cell is text."""
    cells = [header] + rows
    widths = [max(len(line[index]) for line in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(values):
        return "  ".join(text.ljust(width) for text, width in zip(values, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule, ""])


def mw(value):
    return f"{value / 1000:.2f}"


def describe(point):
    if point.arrangement == "simplified":
        return f"simplified, legs {point.leg1:g} / {point.leg2:g}, C_G {point.c_g}"
    return f"zvs, legs {point.leg1:g} / {point.leg2:g}, bypass {point.bypass:g}, C_G {point.c_g}"


def cell(record):
    """A pass-map cell: the driver's power where the point passes, else its first miss."""
    steady = record["steady"]
    misses = ranking.failures(steady)
    if misses:
        corner, row, value, _ = misses[0]
        more = f" +{len(misses) - 1}" if len(misses) > 1 else ""
        return f"{CORNER_SHORT[corner]} {ROW_SHORT[row]} {value:.4g}{more}"
    if ranking.missing(steady):
        return "SH ok"
    if record["saving"]:
        return f"ok {mw(record['saving']['power_driver_2g_uw'])}"
    return "ok"


def spiral_rows(study):
    rows = []
    for k, spiral in sorted(study.spirals.items()):
        sizes = spiral.sizes
        low = min(value[0] for value in spiral.spread.values())
        high = max(value[1] for value in spiral.spread.values())
        worst = max(abs(low), abs(high))
        rows.append([f"{k:g}", f"{spiral.inductance * 1e9:.3f}", f"{sizes['turns']}",
                     f"{sizes['width']:g}", f"{sizes['space']:g}", f"{sizes['d_out']:g}",
                     f"{spiral.area:.4f}", f"{spiral.resistance:.2f}", f"{spiral.r_2g:.2f}",
                     f"{low * 100:+.1f} to {high * 100:+.1f}", "yes" if worst <= 0.03 else "no"])
    return grid_table(["K", "L (nH)", "turns", "width (um)", "space (um)", "d_out (um)",
                       "area (mm2)", "R_dc (ohm)", "R 2 GHz (ohm)", "L spread (%)",
                       "within 3 %"], rows)


def mns_rows(study):
    rows = []
    for arrangement, c_g in study.stop_keys():
        phase = study.phase[arrangement, c_g]
        for k in k_study.K_VALUES:
            width = study.mns[arrangement, k, c_g]
            tried = sorted((record["point"].shorting, record["stop"][phase])
                           for record in study.records.values()
                           if record["point"] == study.stop_point(arrangement, k,
                                                                  record["point"].shorting, c_g)
                           and phase in record["stop"])
            for shorting, figures in tried:
                rows.append([arrangement, f"{c_g}", f"{k:g}", f"{shorting:g}",
                             "yes" if shorting == width else "",
                             f"{figures['settle_ns']:.2f}", f"{figures['recrossings']:.0f}",
                             f"{figures['bump_frac']:.3f}", f"{figures['mns_peak_ma']:.1f}",
                             f"{figures['inner_peak_frac']:.3f}"])
    return grid_table(["arrangement", "C_G units", "K", "Mns (um)", "chosen", "settle (ns)",
                       "recrossings", "bump (VDD)", "Mns peak (mA)", "inner peak (VDD)"], rows)


def phase_rows(study):
    rows = []
    for arrangement, c_g in study.stop_keys():
        point = study.stop_point(arrangement, min(k_study.K_VALUES), k_study.MNS_LADDER[0], c_g)
        for phase in k_study.STOP_PHASES:
            figures = study.records[point.name]["stop"][phase]
            rows.append([arrangement, f"{c_g}", f"{phase:g}", f"{figures['settle_ns']:.2f}",
                         f"{figures['recrossings']:.0f}", f"{figures['bump_frac']:.3f}",
                         "worst" if phase == study.phase[arrangement, c_g] else ""])
    return grid_table(["arrangement", "C_G units", "stop phase (periods)", "settle (ns)",
                       "recrossings", "bump (VDD)", ""], rows)


def settings_rows(study, settings):
    rows = []
    for point in settings:
        record = study.records[point.name]
        figures = record["steady"]["slow_hot"]
        phase = min((value for (arrangement, _), value in study.phase.items()
                     if arrangement == "simplified"), default=None)
        phase = study.phase.get(("simplified", min(c_g for arrangement, c_g in study.phase
                                                   if arrangement == "simplified")), phase)
        stopped = record["stop"].get(phase)
        rows.append([f"{point.taper:g}", f"{point.c_g}", f"{point.shorting:g}",
                     f"{figures['rise_ps']:.1f}", f"{figures['fall_ps']:.1f}",
                     f"{figures['vg_min']:.3f}", f"{figures['header_drop_mv']:.1f}",
                     "" if stopped is None else f"{stopped['settle_ns']:.2f}",
                     "" if stopped is None else f"{stopped['bump_frac']:.3f}"])
    return grid_table(["chain taper", "C_G units", "Mns (um)", "rise (ps)", "fall (ps)",
                       "vg min (V)", "drop (mV)", "stop settle (ns)", "stop bump (VDD)"], rows)


def pass_maps(study):
    texts = []
    groups = study.groups()
    for arrangement in points.ARRANGEMENTS:
        kinds = sorted({(group[2], group[3]) for group in groups if group[0] == arrangement},
                       reverse=True)
        for variant, c_g in kinds:
            chosen = [group for group in groups
                      if group[0] == arrangement and group[2:] == (variant, c_g)]
            scales = sorted({scale for group in chosen for scale in study.scales(group)})
            rows = []
            for group in chosen:
                row = [f"{group[1]:g}"]
                for scale in scales:
                    record = study.records.get(study.group_point(group, scale).name)
                    row.append(cell(record) if record and record["steady"] else "")
                rows.append(row)
            title = (f"leg 2 at {variant:g} times leg 1's scale, C_G of {c_g} units"
                     if arrangement == "simplified" else f"bypass {variant:g} times its helper")
            texts.append(f"{arrangement.capitalize()} arrangement, {title}:\n\n"
                         + grid_table(["K"] + [f"{scale:g}" for scale in scales], rows))
    return "\n".join(texts)


def corner_rows(study, best):
    rows = []
    for (arrangement, k), (name, passing) in sorted(best.items()):
        record = study.records[name]
        point = record["point"]
        entry = [arrangement, f"{k:g}", f"{point.leg1:g} / {point.leg2:g}",
                 f"{point.bypass:g}" if arrangement == "zvs" else "", f"{point.c_g}",
                 f"{point.shorting:g}"]
        for corner in points.STUDY_CORNERS:
            figures = record["steady"].get(corner)
            entry.append("" if figures is None else
                         f"{figures['rise_ps']:.1f} / {figures['fall_ps']:.1f} / {figures['duty_pct']:.1f}")
        entry.append("pass" if passing else "; ".join(
            f"{CORNER_SHORT[corner]} {row}" for corner, row, _, _ in ranking.failures(record["steady"])))
        rows.append(entry)
    return grid_table(["arrangement", "K", "legs", "bypass", "C_G units", "Mns (um)",
                       "SH rise / fall / duty", "FC rise / fall / duty", "SC rise / fall / duty",
                       "verdict"], rows)


def ranked_rows(study, ranked, count=12):
    rows = []
    for index, candidate in enumerate(ranked[:count], start=1):
        record = study.records[candidate.name]
        point, saving = record["point"], record["saving"]
        rows.append([f"{index}", describe(point), f"{point.k:g}", f"{point.shorting:g}",
                     mw(saving["power_driver_2g_uw"]), mw(saving["power_driver_1g5_uw"]),
                     mw(saving["power_reference_2g_uw"]), mw(saving["power_matched_2g_uw"]),
                     mw(saving["power_reference_1g5_uw"]), mw(saving["power_matched_1g5_uw"]),
                     f"{saving['saving_2g_pct']:.1f}", f"{saving['saving_1g5_pct']:.1f}",
                     f"{saving['saving_matched_2g_pct']:.1f}", f"{saving['saving_matched_1g5_pct']:.1f}"])
    return grid_table(["rank", "point", "K", "Mns (um)", "2 GHz (mW)", "1.5 GHz (mW)",
                       "FO4 2 GHz (mW)", "matched 2 GHz (mW)", "FO4 1.5 GHz (mW)",
                       "matched 1.5 GHz (mW)", "vs FO4 2 GHz (%)", "vs FO4 1.5 GHz (%)",
                       "vs matched 2 GHz (%)", "vs matched 1.5 GHz (%)"], rows)


LOSS_KEYS = ("spiral_uw", "bridge_uw", "gate_drivers_uw", "chain_uw", "header_uw", "mns_uw",
             "park_stop_uw", "load_uw", "grid_uw", "rest_uw")


def loss_rows(study, best):
    rows = []
    for (arrangement, k), (name, passing) in sorted(best.items()):
        loss = study.records[name]["loss"]
        rows.append([arrangement, f"{k:g}", "yes" if passing else "no", mw(loss["supply_uw"]),
                     *(mw(loss[key]) for key in LOSS_KEYS),
                     f"{loss['mp2_net_pc']:.2f}", f"{loss['mp2_returned_pc']:.2f}",
                     f"{loss['mn1_pc']:.2f}", f"{loss['i_lf_peak_ma']:.1f}"])
    return grid_table(["arrangement", "K", "passes", "supply", *(losses.LABELS[key] for key in LOSS_KEYS),
                       "Mp2 net (pC)", "Mp2 returned (pC)", "Mn1 (pC)", "I_LF peak (mA)"], rows)


def hand_rows(study):
    """Equation (3) against the fixed-size sweep over K, for the table and the plot."""
    rows, values = [], {}
    for (arrangement, k), name in sorted(study.sweep.items()):
        record = study.records[name]
        estimate = k_study.equation3(study, name)
        passing = ranking.passes(record["steady"])
        values[arrangement, k] = (estimate, record["loss"]["supply_uw"], passing)
        rows.append([arrangement, f"{k:g}", describe(record["point"]), f"{record['point'].shorting:g}",
                     f"{estimate['c_clk_pf']:.3f}", f"{estimate['alpha']:.3f}",
                     f"{estimate['r_eq']:.2f}",
                     mw(estimate["power_uw"]) if math.isfinite(estimate["power_uw"]) else "no triangle",
                     mw(record["loss"]["supply_uw"]), "yes" if passing else "no"])
    return grid_table(["arrangement", "K", "sizes", "Mns (um)", "C_clk (pF)", "alpha",
                       "R_eq (ohm)", "equation (3) (mW)", "simulated (mW)", "passes"], rows), values


def minima(values):
    """K of the least equation (3) and of the least simulated power, per arrangement."""
    found = {}
    for arrangement in points.ARRANGEMENTS:
        entries = [(k, value) for (name, k), value in values.items() if name == arrangement]
        if not entries:
            continue
        hand = [(value[0]["power_uw"], k) for k, value in entries if math.isfinite(value[0]["power_uw"])]
        simulated = min((value[1], k) for k, value in entries)
        found[arrangement] = (min(hand) if hand else None, simulated)
    return found


def minima_rows(values):
    rows = []
    for arrangement, (hand, simulated) in minima(values).items():
        rows.append([arrangement, "" if hand is None else f"{hand[1]:g}",
                     "" if hand is None else mw(hand[0]), f"{simulated[1]:g}", mw(simulated[0])])
    return grid_table(["arrangement", "K of least equation (3)", "equation (3) (mW)",
                       "K of least simulated", "simulated (mW)"], rows)


def direction_rows(study):
    rows = []
    for k in k_study.K_VALUES:
        for scale in (0.2, 0.35, 0.5, 1.0):
            estimate = k_study.direction_estimate(study, k, scale)
            if estimate is None:
                rows.append([f"{k:g}", f"{scale:g}", "", "", "", "no triangle", "", ""])
                continue
            rows.append([f"{k:g}", f"{scale:g}", f"{estimate['r_eq']:.2f}", f"{estimate['peak_ma']:.1f}",
                         f"{estimate['edge_ps']:.0f}", mw(estimate["conduction_uw"]),
                         mw(estimate["gates_uw"]), mw(estimate["total_uw"])])
    return grid_table(["K", "leg scale", "R_eq (ohm)", "I_LF peak (mA)", "edge by L_F (ps)",
                       "conduction (mW)", "gates (mW)", "total (mW)"], rows)


def check_rows(study, name):
    rows = []
    for phase, figures in sorted(study.records[name]["stop"].items()):
        rows.append([f"{phase:g}", f"{figures['settle_ns']:.2f}", f"{figures['recrossings']:.0f}",
                     f"{figures['bump_frac']:.3f}", f"{figures['inner_peak_frac']:.3f}",
                     f"{figures['mns_peak_ma']:.1f}"])
    return grid_table(["stop phase (periods)", "settle (ns)", "recrossings", "bump (VDD)",
                       "inner peak (VDD)", "Mns peak (mA)"], rows)


def plot(study, values, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    colours = {"simplified": "tab:blue", "zvs": "tab:red"}
    for arrangement in points.ARRANGEMENTS:
        found = sorted((k, value) for (name, k), value in values.items() if name == arrangement)
        if not found:
            continue
        ks = [k for k, _ in found]
        axis.plot(ks, [value[1] / 1000 for _, value in found], "-", color=colours[arrangement],
                  label=f"{arrangement}, simulated")
        for k, (_, power, passing) in found:
            axis.plot([k], [power / 1000], "o", color=colours[arrangement],
                      markerfacecolor=colours[arrangement] if passing else "white")
        hand_points = [(k, value[0]["power_uw"] / 1000) for k, value in found
                       if math.isfinite(value[0]["power_uw"])]
        axis.plot([k for k, _ in hand_points], [power for _, power in hand_points], "--",
                  color=colours[arrangement], label=f"{arrangement}, equation (3)")
    savings = [record["saving"] for record in study.records.values() if record["saving"]]
    if savings:
        reference = savings[0]["power_reference_2g_uw"]
        axis.axhline(reference / 1000, color="k", linestyle=":", label="FO4 reference")
        axis.axhline(reference * 0.85 / 1000, color="tab:green", linestyle=":",
                     label="15 % under FO4")
    axis.set_xscale("log")
    axis.minorticks_off()
    axis.set_xticks(list(k_study.K_VALUES))
    axis.set_xticklabels([f"{k:g}" for k in k_study.K_VALUES])
    axis.set_ylim(0, 1.3 * max(value[1] for value in values.values()) / 1000)
    axis.set_xlabel("K = L_F / 8.03 nH")
    axis.set_ylabel("supply power at typical, 2 GHz (mW)")
    axis.set_title("Fixed sizes over K (filled: passes every row)", fontsize=10)
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def summary(study, best, ranked):
    def record_of(name):
        record = study.records[name]
        return {"point": record["point"].__dict__, "steady": record["steady"],
                "saving": record["saving"], "loss": record["loss"],
                "stop": {f"{phase:g}": value for phase, value in record["stop"].items()}}

    return {
        "command": k_study.COMMAND,
        "runs": study.pool.count,
        "spirals": {f"{k:g}": {"sizes": spiral.sizes, "inductance": spiral.inductance,
                               "resistance": spiral.resistance, "r_2g": spiral.r_2g,
                               "area": spiral.area, "spread": spiral.spread,
                               "skipped": spiral.skipped}
                    for k, spiral in study.spirals.items()},
        "mns": {f"{arrangement} {k:g} {c_g}": width
                for (arrangement, k, c_g), width in study.mns.items()},
        "phase": {f"{arrangement} {c_g}": phase for (arrangement, c_g), phase in study.phase.items()},
        "stop_missed": [list(key) for key in study.stop_missed],
        "best": {f"{arrangement} {k:g}": {"name": name, "passes": passing}
                 for (arrangement, k), (name, passing) in best.items()},
        "ranked": [candidate.name for candidate in ranked],
        "sweep": {f"{arrangement} {k:g}": name for (arrangement, k), name in study.sweep.items()},
        "points": {name: record_of(name) for name in study.records},
    }


def write(study, settings, best, ranked, doc, out):
    chosen = ranked[0].name if ranked else None
    hand_text, values = hand_rows(study) if study.sweep else ("No point passes, so no sweep ran.", {})
    if chosen:
        point = study.records[chosen]["point"]
        differences = points.differences(study.design, point, study.spirals[point.k].sizes)
        held = ("The design file holds the first point of the ranking." if not differences else
                "The design file differs from the first point of the ranking in "
                + "; ".join(differences) + ".")
    else:
        held = "No point passes every row."
    sections = [
        (".. Generated by python3 -m ormer_bridge.studies.k_study; do not edit.", ""),
        ("study-runs", f"The study took {study.pool.count} ngspice runs, one thread each. {held}"),
        ("study-spirals", spiral_rows(study)),
        ("study-phases", phase_rows(study)),
        ("study-mns", mns_rows(study)),
        ("study-settings", settings_rows(study, settings)),
        ("study-pass-map", pass_maps(study)),
        ("study-corners", corner_rows(study, best)),
        ("study-ranked", ranked_rows(study, ranked)),
        ("study-losses", loss_rows(study, best)),
        ("study-hand", hand_text),
        ("study-minima", minima_rows(values) if values else ""),
        ("study-direction", direction_rows(study)),
        ("study-check", check_rows(study, chosen) if chosen else "No point passes every row."),
    ]
    doc.mkdir(parents=True, exist_ok=True)
    parts = [sections[0][0], ""]
    for label, text in sections[1:]:
        parts += [f".. {label}", "", text, ""]
    text = "\n".join(parts).rstrip() + "\n"
    (doc / "study_results.rst").write_text(text)
    if values:
        plot(study, values, doc / "study_power.png")
    (out / "summary.json").write_text(json.dumps(summary(study, best, ranked), indent=1, default=str))
    return text
