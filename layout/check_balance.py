# Wiring balance of the core's p and n nets
import argparse
import sys
from pathlib import Path

DEFAULT = "build/signoff/lna_core/netlists/lna_core.spice"
PAIRS = (("g1p", "g1n"), ("g3p", "g3n"), ("g2p", "g2n"), ("shp", "shn"), ("ocp", "ocn"))
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class BalanceError(Exception):
    pass


def value(text):
    text = text.lower().removesuffix("f" if text.lower().endswith("ff") else "")
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def net_capacitance(path):
    """Total wiring capacitance on every net of an extracted netlist, in fF."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"no extracted netlist at {path}")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise BalanceError(f"{path}:{number}: cannot read capacitor: {line}")
        try:
            farads = value(fields[3])
        except ValueError:
            raise BalanceError(f"{path}:{number}: cannot read capacitance: {line}") from None
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    return totals


def balance(path, pairs=PAIRS):
    totals = net_capacitance(path)
    rows = []
    for first, second in pairs:
        for net in (first, second):
            if net not in totals:
                raise BalanceError(f"net {net} has no capacitance in {path}")
        rows.append((first, totals[first], second, totals[second]))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default=DEFAULT)
    args = parser.parse_args()
    print(f"reading {args.netlist}")
    try:
        rows = balance(args.netlist)
    except BalanceError as error:
        print(f"FAIL {error}")
        return 1
    for first, first_ff, second, second_ff in rows:
        spread = 100 * (first_ff - second_ff) / ((first_ff + second_ff) / 2)
        print(f"{first} {first_ff:.2f} fF, {second} {second_ff:.2f} fF, {spread:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
