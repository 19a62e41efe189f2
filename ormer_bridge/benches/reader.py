"""Reading what ngspice writes: wrdata tables, printed 'name = number' lines (with the
'from= to=' tail of a measurement), settings files."""

import math
import re
from pathlib import Path

import numpy as np

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(\s+from=\s*\S+\s+to=\s*\S+)?\s*$")


class ReadError(ValueError):
    pass


def read_table(path):
    """A wrdata file written with wr_vecnames and wr_singlescale: {vector: array}."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ReadError(f"{path} holds fewer than two rows of data")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ReadError(f"{path} does not start with a 'time' column header")
    if len(set(names)) != len(names):
        raise ReadError(f"{path} names a vector twice")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ReadError(f"{path} line {number} has {len(words)} values for {len(names)} vectors")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ReadError(f"{path} line {number} holds something that is no number") from None
        if not all(map(math.isfinite, row)):
            raise ReadError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ReadError(f"{path}: time does not rise from row to row")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(text, names=None, source="the output", verb="gives", finite=True):
    """'name = number' lines; each named value must appear once and be a number, finite
    unless finite is false. Messages read '{source} {verb} ...'."""
    said = f"{source} {verb}"
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if names is not None and name not in names:
            continue
        if name in values:
            raise ReadError(f"{said} {name} twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReadError(f"{said} '{line.strip()}', which is no number") from None
        if finite and not math.isfinite(value):
            raise ReadError(f"{said} '{line.strip()}'")
        values[name] = value
    missing = [name for name in names or () if name not in values]
    if missing:
        raise ReadError(f"{said} no {', '.join(missing)}")
    return values


def read_settings(path, names):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} does not exist")
    return read_values(path.read_text(errors="replace"), names, str(path))
