#!/usr/bin/env python3
"""Noise split post step: shares and noise figures at 500 MHz and at the band's ends, and the band's worst"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import add_run_directory, figure, progress, run_directory, run_post  # noqa: E402
from measure.noise import core_groups, read_run, run_figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Print each block's share of the noise factor and the noise figure "
                                                 "at 500 MHz, 100 MHz and 1 GHz, and the worst from 100 MHz to 1 GHz")
    add_run_directory(parser)
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Read and group the contributions of each spot, and the sweep across the band
    progress(f"noise: reading the splits and the band sweep in {folder}")
    # Name the devices of an extracted core from its netlist, which signoff leaves in the run folder
    cells = folder / "cells.spice"
    core = core_groups(cells.read_text()) if cells.is_file() else None
    run = read_run(folder, core)

    # The deck prints nf_db itself, so the 500 MHz figure of the split keeps a name of its own
    for name, value in run_figures(run, "nf", name_500="nf_split_db"):
        figure(name, value)


if __name__ == "__main__":
    run_post(main)
