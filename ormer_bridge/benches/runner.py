"""The one ngspice runner of the project's own runs, outside signoff.

A run gets the kit's corner libraries and OSDI models, one thread and $PDK set to its
kit, and fails on an error, a warning, a non-zero exit or a time-out. ngspice drops a
capacitor or resistor without a value with no more than a warning and goes on with the
rest of the netlist, so a warning is never let through.
"""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from ..kits import DEFAULT_KIT, KitError, load_kit, pdk_path

SECONDS = 1800
ERROR_LINE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|undefined parameter|too (few|many) parameters",
                        re.IGNORECASE)
WARNING_LINE = re.compile(r"^\s*warning\b|is not a valid \w+ instance line|"
                          r"could not find a valid modelname|unknown (subckt|model)",
                          re.IGNORECASE)
SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}
STYLES = ("typ", "wcs", "bcs")


class BenchError(Exception):
    pass


def kit_of(kit):
    """The kit module of a run; a caller that names none gets the default kit."""
    return load_kit(DEFAULT_KIT) if kit is None else kit


def kit_folder(kit=None):
    """The kit's ngspice folder, with its models/ and osdi/."""
    try:
        folder = pdk_path(kit_of(kit).NGSPICE)
    except KitError as error:
        raise BenchError(str(error)) from None
    if not folder.is_dir():
        raise BenchError(f"{folder} does not exist, so the kit's models cannot be read")
    return folder


def corners(limits):
    """The [[corner]] tables of a signoff limits file, by name."""
    path = Path(limits)
    if not path.is_file():
        raise BenchError(f"limits file {path} does not exist")
    try:
        found = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"limits file {path} cannot be read: {error}") from error
    result = {}
    for entry in found:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise BenchError(f"a corner of {path} has no {', '.join(missing)}")
        if entry["process"] not in SECTIONS:
            raise BenchError(f"corner {entry['name']}: process '{entry['process']}' is not one of "
                             f"{', '.join(SECTIONS)}")
        result[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                 "temp": float(entry["temp"]), "res": entry.get("res", "typ"),
                                 "cap": entry.get("cap", "typ")}
    if not result:
        raise BenchError(f"limits file {path} names no corner")
    return result


def make_corner(process, vdd, temp, res="typ", cap="typ"):
    """A corner of any process, supply, temperature and R and C styles, as corners() gives one."""
    if process not in SECTIONS:
        raise BenchError(f"process '{process}' is not one of {', '.join(SECTIONS)}")
    for kind, style in (("res", res), ("cap", cap)):
        if style not in STYLES:
            raise BenchError(f"{kind} style '{style}' is not one of {', '.join(STYLES)}")
    numbers = {}
    for name, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} must be a finite number, not {value!r}")
        numbers[name] = float(value)
    if not numbers["vdd"] > 0:
        raise BenchError(f"vdd must be positive, not {vdd!r}")
    return {"process": process, "vdd": numbers["vdd"], "temp": numbers["temp"], "res": res,
            "cap": cap}


def model_lines(corner, mismatch=False, kit=None):
    """The kit's corner libraries, temperature and vdd, as signoff gives them to a deck."""
    kit = kit_of(kit)
    models = kit_folder(kit) / "models"
    libraries = {kind: models / name for kind, name in kit.CORNER_LIBRARIES.items()}
    end = "_mismatch" if mismatch else ""
    return [f".lib {libraries['mos']} mos_{SECTIONS[corner['process']]}{end}",
            f".lib {libraries['res']} res_{corner['res']}{end}",
            f".lib {libraries['cap']} cap_{corner['cap']}{end}",
            f".temp {corner['temp']:g}",
            f".param vdd={corner['vdd']:g}"]


def spiceinit_text(kit=None):
    """The .spiceinit of a run folder: the kit's OSDI models, then one thread."""
    folder = kit_folder(kit) / "osdi"
    osdi = sorted(folder.glob("*.osdi"))
    if not osdi:
        raise BenchError(f"the kit has no OSDI models in {folder}")
    return "\n".join([*(f"osdi {path}" for path in osdi), "set ng_nomodcheck", "set numdgt=10",
                      "set num_threads=1"]) + "\n"


def simulator_problem(output, returncode):
    """What makes a run unusable: an error, a warning or a bad exit; None if nothing does."""
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if returncode != 0 or errors:
        return f"ngspice failed ({errors[0] if errors else f'exit {returncode}'})"
    warnings = [line.strip() for line in output.splitlines() if WARNING_LINE.search(line)]
    if warnings:
        more = f" and {len(warnings) - 1} more" if len(warnings) > 1 else ""
        return f"ngspice warned '{warnings[0]}'{more}"
    return None


def run(folder, deck, seconds=SECONDS, kit=None):
    """Run a deck (a file name in folder) in folder; returns ngspice's output, or raises.

    The output goes to DECK.log beside it; an earlier log is removed first, so that a run
    that never started leaves none to be read.
    """
    kit = kit_of(kit)
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    log.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(kit))
    environment = dict(os.environ, PDK=kit.PDK_DIR, OMP_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=seconds, env=environment)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice did not finish {deck} within {seconds} s") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    problem = simulator_problem(output, done.returncode)
    if problem:
        raise BenchError(f"{problem} on {deck}; log {log}")
    return output


def run_all(folders, deck="deck.sp", jobs=2, seconds=SECONDS, kit=None):
    """Run the same deck name in several folders, jobs at a time; every one must pass."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda folder: run(folder, deck, seconds, kit), folders))
