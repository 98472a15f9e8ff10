#!/usr/bin/env python3
"""Gain settling after each toggle of low_gain"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, add_run_directory, figure, progress, run_directory, run_post
from measure.mode_change import settling_time
from measure.records import check_time, read_record


def main():
    parser = argparse.ArgumentParser(description="Time for the gain to come within 0.5 dB of its final value after "
                                                 "low_gain rises and after it falls")
    add_run_directory(parser)
    parser.add_argument("--record", default="mode.txt")
    parser.add_argument("--rise-ns", type=float, default=300, help="time at which low_gain rises")
    parser.add_argument("--fall-ns", type=float, default=900, help="time at which low_gain falls")
    parser.add_argument("--tone-mhz", type=float, default=500)
    parser.add_argument("--tolerance-db", type=float, default=0.5)
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    # Read the record and check the pin's edges where the options put them
    path = folder / arguments.record
    progress(f"mode: reading {path}")
    record = read_record(path, required=("low_gain", "vout"))
    time = check_time(record)
    pin, vout = record.real("low_gain"), record.real("vout")
    rise, fall = arguments.rise_ns * 1e-9, arguments.fall_ns * 1e-9
    high = float(max(pin))
    if high < 1.0:
        raise MeasureError(f"low_gain never rises above 1 V (its highest is {high:.3g} V)")
    for edge, rising in ((rise, True), (fall, False)):
        before, after = pin[time < edge - 1e-9][-1], pin[time > edge + 1e-9][0]
        if (before > high / 2) == rising or (after > high / 2) != rising:
            raise MeasureError(f"low_gain does not {'rise' if rising else 'fall'} at {edge * 1e9:g} ns "
                               f"({before:.3g} V to {after:.3g} V)")

    # Time each settling against the hold that follows it
    frequency = arguments.tone_mhz * 1e6
    rise_time, rise_step = settling_time(time, vout, frequency, rise, fall, arguments.tolerance_db)
    fall_time, fall_step = settling_time(time, vout, frequency, fall, float(time[-1]), arguments.tolerance_db)
    progress(f"mode: to low gain the output moves {rise_step:+.2f} dB and settles in {rise_time * 1e9:.1f} ns; "
             f"to high gain it moves {fall_step:+.2f} dB and settles in {fall_time * 1e9:.1f} ns")
    figure("to_low_ns", rise_time * 1e9)
    figure("to_high_ns", fall_time * 1e9)
    figure("to_low_step_db", rise_step)
    figure("to_high_step_db", fall_step)


if __name__ == "__main__":
    run_post(main)
