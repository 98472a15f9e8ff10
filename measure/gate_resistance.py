"""Drawn gate resistance in series with the driven gates"""

import re
from dataclasses import dataclass

from measure.netlist import subcircuit
from measure.records import MeasureError

NFET = "sky130_fd_pr__nfet_01v8"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


@dataclass(frozen=True)
class GateEnds:
    """What lies between a finger's end and its gate strap.

    The neck is poly as wide as the gate, the head adds squares of its own, and the poly contacts
    at each end are in parallel.
    """

    neck: float
    head_squares: float
    poly_contacts: int = 1

    def squares(self, length):
        return self.neck / length + self.head_squares


def expression(width, length, fingers, ends):
    """Gate resistance of one instance as an ngspice expression of the corner's rp1, rcp1, rcl1 and rcvia.

    Each finger is contacted at both ends, so its poly counts a twelfth of its end-to-end value and
    its two ends count in parallel.
    """
    distributed = width / fingers / (12 * length)
    end = f"(rp1 * {ends.squares(length):.6g} + rcp1 / {ends.poly_contacts} + rcl1 + rcvia)"
    return f"{{(rp1 * {distributed:.6g} + {end} / 2) / {fingers:g}}}"


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: '{text}' is not a plain number")
    return float(text)


def add_gate_resistance(text, cell, gates, ends):
    """The netlist with a resistor between each listed gate net and every nfet on it in the subcircuit.

    Returns the new text and one (instance, gate, expression) for each resistor. A missing
    subcircuit, a listed gate with no nfet on it, or a device without a plain w, l or nf fails.
    """
    lines, start, end = subcircuit(text, cell)

    added = []
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != NFET:
            body.append(line)
            continue
        name, gate = words[0], words[2]
        if gate not in gates:
            body.append(line)
            continue
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        for key in ("w", "l"):
            if key not in values:
                raise MeasureError(f"{name}: no {key}")
        width = number(values["w"], name)
        length = number(values["l"], name)
        fingers = number(values.get("nf", "1"), name)
        inner = f"{gate}_rg{len(added)}"
        words[2] = inner
        body.append(" ".join(words))
        value = expression(width, length, fingers, ends)
        body.append(f"rgate{len(added)} {gate} {inner} {value}")
        added.append((name, gate, value))

    missing = [gate for gate in gates if gate not in {gate for _, gate, _ in added}]
    if missing:
        raise MeasureError(f"no nfet in {cell} has its gate on {', '.join(missing)}")
    return "\n".join(lines[: start + 1] + body + lines[end:]) + "\n", added
