#!/usr/bin/env python3
"""Two-tone IIP3 post step"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import add_run_directory, figure, parse_list, progress, run_directory, run_post
from measure.records import check_time, read_record
from measure.spectrum import two_tone
from measure.stack import least_margins


def level_file(level):
    sign = "m" if level < 0 else "p"
    return f"twotone_{sign}{abs(level):g}.txt"


def main():
    parser = argparse.ArgumentParser(description="IIP3 and slopes from the two-tone records of one run")
    add_run_directory(parser)
    parser.add_argument("--levels-dbm", default="-35,-30,-25", help="available power per tone, one record each")
    parser.add_argument("--tones-mhz", default="300,310")
    parser.add_argument("--window-ns", type=float, default=200, help="whole beat periods at the record's end")
    parser.add_argument("--stack-record", default="stack_m25.txt", help="probe margins at the largest level")
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Read one record per level
    tones = [value * 1e6 for value in parse_list(arguments.tones_mhz)]
    records = []
    for level in parse_list(arguments.levels_dbm):
        path = folder / level_file(level)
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
