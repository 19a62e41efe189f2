"""Damaged copies of a built sink load netlist, for the load measurement tests."""

from ormer_bridge.spice import logical_lines

NMOS = "sg13_lv_nmos"


def positional(line):
    return [token for token in line.split() if "=" not in token]


def without_sink_nmos(text):
    """The netlist without the pull-down of the first sink on clk, and the names removed.

    A schematic writes the pull-down as one device and Magic as one device per finger, so
    every NMOS with its gate on clk and a channel end on that sink's output goes.
    """
    lines = logical_lines(text)
    pull_downs = []
    for line in lines:
        tokens = positional(line)
        if tokens[0].lower().startswith("x") and len(tokens) == 6 and tokens[5] == NMOS \
                and tokens[2] == "clk":
            pull_downs.append((line, {tokens[1], tokens[3]} - {"vss"}))
    if not pull_downs:
        raise ValueError("the netlist has no NMOS with its gate on clk")
    output = next(iter(pull_downs[0][1]))
    removed = [line for line, ends in pull_downs if output in ends]
    kept = [line for line in lines if line not in removed]
    return "\n".join(kept) + "\n", [line.split()[0] for line in removed]


def with_extra_line(text, line):
    """The netlist with one more line at the start of the cell's subcircuit."""
    lines = logical_lines(text)
    start = next(index for index, each in enumerate(lines) if each.lower().startswith(".subckt"))
    lines.insert(start + 1, line)
    return "\n".join(lines) + "\n"


def with_model_renamed(text, old, new):
    """The netlist with the first device of model old given the model new."""
    lines = logical_lines(text)
    index = next(index for index, line in enumerate(lines)
                 if line.lower().startswith("x") and f" {old} " in line + " ")
    lines[index] = (lines[index] + " ").replace(f" {old} ", f" {new} ", 1).rstrip()
    return "\n".join(lines) + "\n", lines[index].split()[0]
