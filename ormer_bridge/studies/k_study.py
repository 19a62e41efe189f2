"""The K and helper study: L_F, the legs and the ZVS helpers under the binding rows.

    python3 -m ormer_bridge.studies.k_study [--design FILE] [--out build/study] [--doc doc] [--jobs 4]

Each K gets the drawable spiral of least area and resistance and its pi model. Mns is sized
for each arrangement and K by the stop transient at its worst phase. The points of a fixed
coarse grid run the steady bench at slow_hot, a fine step follows between the smallest
passing and the largest failing leg size, the points that pass there run at fast_cold and
ss_cold, and the points that pass everywhere run the saving bench at typical. The best point
of each arrangement and K gets a loss run. Results go to OUT, the tables and the plot that
doc/study.rst includes to DOC.
"""

import argparse
import json
import math
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..benches.runner import BenchError
from ..blocks.reference_chain import per_um
from ..design import DesignError, load_design
from ..layout.cell import SizeError
from ..models import hand
from . import points, ranking, runs
from .spiral_choice import ChoiceError, candidates

COMMAND = "python3 -m ormer_bridge.studies.k_study"
LIMITS = "signoff/clock_driver.limits.toml"
L_0 = 8.03e-9
FREQUENCY = 2e9
K_VALUES = (0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 4.0)

# Coarse grid. A simplified group is a leg 2 ratio (leg 2's scale over leg 1's; 1 keeps
# the starting fan-out of four into leg 1) with a C_G, a zvs group a bypass share (bypass
# over helper). The extension scales run in turn while no scale of a group passes at
# slow_hot, and FINE_STEPS scales then split the step from the largest failing scale to
# the smallest passing one.
COARSE = {"simplified": (0.2, 0.5, 1.0), "zvs": (0.2, 1.0)}
EXTENSION = {"simplified": (1.2, 1.4, 2.0), "zvs": ()}
SIMPLIFIED_GROUPS = ((1.0, 8), (2.0, 8), (2.0, 24))
BYPASSES = (2.0, 0.5, 0.1)
FINE_STEPS = 2
CORNER_POINTS = 2
CORNER_ROUNDS = 2

# settings every point shares, and the runs that show why
TAPER = 3.0
C_G = 8
SETTINGS_K = 0.7
SETTINGS = ((3.0, 8), (3.0, 16), (3.0, 24), (4.0, 8))

# Stop transient. The park latch of the schematic is open while clk_in is high, so the
# gater may raise stop only then: from 0.75 to 1.25 periods of the bench's input, which
# are these phases. The worst of them is the one of longest settle among those without a
# recrossing at the smallest Mns and K; a recrossing there comes from the park path, which
# Mns cannot mend. Mns is the least of the ladder that meets the gating rows at that
# phase, with settle held 20 % under its 1 ns.
STOP_PHASES = (0.75, 0.875, 0.0, 0.125)
MNS_LADDER = (250.0, 350.0, 500.0, 700.0, 1000.0, 1400.0, 2000.0)
SETTLE_LIMIT_NS = 0.8
STOP_SIZES = {"simplified": {"leg1": 1.0, "leg2": 2.0}, "zvs": {"leg1": 1.0, "leg2": 1.0, "bypass": 2.0}}

MAX_RUNS = 400
# the load's switched capacitance at typical in the schematic (the steady bench's load_pf)
DIRECTION_LOAD_PF = 2.42
SPIRAL_TRIES = 3


class StudyError(Exception):
    pass


@dataclass
class Spiral:
    k: float
    sizes: dict
    inductance: float
    resistance: float
    area: float
    r_2g: float = 0.0
    spread: dict = field(default_factory=dict)
    skipped: list = field(default_factory=list)
    model: str = ""


