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
        return f"simplified, legs {point.leg1:g} / {point.leg2:g}"
    return f"zvs, legs {point.leg1:g} / {point.leg2:g}, bypass {point.bypass:g}"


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
    for arrangement in points.ARRANGEMENTS:
        phase = study.phase[arrangement]
        for k in k_study.K_VALUES:
            width = study.mns[arrangement, k]
            point = study.stop_point(arrangement, k, width)
            figures = study.records[point.name]["stop"][phase]
            rows.append([arrangement, f"{k:g}", f"{width:g}", f"{figures['bump_frac']:.3f}",
                         f"{figures['mns_peak_ma']:.1f}", f"{figures['settle_ns']:.2f}",
                         f"{figures['recrossings']:.0f}", f"{figures['inner_peak_frac']:.3f}"])
    return grid_table(["arrangement", "K", "Mns (um)", "bump (VDD)", "Mns peak (mA)",
                       "settle (ns)", "recrossings", "inner peak (VDD)"], rows)


def phase_rows(study):
    rows = []
    for arrangement in points.ARRANGEMENTS:
        point = study.stop_point(arrangement, min(k_study.K_VALUES), k_study.MNS_LADDER[0])
        for phase, figures in sorted(study.records[point.name]["stop"].items()):
            rows.append([arrangement, f"{phase:g}", f"{figures['bump_frac']:.3f}",
                         f"{figures['settle_ns']:.2f}", f"{figures['recrossings']:.0f}"])
    return grid_table(["arrangement", "stop phase (periods)", "bump (VDD)", "settle (ns)",
                       "recrossings"], rows)


def settings_rows(study, settings):
    rows = []
    for point in settings:
        figures = study.records[point.name]["steady"]["slow_hot"]
        rows.append([f"{point.taper:g}", f"{point.c_g}", f"{figures['rise_ps']:.1f}",
                     f"{figures['fall_ps']:.1f}", f"{figures['vg_min']:.3f}",
                     f"{figures['header_drop_mv']:.1f}"])
    return grid_table(["chain taper", "C_G units", "rise (ps)", "fall (ps)", "vg min (V)",
                       "drop (mV)"], rows)


def pass_maps(study):
    texts = []
    for arrangement in points.ARRANGEMENTS:
        variants = k_study.LEG2_RATIOS if arrangement == "simplified" else k_study.BYPASSES
        for variant in variants:
            scales = sorted({scale for k in k_study.K_VALUES
                             for scale in study.scales((arrangement, k, variant))})
            rows = []
            for k in k_study.K_VALUES:
                row = [f"{k:g}"]
                for scale in scales:
                    point = study.group_point((arrangement, k, variant), scale)
                    record = study.records.get(point.name)
                    row.append(cell(record) if record and record["steady"] else "")
                rows.append(row)
            title = (f"leg 2 at {variant:g} times leg 1's scale" if arrangement == "simplified"
                     else f"bypass {variant:g} times its helper")
            texts.append(f"{arrangement.capitalize()} arrangement, {title}:\n\n"
                         + grid_table(["K"] + [f"{scale:g}" for scale in scales], rows))
    return "\n".join(texts)


def corner_rows(study, best):
    rows = []
    for (arrangement, k), (name, passing) in sorted(best.items()):
        record = study.records[name]
        point = record["point"]
        entry = [arrangement, f"{k:g}", f"{point.leg1:g} / {point.leg2:g}",
                 f"{point.bypass:g}" if arrangement == "zvs" else "", f"{point.shorting:g}"]
        for corner in points.STUDY_CORNERS:
            figures = record["steady"].get(corner)
            entry.append("" if figures is None else
                         f"{figures['rise_ps']:.1f} / {figures['fall_ps']:.1f} / {figures['duty_pct']:.1f}")
        entry.append("pass" if passing else "; ".join(
            f"{CORNER_SHORT[corner]} {row}" for corner, row, _, _ in ranking.failures(record["steady"])))
        rows.append(entry)
    return grid_table(["arrangement", "K", "legs", "bypass", "Mns (um)",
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
                     f"{saving['saving_2g_pct']:.1f}", f"{saving['saving_1g5_pct']:.1f}",
                     f"{saving['saving_matched_2g_pct']:.1f}"])
    return grid_table(["rank", "point", "K", "Mns (um)", "2 GHz (mW)", "1.5 GHz (mW)",
                       "FO4 2 GHz (mW)", "matched 2 GHz (mW)", "vs FO4 2 GHz (%)",
                       "vs FO4 1.5 GHz (%)", "vs matched 2 GHz (%)"], rows)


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


