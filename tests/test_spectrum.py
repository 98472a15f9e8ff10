"""Two-tone IIP3"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import MeasureError, write_record  # noqa: E402
from measure.records import resample_cubic  # noqa: E402
from measure.spectrum import dbc, interpolation_floor, measure_level, tone_amplitudes, two_tone  # noqa: E402
from poststep import figures, run_post_step  # noqa: E402

SCRIPT = ROOT / "benches" / "twotone_post.py"
TONES = (300e6, 310e6)
LEVELS = (-35, -30, -25)
WINDOW = 200e-9
SOURCE_OHMS = 100

# Cubic with 12 dB of gain and an IIP3 of -5 dBm
GAIN = 4.0
IIP3_DBM = -5.0


def tone_amplitude(power_dbm):
    """Per-tone amplitude at a matched input for an available power."""
    return math.sqrt(2 * 10 ** (power_dbm / 10) * 1e-3 * SOURCE_OHMS)


def cubic_coefficient(iip3_dbm):
    return -4 * GAIN / (3 * tone_amplitude(iip3_dbm) ** 2)


# IM3 of 2 (IIP3 - Pin) dB below the fundamental, 75 dB at -35 dBm
QUIET_IIP3_DBM = 2.5


def uneven_time(stop, seed, least=5e-12, most=10e-12):
    """Time points with random steps, as ngspice writes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(least, most, int(stop / least) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def two_tones(time, power_dbm, tones=TONES):
    amplitude = tone_amplitude(power_dbm)
    return amplitude * sum(np.cos(2 * math.pi * frequency * time + 0.4 * index) for index, frequency in enumerate(tones))


def cubic_output(time, power_dbm, iip3_dbm=IIP3_DBM):
    x = two_tones(time, power_dbm)
    return GAIN * x + cubic_coefficient(iip3_dbm) * x**3


def cubic_records(stop=317.3e-9, least=5e-12, most=10e-12, iip3_dbm=IIP3_DBM):
    records = []
    for seed, level in enumerate(LEVELS):
        time = uneven_time(stop, seed, least, most)
        records.append((level, time, cubic_output(time, level, iip3_dbm)))
    return records


def quiet_records(most=20e-12, iip3_dbm=QUIET_IIP3_DBM):
    """IM3 75 dB down at -35 dBm, on steps jittered between half of most and most."""
    return cubic_records(least=most / 2, most=most, iip3_dbm=iip3_dbm)


# Least margin of each probe column in the stack record that write_levels adds
STACK_LEAST = {"m1p": 0.21, "m1n": 0.18, "m1cp": 0.09, "m1cn": 0.12, "m2p": 0.04, "m2n": 0.05, "m3p": 0.07, "m3n": 0.06}


def write_levels(folder, records):
    for index, (level, time, vout) in enumerate(records):
        write_record(folder / f"twotone_{index}.txt", "time", time, {"vout": vout})

    # Add the stack probes of the largest level, each dipping 50 mV below its mean at its own time
    time = records[-1][1]
    columns = {}
    for index, (name, least) in enumerate(STACK_LEAST.items()):
        columns[name] = least + 0.05 * (1 - np.cos(2 * math.pi * 10e6 * time + index))
    write_record(folder / "stack_top.txt", "time", time, columns)


def run_script(folder, *options):
    return run_post_step(SCRIPT, folder, *options)


def test_amplitude_of_a_tone_level():
    # -25 dBm available from 100 Ohm is 3.16 uW, sqrt(2 * 3.16e-6 * 100) = 25.15 mV per tone
    assert tone_amplitude(-25) == pytest.approx(25.15e-3, abs=0.01e-3)


def test_dft_reads_exact_amplitudes():
    time = uneven_time(200e-9, 7)
    signal = 0.3 * np.cos(2 * math.pi * 300e6 * time + 1) + 2e-3 * np.sin(2 * math.pi * 320e6 * time) + 0.05
    amplitudes = tone_amplitudes(time, signal, [300e6, 320e6, 290e6], 0, 200e-9)
    print(f"amplitudes {amplitudes}")
    assert amplitudes[0] == pytest.approx(0.3, rel=1e-4)
    assert amplitudes[1] == pytest.approx(2e-3, rel=1e-3)
    assert amplitudes[2] < 1e-6


def test_cubic_gives_closed_form_iip3():
    result = two_tone(cubic_records(), TONES, WINDOW)
    for level in result.levels:
        print(f"{level.pin_dbm} dBm: IIP3 {level.iip3_dbm:.3f} dBm, IM3 {level.im3_db - level.fund_db:.1f} dBc")
    print(f"slopes {result.fund_slopes} {result.im3_slopes}")

    assert result.levels[0].pin_dbm == -35
    assert result.levels[0].iip3_dbm == pytest.approx(IIP3_DBM, abs=0.3)
    assert result.fund_slopes == pytest.approx([1, 1], abs=0.05)
    assert result.im3_slopes == pytest.approx([3, 3], abs=0.05)


def test_order_of_tones_and_levels_does_not_matter():
    records = cubic_records()
    forward = two_tone(records, TONES, WINDOW)
    backward = two_tone(records[::-1], TONES[::-1], WINDOW)
    assert [level.iip3_dbm for level in backward.levels] == pytest.approx([level.iip3_dbm for level in forward.levels])
    assert backward.im3_slopes == pytest.approx(forward.im3_slopes)


def test_unequal_steps_are_both_reported():
    # Build IM3 that rises 12.5 dB and then 17.5 dB
    records = []
    im3_db = {-35: -70.0, -30: -57.5, -25: -40.0}
    for seed, level in enumerate(LEVELS):
        time = uneven_time(250e-9, seed + 10)
        fund = 10 ** ((level + 20) / 20)
        im3 = 10 ** (im3_db[level] / 20)
        vout = fund * (np.cos(2 * math.pi * 300e6 * time) + np.cos(2 * math.pi * 310e6 * time))
        vout += im3 * (np.cos(2 * math.pi * 290e6 * time) + 0.5 * np.cos(2 * math.pi * 320e6 * time))
        records.append((level, time, vout))

    result = two_tone(records, TONES, WINDOW)
    print(f"IM3 slopes {result.im3_slopes}")
    assert result.im3_slopes == pytest.approx([2.5, 3.5], abs=0.01)
    assert result.fund_slopes == pytest.approx([1, 1], abs=0.01)


def test_linear_output_is_undecided():
    records = []
    for seed, level in enumerate(LEVELS):
        time = uneven_time(250e-9, seed)
        x = tone_amplitude(level) * (np.cos(2 * math.pi * 300e6 * time) + np.cos(2 * math.pi * 310e6 * time))
        records.append((level, time, GAIN * x))
    with pytest.raises(MeasureError, match="numerical floor"):
        two_tone(records, TONES, WINDOW)


def test_short_record_fails():
    records = [(level, time[time < 150e-9], vout[time < 150e-9]) for level, time, vout in cubic_records()]
    with pytest.raises(MeasureError, match="shorter than the 200 ns window"):
        two_tone(records, TONES, WINDOW)


def test_window_of_broken_periods_fails():
    with pytest.raises(MeasureError, match="not a whole number"):
        two_tone(cubic_records(), TONES, 150e-9)


def test_interpolation_floor_values():
    # 300 and 310 MHz of equal amplitude: 2 (2 pi 310 MHz h)^4 / 12 of the fundamental
    at_20_ps = 20 * math.log10(interpolation_floor(1, 1, 310e6, 20e-12))
    at_10_ps = 20 * math.log10(interpolation_floor(1, 1, 310e6, 10e-12))
    print(f"interpolation floor {at_20_ps:.2f} dBc at 20 ps, {at_10_ps:.2f} dBc at 10 ps")
    assert at_20_ps == pytest.approx(-128.32, abs=0.02)
    assert at_10_ps == pytest.approx(-152.40, abs=0.02)


def test_floor_bounds_the_actual_error():
    # Steps up to 100 ps make the cubic's error large enough to measure against its bound
    time = uneven_time(300e-9, 21, 50e-12, 100e-12)
    start, stop = time[-1] - WINDOW, time[-1]
    grid, sampled = resample_cubic(time, two_tones(time, -25), start, stop, 16384)
    error = sampled - two_tones(grid, -25)
    tone = tone_amplitude(-25)
    bound = interpolation_floor(tone, tone, 310e6, 100e-12)
    for frequency in (290e6, 300e6, 310e6, 320e6):
        dft = 2 * abs(np.dot(error, np.exp(-2j * math.pi * frequency * (grid - start)))) / len(grid)
        print(f"{frequency / 1e6:g} MHz: error {dbc(dft, tone):.1f} dBc, bound {dbc(bound, tone):.1f} dBc")
        assert dft < bound

    # The peak error stays under half the bound, its peak part, but not far under
    peak = np.abs(error).max()
    print(f"peak error {peak / (bound / 2):.2f} of its bound")
    assert bound / 10 < peak < bound / 2


def test_im3_75_dbc_down_on_20_ps_steps():
    records = quiet_records()
    result = two_tone(records, TONES, WINDOW)
    for level in result.levels:
        print(
            f"{level.pin_dbm} dBm: IIP3 {level.iip3_dbm:.3f} dBm, IM3 {level.im3_db - level.fund_db:.2f} dBc, "
            f"floor {level.floor_db - level.fund_db:.1f} dBc"
        )
    quietest = result.levels[0]
    assert quietest.im3_db - quietest.fund_db == pytest.approx(-75, abs=0.3)
    assert [level.iip3_dbm for level in result.levels] == pytest.approx([QUIET_IIP3_DBM] * 3, abs=0.3)
    assert result.im3_slopes == pytest.approx([3, 3], abs=0.05)

    # Linear interpolation's floor, h^2/8 (F1 + F2) (2 pi f2)^2 doubled, lies above this IM3
    step = np.diff(records[0][1]).max()
    linear_floor_dbc = 20 * math.log10(2 * (2 * math.pi * 310e6 * step) ** 2 / 4)
    print(f"largest step {step * 1e12:.2f} ps, linear floor {linear_floor_dbc:.1f} dBc")
    assert step > 19.9e-12
    assert linear_floor_dbc > -63

    # The rounding floor is the one left
    assert quietest.floor_db - quietest.fund_db == pytest.approx(-100, abs=0.1)


def test_im3_below_the_interpolation_floor_fails():
    # Steps up to 100 ps put the floor near -72 dBc, above IM3 at -75 dBc
    records = quiet_records(most=100e-12)
    with pytest.raises(MeasureError, match=r"IM3 at -35 dBm is -75\.\d dBc, not above the numerical floor of -7[0-4]"):
        two_tone(records, TONES, WINDOW)


def test_im3_below_the_rounding_floor_fails():
    level, time, vout = quiet_records(iip3_dbm=17.5)[0]
    with pytest.raises(MeasureError, match=r"is -105\.\d dBc, not above the numerical floor of -100\.0 dBc"):
        measure_level(time, vout, level, TONES, WINDOW)


def test_script_prints_every_level_and_step(tmp_path):
    write_levels(tmp_path, quiet_records())
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode == 0, result.stderr

    found = figures(result.stdout)
    assert len(found["iip3_dbm"]) == 3
    assert found["iip3_dbm"] == pytest.approx([QUIET_IIP3_DBM] * 3, abs=0.3)
    assert found["fund_slope"] == pytest.approx([1, 1], abs=0.05)
    assert found["im3_slope"] == pytest.approx([3, 3], abs=0.05)
    assert len(found["fund_db"]) == 3 and len(found["im3_db"]) == 3

    # Take the worse side of each device
    assert found["m1_margin_v"] == pytest.approx([0.18], abs=2e-3)
    assert found["m1c_margin_v"] == pytest.approx([0.09], abs=2e-3)
    assert found["m2_margin_v"] == pytest.approx([0.04], abs=2e-3)
    assert found["m3_margin_v"] == pytest.approx([0.06], abs=2e-3)


def test_script_fails_without_the_stack_record(tmp_path):
    write_levels(tmp_path, quiet_records())
    (tmp_path / "stack_top.txt").unlink()
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "stack_top.txt" in result.stderr
    assert "m1_margin_v" not in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    write_levels(tmp_path, cubic_records())
    (tmp_path / "twotone_1.txt").unlink()
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "twotone_1.txt: missing file" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    write_levels(tmp_path, cubic_records())
    path = tmp_path / "twotone_2.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "twotone_2.txt" in result.stderr


def test_script_needs_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_script_reads_the_low_gain_levels(tmp_path, monkeypatch):
    # Records made at the low-gain levels, 2 dB above the high-gain ones, read 2 dB low under the high-gain schedule
    records = [(level + 2, time, cubic_output(time, level + 2, iip3_dbm=5.0)) for level, time, _ in quiet_records()]
    write_levels(tmp_path, records)
    monkeypatch.setenv("SIGNOFF_LG", "1")
    low = run_script(tmp_path)
    monkeypatch.setenv("SIGNOFF_LG", "0")
    high = run_script(tmp_path)
    print(low.stderr, high.stderr)
    assert low.returncode == 0 and high.returncode == 0
    assert figures(low.stdout)["iip3_dbm"] == pytest.approx([5.0] * 3, abs=0.3)
    assert figures(high.stdout)["iip3_dbm"] == pytest.approx([3.0] * 3, abs=0.3)


def test_script_fails_on_a_garbled_mode(tmp_path, monkeypatch):
    write_levels(tmp_path, quiet_records())
    monkeypatch.setenv("SIGNOFF_LG", "low")
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout


def test_bench_levels_match_the_post_step():
    # Read the deck's level formula and hold it against the post step's schedules
    import re

    deck = (ROOT / "benches" / "twotone.sp").read_text()
    low, high, step = (float(value) for value in
                       re.search(r"ptone=\{\(lg > 0\.5 \? (-?\d+) : (-?\d+)\) \+ (\d+) \* level\}", deck).groups())
    post = (ROOT / "benches" / "twotone_post.py").read_text()
    schedules = {mode: [float(value) for value in text.split(",")]
                 for mode, text in re.findall(r'"(high|low)": "([^"]+)"', post)}
    print(f"twotone: deck starts at {high:g} and {low:g} dBm in {step:g} dB steps; post step {schedules}")
    assert schedules["high"] == [high + step * index for index in range(3)]
    assert schedules["low"] == [low + step * index for index in range(3)]