def model_job(design_path, sizes):
    """The inductor2 text, 2 GHz resistance and L flatness of one geometry (a process)."""
    from ..blocks import clock_driver
    from ..models import spiral as model

    design = load_design(design_path)
    design["driver"] = dict(design["driver"], l_f=dict(design["driver"]["l_f"], **sizes))
    kit = design["kit_module"]
    geometry = clock_driver.spiral_geometry_of(design)
    try:
        text = clock_driver.inductor_model(design)
        spread = {style: model.inductance_spread(kit, geometry, style) for style in model.CORNER_RSIL}
        r_2g = float(model.ladder_resistance(kit, geometry, "typical", FREQUENCY))
    except model.ModelError as error:
        return {"error": str(error)}
    return {"text": text, "spread": spread, "r_2g": r_2g}


def choose_spirals(design, folder, jobs):
    """The spiral and model of every K; a geometry whose model cannot be fitted gives way
    to the next candidate, and the skip is recorded."""
    kit = design["kit_module"]
    fixed = ("turns", "width", "space", "d_out", "underpass_width")
    base = {key: value for key, value in design["driver"]["l_f"].items() if key not in fixed}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lists = {}
    for k in K_VALUES:
        try:
            lists[k] = candidates(kit, k * L_0, base)[:SPIRAL_TRIES]
        except ChoiceError as error:
            raise StudyError(str(error)) from None
    chosen = {}
    pending = {k: 0 for k in K_VALUES}
    skipped = {k: [] for k in K_VALUES}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        while pending:
            futures = {}
            for k, index in pending.items():
                sizes = lists[k][index].sizes
                path = folder / f"inductor2_{runs.key_of(sizes)}.json"
                if path.is_file():
                    futures[k] = json.loads(path.read_text())
                else:
                    futures[k] = pool.submit(model_job, str(design["path"]), sizes)
            following = {}
            for k, future in futures.items():
                result = future if isinstance(future, dict) else future.result()
                choice = lists[k][pending[k]]
                path = folder / f"inductor2_{runs.key_of(choice.sizes)}.json"
                path.write_text(json.dumps(result))
                if "error" in result:
                    skipped[k].append(f"{choice.sizes['turns']} turns of {choice.sizes['width']:g} um: "
                                      f"{result['error']}")
                    if pending[k] + 1 >= len(lists[k]):
                        raise StudyError(f"no model of the first {len(lists[k])} spirals for "
                                         f"K = {k:g} could be fitted: {'; '.join(skipped[k])}")
                    following[k] = pending[k] + 1
                    continue
                chosen[k] = Spiral(k, choice.sizes, choice.inductance, choice.resistance,
                                   choice.area, result["r_2g"],
                                   {style: tuple(value) for style, value in result["spread"].items()},
                                   skipped[k],
                                   f"* Generated by {COMMAND} for K = {k:g}; do not edit.\n{result['text']}")
            pending = following
    return chosen


def stop_passes(figures):
    return figures["recrossings"] == 0 and figures["settle_ns"] <= SETTLE_LIMIT_NS


