#!/usr/bin/env python3
"""Input P1dB from the compression staircase"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import add_run_directory, figure, parse_list, progress, run_directory, run_post
from measure.compression import settled_p1db, staircase
from measure.records import check_time, read_record
from measure.stack import least_margins

LEVELS_DBM = "-30,-16,-14,-13,-12,-11,-10"


def main():
    parser = argparse.ArgumentParser(description="Input P1dB at 500 MHz from a stepped tone")
    add_run_directory(parser)
    parser.add_argument("--record", default="compression.txt")
    parser.add_argument("--levels-dbm", default=LEVELS_DBM, help="available power of each step, in order")
    parser.add_argument("--first-hold-ns", type=float, default=300)
    parser.add_argument("--hold-ns", type=float, default=600)
    parser.add_argument("--window-ns", type=float, default=100, help="whole periods at the end of each hold")
    parser.add_argument("--tone-mhz", type=float, default=500)
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Read the staircase
    path = folder / arguments.record
    progress(f"compression: reading {path}")
    record = read_record(path, required=("level", "vout"))
    time = check_time(record)
    steps = staircase(
        time, record.real("level"), record.real("vout"), parse_list(arguments.levels_dbm),
        arguments.first_hold_ns * 1e-9, arguments.hold_ns * 1e-9, arguments.tone_mhz * 1e6, arguments.window_ns * 1e-9,
    )

    # Report each level with the stack's margins over its window
    window = arguments.window_ns * 1e-9
    for step in steps:
        margins = least_margins(record, step.stop - window, step.stop)
        listed = ", ".join(f"{device} {margin * 1e3:.0f} mV" for device, margin in margins.items())
        progress(
            f"compression: {step.pin_dbm:g} dBm: gain from the source {step.source_gain_db:.3f} dB "
            f"(moved {step.drift_db:+.3f} dB), least margins {listed}"
        )

    figure("p1db_dbm", settled_p1db(steps))


if __name__ == "__main__":
    run_post(main)
