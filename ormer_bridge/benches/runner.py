"""ngspice runs of our own, outside signoff: the kit's models for a corner, and one thread."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

SECONDS = 1800
ERROR_LINE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|undefined parameter|too (few|many) parameters",
                        re.IGNORECASE)
SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


class BenchError(Exception):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("$PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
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


def model_lines(corner, mismatch=False):
    """The kit's corner libraries, temperature and vdd, as signoff gives them to a deck."""
    models = kit_folder() / "models"
    end = "_mismatch" if mismatch else ""
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{SECTIONS[corner['process']]}{end}",
            f".lib {models / 'cornerRES.lib'} res_{corner['res']}{end}",
            f".lib {models / 'cornerCAP.lib'} cap_{corner['cap']}{end}",
            f".temp {corner['temp']:g}",
            f".param vdd={corner['vdd']:g}"]


def spiceinit_text():
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"the kit has no OSDI models in {kit_folder() / 'osdi'}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                      *(f"osdi {path}" for path in osdi)]) + "\n"


def run(folder, deck, seconds=SECONDS):
    """Run a deck in its folder with one thread; returns ngspice's output, or raises."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=seconds, env=environment)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice did not finish {deck} within {seconds} s") from error
    output = done.stdout + done.stderr
    (folder / (Path(deck).stem + ".log")).write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed on {deck} ({first}); see {folder}")
    return output


def run_all(folders, deck="deck.sp", jobs=2, seconds=SECONDS):
    """Run the same deck name in several folders, jobs at a time; every one must pass."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda folder: run(folder, deck, seconds), folders))