class Study:
    """The runs of the study and their figures, by point."""

    def __init__(self, design, out, jobs, limits=LIMITS, max_runs=MAX_RUNS):
        self.design = design
        self.out = Path(out)
        self.start = points.start_of(design)
        self.corners = points.corner_table(limits)
        self.pool = runs.Pool(jobs, max_runs)
        self.jobs = jobs
        self.spirals = {}
        self.mns = {}
        self.phase = {}
        self.records = {}
        self.manifest = []
        self.sweep = {}
        self.stop_missed = []
        self.load_cell = Path("build/cells/sink_load.spice")
        if not self.load_cell.is_file():
            raise StudyError(f"{self.load_cell} does not exist; run make benches first")

    # points and their folders
    def point(self, arrangement, k, leg1, leg2, bypass=0.0, taper=TAPER, c_g=C_G, shorting=None):
        if shorting is None:
            shorting = self.mns[arrangement, k, c_g]
        return points.Point(arrangement, k, round(leg1, 3), round(leg2, 3),
                            bypass if arrangement == "zvs" else 0.0, 1.0, taper, shorting, c_g)

    def folder(self, point):
        folder = self.out / "points" / point.name
        if point.name not in self.records:
            design = points.point_design(self.design, self.start, point, self.spirals[point.k].sizes)
            points.render_point(design, folder, self.spirals[point.k].model, self.load_cell)
            self.records[point.name] = {"point": point, "design": design, "steady": {},
                                        "saving": None, "loss": None, "stop": {}}
        return folder

    def run(self, requests):
        """Run (point, bench, corner, phase) requests not run yet; returns their figures."""
        jobs, keys = [], []
        for point, bench, corner, phase in requests:
            folder = self.folder(point)
            record = self.records[point.name]
            if bench == "steady" and corner in record["steady"]:
                continue
            if bench in ("saving", "loss") and record[bench] is not None:
                continue
            if bench == "stop" and phase in record["stop"]:
                continue
            if bench == "steady":
                job = runs.steady_job(folder, corner, self.corners[corner])
            elif bench == "saving":
                job = runs.saving_job(folder, corner, self.corners[corner])
            elif bench == "loss":
                job = runs.loss_job(folder, record["design"], corner, self.corners[corner])
            else:
                job = runs.stop_job(folder, record["design"], phase, corner, self.corners[corner])
            if (point.name, bench, corner, phase) in keys:
                continue
            jobs.append(job)
            keys.append((point.name, bench, corner, phase))
        results = self.pool.run(jobs)
        for (name, bench, corner, phase), job, figures in zip(keys, jobs, results):
            record = self.records[name]
            if bench == "steady":
                record["steady"][corner] = figures
            elif bench == "stop":
                record["stop"][phase] = figures
            else:
                record[bench] = figures
            self.manifest.append({"point": name, "bench": bench, "corner": corner,
                                  "phase": phase, "folder": str(job.folder)})
        return results

    # stages
    def stop_keys(self):
        """(arrangement, C_G) of the groups, each of which gets its own Mns per K."""
        keys = [("simplified", c_g) for c_g in sorted({c_g for _, c_g in SIMPLIFIED_GROUPS})]
        return keys + [("zvs", C_G)]

    def stop_point(self, arrangement, k, shorting, c_g=C_G):
        sizes = STOP_SIZES[arrangement]
        return self.point(arrangement, k, sizes["leg1"], sizes["leg2"], sizes.get("bypass", 0.0),
                          c_g=c_g, shorting=shorting)

    def stop_stage(self):
        worst_k = min(K_VALUES)
        sweep = {key: self.stop_point(key[0], worst_k, MNS_LADDER[0], key[1])
                 for key in self.stop_keys()}
        self.run([(point, "stop", "slow_hot", phase) for point in sweep.values()
                  for phase in STOP_PHASES])
        for key, point in sweep.items():
            found = self.records[point.name]["stop"]
            clean = [phase for phase in STOP_PHASES if found[phase]["recrossings"] == 0] \
                or list(STOP_PHASES)
            self.phase[key] = max(clean, key=lambda phase: (
                found[phase]["settle_ns"], found[phase]["bump_frac"], -STOP_PHASES.index(phase)))
        bounds = {(arrangement, k, c_g): [0, len(MNS_LADDER) - 1]
                  for arrangement, c_g in self.stop_keys() for k in K_VALUES}
        passing = {}
        while any(low <= high for low, high in bounds.values()):
            requests, asked = [], {}
            for key, (low, high) in bounds.items():
                if low > high:
                    continue
                middle = (low + high) // 2
                point = self.stop_point(key[0], key[1], MNS_LADDER[middle], key[2])
                requests.append((point, "stop", "slow_hot", self.phase[key[0], key[2]]))
                asked[key] = (middle, point)
            self.run(requests)
            for key, (middle, point) in asked.items():
                if stop_passes(self.records[point.name]["stop"][self.phase[key[0], key[2]]]):
                    passing[key] = middle
                    bounds[key][1] = middle - 1
                else:
                    bounds[key][0] = middle + 1
        for key in bounds:
            self.mns[key] = MNS_LADDER[passing.get(key, len(MNS_LADDER) - 1)]
        self.stop_missed = sorted(key for key in bounds if key not in passing)
        return passing

    def settings_stage(self):
        """Chain taper and C_G at slow_hot, with the stop transient at the worst phase, at
        the settings' K. A C_G that has no Mns of its own takes that of the nearest smaller
        C_G that has one."""
        sized = sorted(c_g for arrangement, k, c_g in self.mns
                       if arrangement == "simplified" and k == SETTINGS_K)

        def shorting(c_g):
            below = [value for value in sized if value <= c_g] or sized
            return self.mns["simplified", SETTINGS_K, below[-1]]

        chosen = [self.point("simplified", SETTINGS_K, 1.0, 2.0, taper=taper, c_g=c_g,
                             shorting=shorting(c_g))
                  for taper, c_g in SETTINGS]
        phase = self.phase["simplified", sized[0]]
        requests = [(point, "steady", "slow_hot", None) for point in chosen]
        requests += [(point, "stop", "slow_hot", phase) for point in chosen if point.taper == TAPER]
        self.run(requests)
        return chosen

    def groups(self):
        """(arrangement, k, variant, c_g), the variant a leg 2 ratio or a bypass share."""
        result = []
        for k in K_VALUES:
            result += [("simplified", k, ratio, c_g) for ratio, c_g in SIMPLIFIED_GROUPS]
            result += [("zvs", k, bypass, C_G) for bypass in BYPASSES]
        return result

    def group_point(self, group, scale):
        arrangement, k, variant, c_g = group
        if arrangement == "simplified":
            return self.point(arrangement, k, scale, scale * variant, c_g=c_g)
        return self.point(arrangement, k, scale, scale, variant, c_g=c_g)

    def slow_hot(self, point):
        record = self.records.get(point.name)
        return record is not None and "slow_hot" in record["steady"] and \
            not ranking.failures({"slow_hot": record["steady"]["slow_hot"]})

    def grid_stage(self):
        groups = self.groups()
        self.run([(self.group_point(group, scale), "steady", "slow_hot", None)
                  for group in groups for scale in COARSE[group[0]]])
        for step in range(max(len(scales) for scales in EXTENSION.values())):
            requests = []
            for group in groups:
                extension = EXTENSION[group[0]]
                if step < len(extension) and not any(
                        self.slow_hot(self.group_point(group, scale)) for scale in self.scales(group)):
                    requests.append((self.group_point(group, extension[step]), "steady",
                                     "slow_hot", None))
            self.run(requests)
        requests = []
        for group in groups:
            scales = self.scales(group)
            passing = [scale for scale in scales if self.slow_hot(self.group_point(group, scale))]
            below = [scale for scale in scales if passing and scale < passing[0]]
            if not below:
                continue
            low, high = below[-1], passing[0]
            for step in range(1, FINE_STEPS + 1):
                scale = round(low * (high / low) ** (step / (FINE_STEPS + 1)), 2)
                requests.append((self.group_point(group, scale), "steady", "slow_hot", None))
        self.run(requests)

    def scales(self, group):
        return sorted({record["point"].leg1 for record in self.records.values()
                       if self.in_group(record["point"], group) and "slow_hot" in record["steady"]})

    def in_group(self, point, group):
        arrangement, k, variant, c_g = group
        if point.arrangement != arrangement or point.k != k or point.taper != TAPER \
                or point.c_g != c_g or point.shorting != self.mns.get((arrangement, k, c_g)):
            return False
        if arrangement == "simplified":
            return math.isclose(point.leg2, round(point.leg1 * variant, 3))
        return point.bypass == variant and point.leg2 == point.leg1

    def group_of(self, point):
        if point.arrangement == "simplified":
            return (point.arrangement, point.k, round(point.leg2 / point.leg1, 3), point.c_g)
        return (point.arrangement, point.k, point.bypass, point.c_g)

    def corner_stage(self):
        """The other corners for the smallest scales that pass at slow_hot, CORNER_POINTS
        of them a round, for up to CORNER_ROUNDS rounds while a group has no point that
        passes everywhere."""
        for _ in range(CORNER_ROUNDS):
            requests = []
            for group in self.groups():
                chosen = [self.group_point(group, scale) for scale in self.scales(group)]
                if any(ranking.passes(self.records[point.name]["steady"]) for point in chosen):
                    continue
                waiting = [point for point in chosen if self.slow_hot(point)
                           and ranking.missing(self.records[point.name]["steady"])]
                for point in waiting[:CORNER_POINTS]:
                    requests += [(point, "steady", corner, None) for corner in points.STUDY_CORNERS
                                 if corner != "slow_hot"]
            self.run(requests)

    def candidates(self):
        return [ranking.Candidate(name, record["steady"], record["saving"])
                for name, record in self.records.items()
                if record["steady"] and self.in_group(record["point"], self.group_of(record["point"]))]

    def saving_stage(self):
        self.run([(self.records[candidate.name]["point"], "saving", "typical", None)
                  for candidate in self.candidates() if ranking.passes(candidate.steady)])

    def best_by_k(self):
        """The best passing point of each arrangement and K, or the nearest miss."""
        found = {}
        for arrangement in points.ARRANGEMENTS:
            for k in K_VALUES:
                pool = [candidate for candidate in self.candidates()
                        if self.records[candidate.name]["point"].arrangement == arrangement
                        and self.records[candidate.name]["point"].k == k]
                top = ranking.best(pool)
                if top is not None:
                    found[arrangement, k] = (top.name, True)
                    continue
                tried = [candidate for candidate in pool if "slow_hot" in candidate.steady
                         and candidate.steady["slow_hot"]["edge_errors"] == 0]
                if tried:
                    nearest = min(tried, key=lambda candidate: (
                        len(ranking.failures({"slow_hot": candidate.steady["slow_hot"]})),
                        ranking.edge_excess(candidate.steady), candidate.name))
                    found[arrangement, k] = (nearest.name, False)
        return found

    def sweep_points(self, chosen):
        """One point of fixed sizes at every K for each arrangement, with the K's Mns: the
        chosen point's for its arrangement, the starting legs with strong bypasses for the
        other."""
        point = self.records[chosen]["point"]
        result = {}
        for arrangement in points.ARRANGEMENTS:
            for k in K_VALUES:
                if arrangement == point.arrangement:
                    result[arrangement, k] = self.point(arrangement, k, point.leg1, point.leg2,
                                                        point.bypass, c_g=point.c_g)
                else:
                    sizes = STOP_SIZES[arrangement]
                    result[arrangement, k] = self.point(arrangement, k, sizes["leg1"], sizes["leg2"],
                                                        sizes.get("bypass", 0.0))
        return result

    def sweep_stage(self, chosen):
        sweep = self.sweep_points(chosen)
        self.run([(point, "loss", "typical", None) for point in sweep.values()])
        return {key: point.name for key, point in sweep.items()}

    def loss_stage(self):
        best = self.best_by_k()
        self.run([(self.records[name]["point"], "loss", "typical", None) for name, _ in best.values()])
        return best

    def check_stage(self, name):
        self.run([(self.records[name]["point"], "stop", "slow_hot", phase) for phase in STOP_PHASES])

    def write_manifest(self):
        path = self.out / "manifest.json"
        path.write_text(json.dumps(self.manifest, indent=1))
        return path


