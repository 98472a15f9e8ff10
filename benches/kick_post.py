#!/usr/bin/env python3
"""Kick decay post step"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import add_run_directory, figure, progress, run_directory, run_post
from measure.decay import decay_time
from measure.records import check_time, read_record


def main():
    parser = argparse.ArgumentParser(description="Decay time of the differential kick in each record")
    add_run_directory(parser)
    parser.add_argument("--kick-end-ns", type=float, default=1)
    parser.add_argument("--files", default="kick_source.txt,kick_open.txt")
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Measure every record before printing
    decays = []
    for name in arguments.files.split(","):
        path = folder / name.strip()
        progress(f"kick: reading {path}")
        record = read_record(path, required=("vout",))
        decay = decay_time(check_time(record), record.real("vout"), arguments.kick_end_ns * 1e-9)
        progress(f"kick: {path.name}: decay {decay * 1e9:.3f} ns")
        decays.append(decay)

    for decay in decays:
        figure("decay_ns", decay * 1e9)


if __name__ == "__main__":
    run_post(main)