def hand_rows(study, best):
    rows, values = [], {}
    for (arrangement, k), (name, passing) in sorted(best.items()):
        record = study.records[name]
        estimate = k_study.equation3(study, name)
        values[arrangement, k] = (estimate, record["loss"]["supply_uw"], passing)
        rows.append([arrangement, f"{k:g}", "yes" if passing else "no", f"{estimate['c_clk_pf']:.3f}",
                     f"{estimate['alpha']:.3f}", f"{estimate['r_eq']:.2f}",
                     mw(estimate["power_uw"]) if math.isfinite(estimate["power_uw"]) else "no triangle",
                     mw(record["loss"]["supply_uw"])])
    return grid_table(["arrangement", "K", "passes", "C_clk (pF)", "alpha", "R_eq (ohm)",
                       "equation (3) (mW)", "simulated (mW)"], rows), values


def direction_rows(study):
    rows = []
    for k in k_study.K_VALUES:
        for scale in (0.2, 0.35, 0.5, 1.0):
            estimate = k_study.direction_estimate(study, k, scale)
            if estimate is None:
                rows.append([f"{k:g}", f"{scale:g}", "", "", "no triangle", "", ""])
                continue
            rows.append([f"{k:g}", f"{scale:g}", f"{estimate['r_eq']:.2f}", f"{estimate['peak_ma']:.1f}",
                         mw(estimate["conduction_uw"]), mw(estimate["gates_uw"]),
                         mw(estimate["total_uw"])])
    return grid_table(["K", "leg scale", "R_eq (ohm)", "I_LF peak (mA)", "conduction (mW)",
                       "gates (mW)", "total (mW)"], rows)


def check_rows(study, name):
    rows = []
    for phase, figures in sorted(study.records[name]["stop"].items()):
        rows.append([f"{phase:g}", f"{figures['settle_ns']:.2f}", f"{figures['recrossings']:.0f}",
                     f"{figures['bump_frac']:.3f}", f"{figures['inner_peak_frac']:.3f}",
                     f"{figures['mns_peak_ma']:.1f}"])
    return grid_table(["stop phase (periods)", "settle (ns)", "recrossings", "bump (VDD)",
                       "inner peak (VDD)", "Mns peak (mA)"], rows)


def plot(study, values, chosen, path):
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
    saving = study.records[chosen]["saving"]
    axis.axhline(saving["power_reference_2g_uw"] / 1000, color="k", linestyle=":",
                 label="FO4 reference")
    axis.axhline(saving["power_reference_2g_uw"] * 0.85 / 1000, color="tab:green", linestyle=":",
                 label="15 % under FO4")
    axis.set_xscale("log")
    axis.set_xticks(list(k_study.K_VALUES))
    axis.set_xticklabels([f"{k:g}" for k in k_study.K_VALUES])
    axis.set_xlabel("K = L_F / 8.03 nH")
    axis.set_ylabel("supply power at typical, 2 GHz (mW)")
    axis.set_title("Best point of each K (filled: passes every row)", fontsize=10)
    axis.legend(fontsize=7, loc="upper right")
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
        "mns": {f"{arrangement} {k:g}": width for (arrangement, k), width in study.mns.items()},
        "phase": study.phase,
        "best": {f"{arrangement} {k:g}": {"name": name, "passes": passing}
                 for (arrangement, k), (name, passing) in best.items()},
        "ranked": [candidate.name for candidate in ranked],
        "points": {name: record_of(name) for name in study.records},
    }


def write(study, settings, best, ranked, doc, out):
    chosen = ranked[0].name
    hand_text, values = hand_rows(study, best)
    sections = [
        (".. Generated by python3 -m ormer_bridge.studies.k_study; do not edit.", ""),
        ("study-runs", f"The study took {study.pool.count} ngspice runs, one thread each."),
        ("study-spirals", spiral_rows(study)),
        ("study-phases", phase_rows(study)),
        ("study-mns", mns_rows(study)),
        ("study-settings", settings_rows(study, settings)),
        ("study-pass-map", pass_maps(study)),
        ("study-corners", corner_rows(study, best)),
        ("study-ranked", ranked_rows(study, ranked)),
        ("study-losses", loss_rows(study, best)),
        ("study-hand", hand_text),
        ("study-direction", direction_rows(study)),
        ("study-check", check_rows(study, chosen)),
    ]
    doc.mkdir(parents=True, exist_ok=True)
    parts = [sections[0][0], ""]
    for label, text in sections[1:]:
        parts += [f".. {label}", "", text, ""]
    text = "\n".join(parts).rstrip() + "\n"
    (doc / "study_results.rst").write_text(text)
    plot(study, values, chosen, doc / "study_power.png")
    (out / "summary.json").write_text(json.dumps(summary(study, best, ranked), indent=1, default=str))
    return text
