#!/usr/bin/env python3
"""Input P1dB of both gain modes from the compression staircases"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import add_run_directory, figure, parse_list, progress, run_directory, run_post
from measure.compression import settled_p1db, staircase
from measure.records import check_time, read_record
from measure.stack import least_margins

LEVELS_DBM = "-30,-16,-14,-13,-12,-11,-10"
LOW_GAIN_LEVELS_DBM = "-30,-14,-12,-10,-8,-6,-5"


def mode_p1db(folder, mode, record_name, level_column, levels, arguments):
    """P1dB of one staircase record, with the stack's margins over each level's window."""
    path = folder / record_name
    progress(f"compression: {mode} gain, reading {path}")
    record = read_record(path, required=(level_column, "vout"))
    time = check_time(record)
    steps = staircase(
        time, record.real(level_column), record.real("vout"), parse_list(levels),
        arguments.first_hold_ns * 1e-9, arguments.hold_ns * 1e-9, arguments.tone_mhz * 1e6, arguments.window_ns * 1e-9,
    )
    window = arguments.window_ns * 1e-9
    for step in steps:
        margins = least_margins(record, step.stop - window, step.stop)
        listed = ", ".join(f"{device} {margin * 1e3:.0f} mV" for device, margin in margins.items())
        progress(
            f"compression: {mode} gain, {step.pin_dbm:g} dBm: gain from the source {step.source_gain_db:.3f} dB "
            f"(moved {step.drift_db:+.3f} dB), least margins {listed}"
        )
    return settled_p1db(steps)


def main():
    parser = argparse.ArgumentParser(description="Input P1dB at 500 MHz from a stepped tone, in each gain mode")
    add_run_directory(parser)
    parser.add_argument("--record", default="compression_0", help="the high-gain staircase")
    parser.add_argument("--levels-dbm", default=LEVELS_DBM, help="available power of each high-gain step, in order")
    parser.add_argument("--low-gain-record", default="compression_1")
    parser.add_argument("--low-gain-levels-dbm", default=LOW_GAIN_LEVELS_DBM)
    parser.add_argument("--first-hold-ns", type=float, default=300)
    parser.add_argument("--hold-ns", type=float, default=700)
    parser.add_argument("--window-ns", type=float, default=100, help="whole periods at the end of each hold")
    parser.add_argument("--tone-mhz", type=float, default=500)
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Read both staircases before printing, so that a broken record prints nothing
    high = mode_p1db(folder, "high", arguments.record, "level", arguments.levels_dbm, arguments)
    low = mode_p1db(folder, "low", arguments.low_gain_record, "level_low", arguments.low_gain_levels_dbm, arguments)
    figure("p1db_dbm", high)
    figure("lg_p1db_dbm", low)
    figure("p1db_step_db", low - high)


if __name__ == "__main__":
    run_post(main)
