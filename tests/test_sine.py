"""Sine fit and transient gain"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import MeasureError  # noqa: E402
from measure.sine import end_window, fit_sine, tone_gain_db  # noqa: E402

FREQUENCY = 500e6
TONE_START = 6e-6


def uneven_time(start, stop, seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(10e-12, 40e-12, int((stop - start) / 10e-12) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tone(time, amplitude, phase, offset):
    return amplitude * np.cos(2 * math.pi * FREQUENCY * time + phase) + offset


def test_fit_recovers_amplitude_phase_and_offset():
    time = uneven_time(0, 20e-9, 1)
    amplitude, phase, offset = fit_sine(time, tone(time, 0.02, 0.7, -0.3), FREQUENCY, 4e-9, 20e-9)
    print(f"fit {amplitude:.6f} V, {phase:.4f} rad, {offset:.5f} V")
    assert amplitude == pytest.approx(0.02, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-3)
    assert offset == pytest.approx(-0.3, abs=1e-5)


def test_gain_with_phase_and_offset():
    time = uneven_time(TONE_START, TONE_START + 50e-9, 2)
    vin = tone(time, 10e-3, 0.3, 0.45)
    vout = tone(time, 10e-3 * 10 ** (15 / 20), 0.3 - 2.1, 0.9)

    gain = tone_gain_db(time, vin, vout, FREQUENCY, 10e-9, TONE_START)
    swapped = tone_gain_db(time, vout, vin, FREQUENCY, 10e-9, TONE_START)
    print(f"gain {gain:.4f} dB, swapped {swapped:.4f} dB")
    assert gain == pytest.approx(15.0, abs=0.05)
    assert swapped == pytest.approx(-15.0, abs=0.05)


def test_window_takes_whole_periods_at_the_end():
    time = np.linspace(0, 50e-9, 5001)
    assert end_window(time, FREQUENCY, 10e-9) == pytest.approx((40e-9, 50e-9))
    assert end_window(time, FREQUENCY, 5e-9) == pytest.approx((46e-9, 50e-9))


def test_window_without_a_whole_period_fails():
    time = uneven_time(TONE_START, TONE_START + 50e-9, 3)
    vin = tone(time, 10e-3, 0, 0)
    with pytest.raises(MeasureError, match="no whole period"):
        tone_gain_db(time, vin, 5 * vin, FREQUENCY, 1.5e-9, TONE_START)


def test_window_before_the_tone_fails():
    time = uneven_time(TONE_START, TONE_START + 20e-9, 4)
    vin = tone(time, 10e-3, 0, 0)
    with pytest.raises(MeasureError, match="before the tone starts"):
        tone_gain_db(time, vin, 5 * vin, FREQUENCY, 10e-9, TONE_START + 15e-9)

    with pytest.raises(MeasureError, match="shorter than 20 periods"):
        tone_gain_db(time, vin, 5 * vin, FREQUENCY, 40e-9, TONE_START)


def test_missing_input_tone_fails():
    time = uneven_time(TONE_START, TONE_START + 20e-9, 5)
    vout = tone(time, 10e-3, 0, 0.2)
    with pytest.raises(MeasureError, match="vin holds no 500 MHz tone"):
        tone_gain_db(time, np.zeros_like(time), vout, FREQUENCY, 10e-9, TONE_START)
