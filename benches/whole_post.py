#!/usr/bin/env python3
"""Whole-circuit start-up, power and gain post step"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, add_run_directory, figure, parse_list, progress, run_directory, run_post
from measure.records import check_time, read_record
from measure.sine import tone_gain_db
from measure.startup import check_running, read_operating_point, startup_figures


def ramp_file(prefix, ramp):
    return f"{prefix}{ramp:g}.txt"


def main():
    parser = argparse.ArgumentParser(description="Start-up time, idle power and transient gain for each supply ramp")
    add_run_directory(parser)
    parser.add_argument(
        "--ramps-us", default="1,50", help="ramp times, one record whole_rampN.txt and operating point whole_opN.txt each"
    )
    parser.add_argument("--tone-start-us", required=True, help="absolute tone start time, one per ramp")
    parser.add_argument("--min-running-ma", type=float, required=True, help="least supply current of a started bias")
    parser.add_argument("--band", type=float, default=0.05, help="relative band around the running current")
    parser.add_argument("--settle-current", default="idd", help="column whose band gives the start time (default: the supply current)")
    parser.add_argument("--tone-mhz", type=float, default=500)
    parser.add_argument("--gain-window-ns", type=float, default=10, help="whole periods at the record's end")
    arguments = parser.parse_args()
    folder = run_directory(parser, arguments)

    ramps = parse_list(arguments.ramps_us)
    tone_starts = [value * 1e-6 for value in parse_list(arguments.tone_start_us)]
    if len(tone_starts) != len(ramps):
        raise MeasureError(f"{len(ramps)} ramps but {len(tone_starts)} tone start times")

    # Read each copy's operating point
    operating_points = []
    for ramp in ramps:
        path = folder / ramp_file("whole_op", ramp)
        progress(f"whole: reading {path}")
        operating_point = read_operating_point(path, idd_name=arguments.settle_current)
        vdd, running = operating_point
        progress(f"whole: {ramp:g} us copy: operating point {vdd:.4g} V, {running * 1e3:.4g} mA")
        check_running(operating_point, arguments.min_running_ma * 1e-3, str(path))
        operating_points.append(operating_point)

    # Measure each ramp
    results = []
    for ramp, tone_start, operating_point in zip(ramps, tone_starts, operating_points):
        path = folder / ramp_file("whole_ramp", ramp)
        progress(f"whole: reading {path}")
        record = read_record(path, required=("vdd", "idd", arguments.settle_current, "vin", "vout"))
        time = check_time(record)
        start, power = startup_figures(
            time,
            record.real("vdd"),
            record.real(arguments.settle_current),
            operating_point,
            tone_start,
            arguments.min_running_ma * 1e-3,
            arguments.band,
            supply_current=record.real("idd"),
        )
        gain = tone_gain_db(
            time,
            record.real("vin"),
            record.real("vout"),
            arguments.tone_mhz * 1e6,
            arguments.gain_window_ns * 1e-9,
            tone_start,
        )
        progress(f"whole: {ramp:g} us ramp: start {start * 1e6:.4g} us, power {power * 1e3:.4g} mW, gain {gain:.3f} dB")
        results.append((start, power, gain))

    # Print one line per ramp
    for start, _, _ in results:
        figure("start_us", start * 1e6)
    for _, power, _ in results:
        figure("power_mw", power * 1e3)
    for _, _, gain in results:
        figure("tran_gain_db", gain)


if __name__ == "__main__":
    run_post(main)
