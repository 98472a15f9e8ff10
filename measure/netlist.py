"""SPICE netlist reading"""

import re

from measure.records import MeasureError


def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """The logical lines, and the indices of the .subckt line of cell and of its .ends."""
    lines = logical_lines(text)
    header = re.compile(rf"\.subckt\s+{re.escape(cell)}\b", re.I)
    start = next((index for index, line in enumerate(lines) if header.match(line.strip())), None)
    if start is None:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].strip().lower().startswith((".ends", ".subckt"))), None)
    if end is None or lines[end].strip().lower().startswith(".subckt"):
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return lines, start, end
