"""Parameter tables of the generators, and the check of design-file values against them.

Each generator declares every key of its cell table once, with its type, unit, the kit rule
or minimum that bounds it and the grid it must sit on. A design file is checked against
these tables before anything is drawn or rendered, and every message names the table and
the key, so that a bad value is found where it was written.
"""

import math
import re
from dataclasses import dataclass

from .design import DesignError
from .layout.cell import SizeError

LENGTH = "length"
COUNT = "count"
CHOICE = "choice"
NET = "net"

NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Parameter:
    key: str
    kind: str
    unit: str = ""
    least: object = None    # a number in the unit, kit rule names to add up, or kit -> (nm, text)
    steps: int = 1          # a length must be a whole number of this many kit grid steps
    choices: tuple = ()
    zero: bool = False      # a length of zero is allowed

    def __post_init__(self):
        if self.kind not in (LENGTH, COUNT, CHOICE, NET):
            raise ValueError(f"parameter {self.key}: unknown kind '{self.kind}'")


def kit_value(kit, name):
    """A rule of the kit's table, or a named figure of the kit module (um)."""
    if name in kit.RULES:
        return kit.RULES[name]
    value = getattr(kit, name, None)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"the kit table of '{getattr(kit, 'NAME', kit)}' has no {name}")
    return value


def rule_text(names):
    counts = {}
    for name in names:
        counts[name] = counts.get(name, 0) + 1
    return " + ".join(name if count == 1 else f"{count} {name}" for name, count in counts.items())


def least_nm(kit, parameter):
    """The least value of a length (nm) and the rule text that sets it, or None."""
    least = parameter.least
    if least is None:
        return None
    if callable(least):
        return least(kit)
    if isinstance(least, (tuple, list)):
        return (round(sum(kit_value(kit, name) for name in least) * 1000), rule_text(least))
    return (round(least * 1000), f"{least:g} {parameter.unit}".strip())


def grid_nm(kit):
    return round(kit.GRID * 1000)


def check_value(kit, parameter, value, where):
    """Check one value; returns it. where names the table, as '[cells.spiral]'."""
    key = parameter.key
    said = f"{where} {key} = {value!r}"
    if parameter.kind == COUNT:
        if isinstance(value, bool) or not isinstance(value, int):
            raise DesignError(f"{said}: a count must be a whole number, not {kind_of(value)}")
        least = 1 if parameter.least is None else parameter.least
        if value < least:
            raise DesignError(f"{said}: must be at least {least}")
        return value
    if parameter.kind == CHOICE:
        if not isinstance(value, str) or value not in parameter.choices:
            known = ", ".join(repr(choice) for choice in parameter.choices)
            raise DesignError(f"{said}: must be one of {known}")
        return value
    if parameter.kind == NET:
        if not isinstance(value, str) or not NET_NAME.fullmatch(value):
            raise DesignError(f"{said}: must be a net name (a letter, then letters, digits "
                              f"or underscores)")
        return value

    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{said}: a length in {parameter.unit} must be a number, "
                          f"not {kind_of(value)}")
    if not math.isfinite(value):
        raise DesignError(f"{said}: must be a finite length")
    grid = grid_nm(kit)
    step = grid * parameter.steps
    nm = round(value * 1000.0)
    if abs(nm - value * 1000.0) > 1e-6 or nm % grid:
        raise DesignError(f"{said}: off the {grid / 1000:g} um grid")
    if nm % step:
        raise DesignError(f"{said}: {steps_text(parameter.steps, grid)}")
    if nm < 0 or (nm == 0 and not parameter.zero):
        raise DesignError(f"{said}: must be {'zero or more' if parameter.zero else 'positive'}")
    least = least_nm(kit, parameter)
    if least is not None and nm < least[0]:
        raise DesignError(f"{said}: below {least[1]} ({least[0] / 1000:g} um)")
    return value


def steps_text(steps, grid):
    if steps == 2:
        return f"must be an even number of {grid / 1000:g} um grid steps"
    return f"must be a whole number of {steps} grid steps of {grid / 1000:g} um"


def kind_of(value):
    if isinstance(value, bool):
        return "a boolean"
    if isinstance(value, str):
        return "a string"
    if isinstance(value, float):
        return "a fraction"
    if isinstance(value, (list, tuple)):
        return "an array"
    if isinstance(value, dict):
        return "a table"
    return type(value).__name__


def check_table(kit, table, parameters, where, skip=()):
    """Check a table against a parameter list: no unknown key, none missing, every value."""
    if not isinstance(table, dict):
        raise DesignError(f"{where} must be a table, not {kind_of(table)}")
    known = {parameter.key for parameter in parameters} | set(skip)
    unknown = sorted(set(table) - known)
    if unknown:
        raise DesignError(f"{where} has unknown keys: {', '.join(unknown)} "
                          f"(known: {', '.join(sorted(known))})")
    missing = [parameter.key for parameter in parameters if parameter.key not in table]
    if missing:
        raise DesignError(f"{where} has no value for {', '.join(missing)}")
    return {parameter.key: check_value(kit, parameter, table[parameter.key], where)
            for parameter in parameters}


def cell_values(design, name, parameters):
    """The checked values of a cell's table in a design, by key."""
    cells = design.get("cells")
    if not isinstance(cells, dict) or name not in cells:
        raise DesignError(f"cell {name} is not in the design")
    return check_table(design["kit_module"], cells[name], parameters, f"[cells.{name}]",
                       skip=("generator",))


def check_nm(kit, parameter, nm, what):
    """The least of a length, applied to a size (nm) that a generator was given directly.

    Raises a SizeError naming the rule; the design-file check gives the same limit.
    """
    least = least_nm(kit, parameter)
    if least is not None and nm < least[0]:
        raise SizeError(f"{what} {nm / 1000:g} um is below {least[1]} ({least[0] / 1000:g} um)")
    if nm % (grid_nm(kit) * parameter.steps):
        raise SizeError(f"{what} {nm / 1000:g} um {steps_text(parameter.steps, grid_nm(kit))}")
    return nm