def collect(entries):
    """The figures of every run of a manifest, read back from the result files. A run whose
    file is missing or garbled stops the study."""
    found = {}
    for entry in entries:
        try:
            key = (entry["point"], entry["bench"], entry["corner"], entry["phase"])
            folder = entry["folder"]
        except (KeyError, TypeError) as error:
            raise StudyError(f"a manifest entry is incomplete: {entry!r}") from error
        try:
            found[key] = runs.read_result(folder, entry["bench"])
        except (runs.StudyError, KeyError) as error:
            raise StudyError(str(error)) from None
    return found


def on_resistance(design, sizes):
    """Average on-resistance of the two current paths (Mp2 and Mn1, Mp1 and Mn2)."""
    constants = per_um(design)
    leg1, leg2 = sizes["leg1"], sizes["leg2"]
    return (constants["pmos_on_ohm_um"] / leg2[1] + constants["nmos_on_ohm_um"] / leg1[0]
            + constants["pmos_on_ohm_um"] / leg1[1] + constants["nmos_on_ohm_um"] / leg2[0]) / 2


def clock_net(design, sizes, load_pf, arrangement):
    """The driver's clk net in farads: the load, leg 1's and Mns's drains, helper gates."""
    constants = per_um(design)
    drains = sum(sizes["leg1"]) + sizes["gating"]["shorting"]
    gates = sizes["gate_n"]["helper"] + sizes["gate_p"]["helper"] if arrangement == "zvs" else 0.0
    return load_pf * 1e-12 + (drains * constants["drain_ff"] + gates * constants["gate_ff"]) * 1e-15


