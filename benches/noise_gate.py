#!/usr/bin/env python3
"""Noise figure with the drawn gate and bus resistance, at 500 MHz, at the band's ends and the band's worst"""

import argparse
import contextlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import figure, progress, run_post  # noqa: E402
from measure.bus_resistance import add_bus_resistance, corner_resistance, drawn_net, effective_ohms  # noqa: E402
from measure.decks import command_deck, environment, run_ngspice  # noqa: E402
from measure.gate_resistance import GateEnds, add_gate_resistance, number  # noqa: E402
from measure.noise import core_groups, read_run, run_figures  # noqa: E402

GATES = ("g1p", "g1n", "g2p", "g2n", "g3p", "g3n")
BUSES = {"in": ("inp", "inn"), "out": ("coutp", "coutn")}


def drawn_ends():
    """The gate ends as the layout script draws them."""
    sys.path.insert(0, str(ROOT / "layout"))
    import mos_rows

    return GateEnds(mos_rows.GATE_NECK, mos_rows.GATE_HEAD_SQUARES, mos_rows.GATE_HEAD_CONTACTS)


def drawn_buses():
    """The metal of each bus net as the layout script draws the core."""
    sys.path.insert(0, str(ROOT / "layout"))
    import lna_core

    # Send the script's device listing to stderr, because stdout carries the figures
    with contextlib.redirect_stdout(sys.stderr):
        core = lna_core.build()
        rows, arrays, strips = lna_core.pieces()
    pieces = {cell.name: (cell, pins) for group in (rows, arrays, strips) for cell, pins in group.values()}
    devices = {cell.name for group in (rows, strips) for cell, _ in group.values()}
    return {net: drawn_net(core.cell, pieces, net, lna_core.LAYERS, devices)
            for nets in BUSES.values() for net in nets}


def main():
    parser = argparse.ArgumentParser(
        description="Noise figure of the LNA with the drawn resistance of the driven gates and the signal buses added")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "noise.sp"))
    parser.add_argument("--timeout", type=float, default=300)
    arguments = parser.parse_args()
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    temp = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")

    # Add the gate resistors to the core
    progress(f"noise_gate: adding gate resistance to lna_core in {netlist}")
    ends = drawn_ends()
    progress(f"noise_gate: drawn ends {ends}")
    original = netlist.read_text()
    text, added = add_gate_resistance(original, "lna_core", GATES, ends)
    progress(f"noise_gate: {len(added)} gate resistors")

    # Add the bus resistors at the corner's metal and via resistance
    resistance = corner_resistance(header, temp)
    progress(f"noise_gate: at {temp:g} C, " + ", ".join(f"{layer} {value:.4g}" for layer, value in resistance.items())
             + " (Ohm/sq for metals, Ohm a cut for vias)")
    ohms = {net: effective_ohms(drawn, resistance) for net, drawn in drawn_buses().items()}
    for bus, nets in BUSES.items():
        progress(f"noise_gate: bus_{bus} " + ", ".join(f"{net} {ohms[net]:.3f} Ohm" for net in nets))
    text, buses = add_bus_resistance(text, "lna_core", ohms)
    for port, inner, value, moved in buses:
        progress(f"noise_gate: {value:.3f} Ohm from {port} to {inner}, which carries {moved} device terminals")
    cells = folder / "cells_gate.spice"
    cells.write_text(text)
    progress(f"noise_gate: cells written to {cells}")

    # Build the deck from the noise bench and run it
    deck = folder / "noise_gate.sp"
    cell_files = [cells, ROOT / "circuits" / "lna_top.spice"]
    title = "LNA noise figure with drawn gate and bus resistance"
    deck.write_text(command_deck(arguments.deck, title, header, cell_files))
    progress(f"noise_gate: running ngspice on {deck}")
    run_ngspice(deck, folder, arguments.timeout)

    # Name the devices by the netlist before the gates and buses moved onto the resistors.
    # The bus resistors have no group in the noise split, so their noise is counted under other.
    run = read_run(folder, core_groups(original))
    for name, value in run_figures(run, "nf_gate"):
        figure(name, value)

    # Give each bus as its higher side
    for bus, nets in BUSES.items():
        figure(f"bus_{bus}_ohm", max(ohms[net] for net in nets))


if __name__ == "__main__":
    run_post(main)
