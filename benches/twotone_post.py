#!/usr/bin/env python3
"""Two-tone IIP3 post step"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import add_run_directory, figure, gain_mode, parse_list, progress, run_directory, run_post
from measure.records import check_time, read_record
from measure.spectrum import two_tone
from measure.stack import least_margins


# Levels per tone of each gain mode, in the deck's order
LEVELS_DBM = {"high": "-35,-30,-25", "low": "-33,-28,-23"}


def level_file(index):
    return f"twotone_{index}.txt"


def main():
    parser = argparse.ArgumentParser(description="IIP3 and slopes from the two-tone records of one run")
    add_run_directory(parser)
    parser.add_argument("--levels-dbm", help="available power per tone, one record each (default: the gain mode's)")
    parser.add_argument("--tones-mhz", default="300,310")
    parser.add_argument("--window-ns", type=float, default=200, help="whole beat periods at the record's end")
    parser.add_argument("--stack-record", default="stack_top.txt", help="probe margins at the largest level")
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Read one record per level
    tones = [value * 1e6 for value in parse_list(arguments.tones_mhz)]
    mode = gain_mode()
    levels = parse_list(arguments.levels_dbm or LEVELS_DBM[mode])
    progress(f"twotone: {mode} gain, levels {', '.join(f'{level:g}' for level in levels)} dBm per tone")
    records = []
    for index, level in enumerate(levels):
        path = folder / level_file(index)
        progress(f"twotone: reading {path}")
        record = read_record(path, required=("vout",))
        records.append((level, check_time(record), record.real("vout")))

    result = two_tone(records, tones, arguments.window_ns * 1e-9)
    for level in result.levels:
        progress(
            f"twotone: {level.pin_dbm:g} dBm: fundamental {level.fund_db:.2f} dBV, IM3 {level.im3_db:.2f} dBV, "
            f"floor {level.floor_db:.1f} dBV, IIP3 {level.iip3_dbm:.2f} dBm"
        )

    # Print every level and step
    for level in result.levels:
        figure("iip3_dbm", level.iip3_dbm)
    for slope in result.fund_slopes:
        figure("fund_slope", slope)
    for slope in result.im3_slopes:
        figure("im3_slope", slope)
    for level in result.levels:
        figure("fund_db", level.fund_db)
    for level in result.levels:
        figure("im3_db", level.im3_db)

    # Read the stack's margins over the largest level's window
    path = folder / arguments.stack_record
    progress(f"twotone: reading {path}")
    stack = read_record(path)
    time = check_time(stack)
    margins = least_margins(stack, time[-1] - arguments.window_ns * 1e-9, time[-1])
    for device, margin in margins.items():
        progress(f"twotone: {device} least margin above saturation {margin * 1e3:.1f} mV")
        figure(f"{device}_margin_v", margin)


if __name__ == "__main__":
    run_post(main)
