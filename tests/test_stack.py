"""Least margins of the input stack"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import MeasureError, read_record, write_record  # noqa: E402
from measure.stack import least_margins  # noqa: E402

START = 200e-9
STOP = 800e-9

# Offset, swing and time of a minimum of each probe's margin (V, V, s), with the worse side alternating
MARGINS = {
    "m1p": (0.30, 0.10, 250e-9),
    "m1n": (0.25, 0.02, 330e-9),
    "m1cp": (0.40, 0.05, 270e-9),
    "m1cn": (0.28, 0.13, 410e-9),
    "m2p": (0.10, 0.20, 220e-9),
    "m2n": (0.05, 0.05, 390e-9),
    "m3p": (0.50, 0.10, 300e-9),
    "m3n": (0.45, 0.15, 360e-9),
}
EXPECTED = {"m1": 0.20, "m1c": 0.15, "m2": -0.10, "m3": 0.30}


def margin_columns():
    time = np.arange(1001) * 1e-9
    columns = {}
    for name, (offset, swing, lowest) in MARGINS.items():
        wave = offset - swing * np.cos(2 * math.pi * 5e6 * (time - lowest))

        # Add dips deeper than any margin before and after the window
        dips = np.exp(-(((time - 100e-9) / 10e-9) ** 2)) + np.exp(-(((time - 900e-9) / 10e-9) ** 2))
        columns[name] = wave - 2.0 * dips
    return time, columns


def saved(folder, time, columns):
    path = folder / "stack.txt"
    write_record(path, "time", time, columns)
    return read_record(path)


def test_least_margin_per_device(tmp_path):
    time, columns = margin_columns()
    record = saved(tmp_path, time, columns)
    margins = least_margins(record, START, STOP)
    for device, value in margins.items():
        print(f"stack: {device} least margin {value * 1e3:.3f} mV, expected {EXPECTED[device] * 1e3:.0f} mV")

    assert set(margins) == set(EXPECTED)
    for device, value in EXPECTED.items():
        assert margins[device] == pytest.approx(value, abs=1e-6), device


def test_dips_outside_the_window_count_when_the_window_covers_them(tmp_path):
    # Check that the dips are deep enough to be caught if the window were ignored
    time, columns = margin_columns()
    record = saved(tmp_path, time, columns)
    margins = least_margins(record, 0, 1e-6)
    print(f"stack: whole record gives {margins}")
    for value in margins.values():
        assert value < -1.0


def test_missing_column_fails(tmp_path):
    time, columns = margin_columns()
    del columns["m3n"]
    record = saved(tmp_path, time, columns)
    print("stack: record without m3n")
    with pytest.raises(MeasureError, match="m3n"):
        least_margins(record, START, STOP)


@pytest.mark.parametrize(
    "start, stop",
    [(499.5e-9, 500.5e-9), (500.2e-9, 500.8e-9), (2e-6, 3e-6), (STOP, START)],
    ids=["one_point", "no_point", "past_the_end", "reversed"],
)
def test_window_with_fewer_than_two_points_fails(tmp_path, start, stop):
    time, columns = margin_columns()
    record = saved(tmp_path, time, columns)
    print(f"stack: window {start * 1e9:g} to {stop * 1e9:g} ns")
    with pytest.raises(MeasureError, match="fewer than two points"):
        least_margins(record, start, stop)


def test_unsaved_vector_fails(tmp_path):
    # Hold m2n at one value over the whole record, as ngspice reads back a device vector that was not saved
    time, columns = margin_columns()
    columns["m2n"] = np.full_like(time, 0.05)
    record = saved(tmp_path, time, columns)
    print("stack: m2n held at 50 mV")
    with pytest.raises(MeasureError, match="m2n"):
        least_margins(record, START, STOP)


def test_value_held_over_the_window_only_fails(tmp_path):
    time, columns = margin_columns()
    # Hold a few points past each end so that rounding of the edge times can't leave one out
    held = (time >= START - 5e-9) & (time <= STOP + 5e-9)
    columns["m1cp"][held] = 0.35
    record = saved(tmp_path, time, columns)
    print("stack: m1cp held at 350 mV inside the window")
    with pytest.raises(MeasureError, match="m1cp"):
        least_margins(record, START, STOP)