def equation3(study, name):
    """Equation (3) of the point with its measured alpha (at most 1) and R_eq."""
    record = study.records[name]
    loss, point, sizes = record["loss"], record["point"], record["design"]["driver"]
    spiral = study.spirals[point.k]
    vdd = loss["vdd"]
    c_clk = clock_net(study.design, sizes, loss["load_pf"], point.arrangement)
    measured = loss["mn1_falling_pc"] * 1e-12 / (c_clk * vdd)
    r_eq = spiral.r_2g + on_resistance(study.design, sizes)
    try:
        power = hand.equation3(c_clk, vdd, FREQUENCY, spiral.inductance, r_eq, min(max(measured, 1e-6), 1.0))
    except hand.HandModelError:
        power = float("nan")
    return {"alpha": measured, "r_eq": r_eq, "c_clk_pf": c_clk * 1e12, "power_uw": power * 1e6}


def direction_estimate(study, k, scale, load_pf=DIRECTION_LOAD_PF, vdd=1.2):
    """Hand estimate of the small-K direction at a leg scale: equation (3)'s conduction term
    with the spiral and the scaled switches, plus the gate energy of both legs and of a chain
    a third of that, with alpha at zero (the inductor makes the whole edge). edge_ps is the
    time the peak current takes to swing the clock net (load and leg 1's drains) through
    80 % of VDD on its own."""
    design, start = study.design, study.start
    sizes = {"leg1": [value * scale for value in start.leg1],
             "leg2": [value * scale for value in start.leg2]}
    spiral = study.spirals[k]
    r_eq = spiral.r_2g + on_resistance(design, sizes)
    try:
        current = hand.peak_current(vdd, spiral.inductance, FREQUENCY, r_eq)
    except hand.HandModelError:
        return None
    constants = per_um(design)
    conduction = r_eq / 3 * current ** 2
    gates = (sum(sizes["leg1"]) + sum(sizes["leg2"])) * constants["gate_ff"] * 1e-15
    c_clk = load_pf * 1e-12 + sum(sizes["leg1"]) * constants["drain_ff"] * 1e-15
    return {"k": k, "scale": scale, "r_eq": r_eq, "peak_ma": current * 1e3,
            "edge_ps": 0.8 * vdd * c_clk / current * 1e12,
            "conduction_uw": conduction * 1e6,
            "gates_uw": 4 / 3 * gates * vdd ** 2 * FREQUENCY * 1e6,
            "total_uw": (conduction + 4 / 3 * gates * vdd ** 2 * FREQUENCY) * 1e6}


def run_study(design, out, jobs):
    study = Study(design, out, jobs)
    study.spirals = choose_spirals(design, Path(out, "models"), jobs)
    study.stop_stage()
    settings = study.settings_stage()
    study.grid_stage()
    study.corner_stage()
    study.saving_stage()
    best = study.loss_stage()
    ranked = ranking.rank(study.candidates())
    if ranked:
        study.check_stage(ranked[0].name)
        study.sweep = study.sweep_stage(ranked[0].name)
    study.write_manifest()
    collect(study.manifest)
    return study, settings, best, ranked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ormer_bridge.studies.k_study")
    parser.add_argument("--design", default="design/sg13g2/clock_driver.toml")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(name, "1")
    try:
        from . import study_report

        result = run_study(load_design(args.design), args.out, args.jobs)
        text = study_report.write(*result, doc=Path(args.doc), out=Path(args.out))
        if not result[3]:
            raise StudyError("no point of the study passes every row; see the pass map")
    except (StudyError, runs.StudyError, ranking.RankError, BenchError, DesignError, SizeError,
            ChoiceError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"k_study: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
