#!/usr/bin/env python3
"""Noise figure with the drawn gate resistance"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, figure, progress, run_post  # noqa: E402
from measure.gate_resistance import GateEnds, add_gate_resistance  # noqa: E402
from measure.noise import core_groups, read_summary, shares  # noqa: E402

GATES = ("g1p", "g1n", "g2p", "g2n", "g3p", "g3n")


def drawn_ends():
    """The gate ends as the layout script draws them."""
    sys.path.insert(0, str(ROOT / "layout"))
    import mos_rows

    return GateEnds(mos_rows.GATE_NECK, mos_rows.GATE_HEAD_SQUARES, mos_rows.GATE_HEAD_CONTACTS)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench from signoff")
    return value


def main():
    parser = argparse.ArgumentParser(description="Noise figure of the LNA with each driven gate's drawn resistance added")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "noise.sp"))
    parser.add_argument("--timeout", type=float, default=300)
    arguments = parser.parse_args()
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))

    # Add the gate resistors to the core
    progress(f"noise_gate: adding gate resistance to lna_core in {netlist}")
    ends = drawn_ends()
    progress(f"noise_gate: drawn ends {ends}")
    original = netlist.read_text()
    text, added = add_gate_resistance(original, "lna_core", GATES, ends)
    cells = folder / "cells_gate.spice"
    cells.write_text(text)
    progress(f"noise_gate: {len(added)} gate resistors written to {cells}")

    # Build the deck from the noise bench
    body = []
    for line in Path(arguments.deck).read_text().splitlines()[1:]:
        if re.match(r"\.include\s+lna_cells\.spice", line):
            body += [f".include {cells}", f".include {ROOT / 'circuits' / 'lna_top.spice'}"]
        elif re.match(r"\.include\s+noise_figure\.spice", line):
            body.append(f".include {ROOT / 'benches' / 'noise_figure.spice'}")
        elif not re.match(r"\.param\s+vdd\s*=", line):
            body.append(line)
    deck = folder / "noise_gate.sp"
    deck.write_text("LNA noise figure with drawn gate resistance\n" + f".include {header}\n" + "\n".join(body) + "\n")

    # Run it and read the split
    progress(f"noise_gate: running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=arguments.timeout)
    (folder / "noise_gate.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {deck}; see {folder / 'noise_gate.log'}")
    # Name the devices by the netlist before the gates moved onto the resistors
    split, noise_figure = shares(read_summary(folder / "noise_split.txt"), core_groups(original))
    for name, share in sorted(split.items(), key=lambda item: -item[1]):
        figure(f"share_{name}", share)
    figure("nf_gate_db", noise_figure)


if __name__ == "__main__":
    run_post(main)
