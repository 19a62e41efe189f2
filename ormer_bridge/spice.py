"""Reading SPICE netlists as text: logical lines, and numbers with their scale suffixes."""

import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?",
                    re.IGNORECASE)


class SpiceError(ValueError):
    pass


def numbered_lines(text):
    """(line number, line) of every non-comment line, with its '+' continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SpiceError(f"line {number}: continuation with no line before it")
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def logical_lines(text):
    """Non-comment lines with their '+' continuations joined, in order."""
    return [line for _, line in numbered_lines(text)]


def spice_value(text):
    """A number as SPICE writes it, such as 2.5p or 1meg; anything else is a ValueError.

    A unit after the suffix (10pF) is refused, although ngspice reads it, so that a
    garbled value is never read as a smaller one.
    """
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale
