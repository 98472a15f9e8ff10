#!/usr/bin/env python3
"""Noise split post step"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import add_run_directory, figure, progress, run_directory, run_post  # noqa: E402
from measure.noise import core_groups, read_summary, shares  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Print each block's share of the noise factor")
    add_run_directory(parser)
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Read and group the contributions
    progress(f"noise: reading {folder / 'noise_split.txt'}")
    # Name the devices of an extracted core from its netlist, which signoff leaves in the run folder
    cells = folder / "cells.spice"
    core = core_groups(cells.read_text()) if cells.is_file() else None
    split, noise_figure = shares(read_summary(folder / "noise_split.txt"), core)

    # Print the shares, largest first
    for name, share in sorted(split.items(), key=lambda item: -item[1]):
        figure(f"share_{name}", share)
    figure("nf_split_db", noise_figure)


if __name__ == "__main__":
    run_post(main)
