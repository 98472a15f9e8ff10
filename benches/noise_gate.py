#!/usr/bin/env python3
"""Noise figure with the drawn gate resistance, at 500 MHz, at the band's ends and the band's worst"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import figure, progress, run_post  # noqa: E402
from measure.decks import command_deck, environment, run_ngspice  # noqa: E402
from measure.gate_resistance import GateEnds, add_gate_resistance  # noqa: E402
from measure.noise import core_groups, read_run, run_figures  # noqa: E402

GATES = ("g1p", "g1n", "g2p", "g2n", "g3p", "g3n")


def drawn_ends():
    """The gate ends as the layout script draws them."""
    sys.path.insert(0, str(ROOT / "layout"))
    import mos_rows

    return GateEnds(mos_rows.GATE_NECK, mos_rows.GATE_HEAD_SQUARES, mos_rows.GATE_HEAD_CONTACTS)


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

    # Build the deck from the noise bench and run it
    deck = folder / "noise_gate.sp"
    cell_files = [cells, ROOT / "circuits" / "lna_top.spice"]
    deck.write_text(command_deck(arguments.deck, "LNA noise figure with drawn gate resistance", header, cell_files))
    progress(f"noise_gate: running ngspice on {deck}")
    run_ngspice(deck, folder, arguments.timeout)

    # Name the devices by the netlist before the gates moved onto the resistors
    run = read_run(folder, core_groups(original))
    for name, value in run_figures(run, "nf_gate"):
        figure(name, value)


if __name__ == "__main__":
    run_post(main)
