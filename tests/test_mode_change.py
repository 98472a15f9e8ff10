"""Gain settling after a mode change"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.mode_change import period_amplitudes, settling_time  # noqa: E402
from measure.records import MeasureError, write_record  # noqa: E402
from poststep import figures, run_post_step  # noqa: E402

POST = ROOT / "benches" / "mode_post.py"
FREQUENCY = 500e6
RISE, FALL, STOP = 300e-9, 900e-9, 1500e-9


def envelope(time, high=1.0, low=0.25, tau_low=20e-9, tau_high=5e-9, overshoot=0.5):
    """Amplitude that steps from high to low at RISE and back at FALL, each with an exponential tail that
    starts overshoot times the step beyond the final value."""
    amplitude = np.full_like(time, high)
    down = (time >= RISE) & (time < FALL)
    amplitude[down] = low * (1 + overshoot * np.exp(-(time[down] - RISE) / tau_low))
    up = time >= FALL
    amplitude[up] = high * (1 - overshoot * np.exp(-(time[up] - FALL) / tau_high))
    return amplitude


def tone(time, amplitude):
    return amplitude * np.sin(2 * math.pi * FREQUENCY * time + 0.3)


def expected(tau, overshoot=0.5, tolerance_db=0.5, sign=1):
    """Time at which the tail enters the band, rounded up to the end of its period."""
    bound = 10 ** (sign * tolerance_db / 20) - 1
    crossing = tau * math.log(overshoot / abs(bound))
    return math.ceil(crossing * FREQUENCY) / FREQUENCY


@pytest.fixture(scope="module")
def record():
    time = np.arange(0, STOP + 1e-15, 25e-12)
    return time, tone(time, envelope(time))


def test_amplitudes_of_a_steady_tone():
    time = np.arange(0, 100e-9, 10e-12)
    ends, amplitudes = period_amplitudes(time, tone(time, 0.3), FREQUENCY, 10e-9, 90e-9)
    print(f"mode: {len(ends)} periods, amplitudes {amplitudes.min():.6f} to {amplitudes.max():.6f}")
    assert len(ends) == 40
    assert amplitudes == pytest.approx(0.3, rel=1e-4)


def test_known_settling_both_ways(record):
    time, vout = record
    down, step_down = settling_time(time, vout, FREQUENCY, RISE, FALL)
    up, step_up = settling_time(time, vout, FREQUENCY, FALL, STOP)
    print(f"mode: to low {down * 1e9:.2f} ns ({step_down:+.2f} dB), to high {up * 1e9:.2f} ns ({step_up:+.2f} dB)")
    assert step_down == pytest.approx(20 * math.log10(0.25), abs=0.01)
    assert step_up == pytest.approx(-20 * math.log10(0.25), abs=0.01)
    # The tails are 20 ns and 5 ns: each reading lands within one period of its own tail and not the other's
    assert down == pytest.approx(expected(20e-9), abs=2.1e-9)
    assert up == pytest.approx(expected(5e-9, sign=-1), abs=2.1e-9)


def test_swapped_tails_swap_the_times():
    time = np.arange(0, STOP + 1e-15, 25e-12)
    vout = tone(time, envelope(time, tau_low=5e-9, tau_high=20e-9))
    down, _ = settling_time(time, vout, FREQUENCY, RISE, FALL)
    up, _ = settling_time(time, vout, FREQUENCY, FALL, STOP)
    print(f"mode: swapped tails, to low {down * 1e9:.2f} ns, to high {up * 1e9:.2f} ns")
    assert down < up
    assert up == pytest.approx(expected(20e-9, sign=-1), abs=2.1e-9)


def test_a_clean_step_settles_at_once():
    time = np.arange(0, STOP + 1e-15, 25e-12)
    vout = tone(time, envelope(time, overshoot=0.0))
    down, _ = settling_time(time, vout, FREQUENCY, RISE, FALL)
    assert down <= 2e-9


def test_no_step_is_undecided():
    time = np.arange(0, STOP + 1e-15, 25e-12)
    vout = tone(time, envelope(time, low=1.0, overshoot=0.0))
    with pytest.raises(MeasureError, match="did not change"):
        settling_time(time, vout, FREQUENCY, RISE, FALL)


def test_a_tail_into_the_final_window_fails():
    time = np.arange(0, STOP + 1e-15, 25e-12)
    vout = tone(time, envelope(time, tau_low=300e-9))
    with pytest.raises(MeasureError, match="still moves"):
        settling_time(time, vout, FREQUENCY, RISE, FALL)


def test_a_short_record_fails(record):
    time, vout = record
    kept = time < 1200e-9
    with pytest.raises(MeasureError):
        settling_time(time[kept], vout[kept], FREQUENCY, FALL, STOP)


def pin(time):
    return np.where((time > RISE) & (time <= FALL), 1.8, 0.0)


def test_post_step_prints_both_times(tmp_path, record):
    time, vout = record
    write_record(tmp_path / "mode.txt", "time", time, {"low_gain": pin(time), "vout": vout})
    result = run_post_step(POST, tmp_path)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["to_low_ns"] == pytest.approx([expected(20e-9) * 1e9], abs=2.1)
    assert found["to_high_ns"] == pytest.approx([expected(5e-9, sign=-1) * 1e9], abs=2.1)


def test_post_step_fails_on_a_pin_that_does_not_toggle(tmp_path, record):
    time, vout = record
    write_record(tmp_path / "mode.txt", "time", time, {"low_gain": 0 * time, "vout": vout})
    result = run_post_step(POST, tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "to_low_ns" not in result.stdout


def test_post_step_fails_on_a_garbled_record(tmp_path, record):
    time, vout = record
    path = tmp_path / "mode.txt"
    write_record(path, "time", time, {"low_gain": pin(time), "vout": vout})
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + "garbled\n")
    result = run_post_step(POST, tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "to_low_ns" not in result.stdout


def test_post_step_fails_on_swapped_edges(tmp_path, record):
    # The pin falls at 400 ns and rises at 1000 ns, the other way round from the bench's
    time, vout = record
    write_record(tmp_path / "mode.txt", "time", time, {"low_gain": 1.8 - pin(time), "vout": vout})
    result = run_post_step(POST, tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "does not rise" in result.stderr


def test_bench_edges_match_the_post_step():
    # Read the deck's pin waveform and stop time and hold them against the post step's defaults
    import re

    deck = (ROOT / "benches" / "mode.sp").read_text()
    points = [float(value) for value in re.search(r"(?m)^vlg low_gain 0 pwl\(([^)]*)\)", deck)[1]
              .replace("{vdd}", "1.8").replace("n", "e-9").split()]
    times = points[0::2]
    post = POST.read_text()
    rise = float(re.search(r'"--rise-ns", type=float, default=(\d+)', post)[1]) * 1e-9
    fall = float(re.search(r'"--fall-ns", type=float, default=(\d+)', post)[1]) * 1e-9
    stop = float(re.search(r"(?m)^tran \S+ (\d+)n", deck)[1]) * 1e-9
    print(f"mode: deck edges at {times}, post step at {rise} and {fall}, stop {stop}")
    assert times[1] == pytest.approx(rise) and times[3] == pytest.approx(fall)
    assert (RISE, FALL, STOP) == pytest.approx((rise, fall, stop))
