"""Reading SPICE netlists as text."""


def logical_lines(text):
    """Non-comment lines with their '+' continuations joined, in order."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines
