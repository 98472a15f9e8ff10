#!/usr/bin/env python3
"""Pads' capacitance budget from the ac bench's input impedance, with the mixer load on the outputs"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import add_run_directory, figure, parse_list, progress, run_directory, run_post
from measure.records import MeasureError, read_record
from measure.twoport import DIFFERENTIAL_OHM, pad_capacitance_budget


def main():
    parser = argparse.ArgumentParser(description="Capacitance from each input pin to ground at which S11 reaches a limit")
    add_run_directory(parser)
    parser.add_argument("--s11-limit-db", type=float, default=-9, help="S11 that the pads' capacitance may reach")
    parser.add_argument("--band-mhz", default="100,1000", help="band over which S11 is held")
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)
    band = parse_list(arguments.band_mhz)
    if len(band) != 2 or not 0 < band[0] < band[1]:
        raise MeasureError(f"--band-mhz '{arguments.band_mhz}' is not a lower and a higher frequency")
    low, high = (value * 1e6 for value in band)

    # The differential impedance at the pins, inside the fixture's coupling capacitors
    path = folder / "ac_sweep.txt"
    progress(f"ac: reading {path}")
    record = read_record(path, required=("zin",))
    impedance = record.complex("zin")
    reflection = (impedance - DIFFERENTIAL_OHM) / (impedance + DIFFERENTIAL_OHM)

    budget = pad_capacitance_budget(record.scale, reflection, arguments.s11_limit_db, (low, high))
    progress(f"ac: S11 reaches {arguments.s11_limit_db:g} dB in band with {budget * 1e15:.0f} fF on each pin")
    figure("pad_budget_ff", budget * 1e15)


if __name__ == "__main__":
    run_post(main)
