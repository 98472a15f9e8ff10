#!/usr/bin/env python3
"""Differential stability post step"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import add_run_directory, figure, gain_mode, progress, run_directory, run_post
from measure.twoport import check_forward, differential, read_sparameters, stability


def main():
    parser = argparse.ArgumentParser(description="Rollett K and |Delta| of the differential two-port")
    add_run_directory(parser)
    parser.add_argument("--forward-mhz", type=float, default=500, help="where the port order is checked")
    parser.add_argument("--least-gain-db", type=float,
                        help="least |Sdd21| at --forward-mhz (default: 0 dB in high gain, -6 dB in low gain)")
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Convert to differential mode
    path = folder / "sparams.txt"
    progress(f"sparams: reading {path}")
    frequency, matrix = read_sparameters(path)
    sdd = differential(matrix)
    # Low gain has about 1 dB of |Sdd21| into the 50 Ohm ports, so its port-order check sits lower
    least = arguments.least_gain_db
    if least is None:
        least = {"high": 0.0, "low": -6.0}[gain_mode()]
    check_forward(frequency, sdd, arguments.forward_mhz * 1e6, least)

    result = stability(frequency, sdd)
    progress(
        f"sparams: {len(frequency)} points, {frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz, "
        f"least K {result.k_min:.4g} at {result.k_min_frequency / 1e6:.4g} MHz, largest |Delta| {result.delta_max:.4g}"
    )
    figure("k_min", result.k_min)
    figure("k_min_mhz", result.k_min_frequency / 1e6)
    figure("delta_max", result.delta_max)


if __name__ == "__main__":
    run_post(main)
