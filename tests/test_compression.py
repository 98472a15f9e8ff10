"""Single-tone compression from a stepped tone"""

import math
import random
import sys
import time as clock
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.compression import (  # noqa: E402
    SETTLED_DB,
    emf_amplitude,
    find_p1db,
    hold_ends,
    input_reflection,
    settled_p1db,
    source_gain_db,
    staircase,
)
from measure.records import MeasureError, write_record  # noqa: E402
from poststep import figures, run_post_step  # noqa: E402

FREQUENCY = 500e6
POST = ROOT / "benches" / "compression_post.py"
LEVELS_DBM = [-30, -17, -15, -14, -13, -12, -11, -10, -9, -8, -7, -6]
FIRST_HOLD = 300e-9
HOLD = 400e-9
WINDOW = 100e-9
RAMP = 1e-9
STEP = 20e-12
GAIN = 10
VSAT = 0.2


def pin_amplitude(pin_dbm):
    """Differential amplitude at matched 100 Ohm pins, from P = V^2 / (2 R)."""
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (pin_dbm / 10))


def compressor(vin, vsat):
    return GAIN * vsat * np.tanh(vin / vsat)


def known_p1db(vsat):
    """Available power where the fundamental's gain is 1 dB below the small-signal gain."""
    angle = np.arange(4096) * 2 * math.pi / 4096

    def drop_db(amplitude):
        fundamental = 2 * np.mean(compressor(amplitude * np.sin(angle), vsat) * np.sin(angle))
        return -20 * math.log10(fundamental / amplitude / GAIN)

    # Bisect on the pin amplitude
    low, high = 1e-6, 10 * vsat
    for _ in range(80):
        middle = (low + high) / 2
        if drop_db(middle) < 1:
            low = middle
        else:
            high = middle
    return 10 * math.log10(low**2 / (2 * 100) / 1e-3)


def level_schedule(levels_dbm):
    """Source amplitude a side against time, held from the start of each level to its end with 1 ns ramps."""
    ends = [FIRST_HOLD + index * HOLD for index in range(len(levels_dbm))]
    times, values = [0.0], [pin_amplitude(levels_dbm[0])]
    for index, pin_dbm in enumerate(levels_dbm):
        if index:
            times.append(ends[index - 1] + RAMP)
            values.append(pin_amplitude(pin_dbm))
        times.append(ends[index])
        values.append(pin_amplitude(pin_dbm))
    return np.array(times), np.array(values), ends


def synthetic_staircase(levels_dbm, vsat, settling=0.0, settling_time=150e-9):
    """Time, recorded level and load voltage of a tanh compressor driven by the stepped tone."""
    corners, amplitudes, ends = level_schedule(levels_dbm)
    time = np.arange(round(ends[-1] / STEP) + 1) * STEP
    level = np.interp(time, corners, amplitudes)

    # Drive the pins with half the source's open-circuit amplitude, which equals the level a side
    vin = level * np.sin(2 * math.pi * FREQUENCY * time)
    vout = compressor(vin, vsat)

    # Settle each level's gain from its step
    if settling:
        starts = np.array([0.0] + ends[:-1])
        since = time - starts[np.searchsorted(ends, time, side="left").clip(max=len(ends) - 1)]
        vout = vout * (1 + settling * np.exp(-since / settling_time))
    return time, level, vout


def run_staircase(time, level, vout, levels_dbm):
    began = clock.perf_counter()
    steps = staircase(time, level, vout, levels_dbm, FIRST_HOLD, HOLD, FREQUENCY, WINDOW)
    print(f"compression: fitted {len(steps)} levels of {len(time)} points in {clock.perf_counter() - began:.2f} s")
    return steps


@pytest.fixture(scope="module")
def compressed():
    return synthetic_staircase(LEVELS_DBM, VSAT)


def test_emf_amplitude_of_one_milliwatt():
    # 1 mW into a matched 100 Ohm load is 0.447 V at the pins, half the open-circuit amplitude
    amplitude = emf_amplitude(0)
    print(f"compression: 0 dBm gives {amplitude:.5f} V open circuit")
    assert amplitude == pytest.approx(2 * math.sqrt(2 * 100 * 1e-3), rel=1e-9)
    assert emf_amplitude(-20) / 2 == pytest.approx(pin_amplitude(-20), rel=1e-9)


def test_source_gain_of_a_matched_unity_stage():
    for pin_dbm in (-30, -10, 0):
        gain = source_gain_db(pin_dbm, pin_amplitude(pin_dbm))
        print(f"compression: unity stage at {pin_dbm} dBm reads {gain:.6f} dB")
        assert gain == pytest.approx(0, abs=1e-9)


def test_hold_ends_follow_the_bench():
    ends = hold_ends(12, FIRST_HOLD, HOLD)
    print(f"compression: holds end at {[round(end * 1e9) for end in ends]} ns")
    assert ends[0] == pytest.approx(300e-9)
    assert ends[1] == pytest.approx(700e-9)
    assert ends[-1] == pytest.approx(4700e-9)


def test_find_p1db_of_a_weak_cubic():
    # Compression that grows as the input power puts the log interpolation exactly on the curve
    slope = (1 - 10 ** (-1 / 20)) / 10 ** (-11.3 / 10)
    levels = [(pin, 20 * math.log10(1 - slope * 10 ** (pin / 10))) for pin in [-60, -20, -14, -13, -12, -11, -10, -8]]
    p1db = find_p1db(levels)
    print(f"compression: weak cubic gives {p1db:.5f} dBm, expected -11.3 dBm")
    assert p1db == pytest.approx(-11.3, abs=1e-3)


@pytest.mark.parametrize("vsat", [VSAT, 0.17])
def test_staircase_finds_the_known_p1db(vsat):
    time, level, vout = synthetic_staircase(LEVELS_DBM, vsat)
    steps = run_staircase(time, level, vout, LEVELS_DBM)
    expected = known_p1db(vsat)
    found = settled_p1db(steps)
    print(f"compression: vsat {vsat} V, P1dB {found:.3f} dBm against {expected:.3f} dBm")

    assert [step.pin_dbm for step in steps] == LEVELS_DBM
    assert abs(found - expected) < 0.1


def test_small_signal_gain_is_referred_to_the_pins(compressed):
    # A factor of two in the amplitude convention would move this gain by 6 dB
    time, level, vout = compressed
    steps = run_staircase(time, level, vout, LEVELS_DBM)
    lowest = steps[0]
    print(f"compression: {lowest.pin_dbm} dBm gives {lowest.source_gain_db:.4f} dB, drift {lowest.drift_db:+.5f} dB")
    assert lowest.source_gain_db == pytest.approx(20 * math.log10(GAIN), abs=0.02)
    for step in steps:
        assert abs(step.drift_db) < SETTLED_DB / 10


def test_level_column_holding_the_full_emf_fails(compressed):
    time, level, vout = compressed
    print("compression: level column doubled")
    with pytest.raises(MeasureError, match="holds"):
        run_staircase(time, 2 * level, vout, LEVELS_DBM)


def test_levels_out_of_order_give_the_same_p1db(compressed):
    time, level, vout = compressed
    steps = run_staircase(time, level, vout, LEVELS_DBM)
    pairs = [(step.pin_dbm, step.source_gain_db) for step in steps]
    shuffled = list(pairs)
    random.Random(7).shuffle(shuffled)
    ordered = find_p1db(pairs)
    backwards = find_p1db(pairs[::-1])
    mixed = find_p1db(shuffled)
    print(f"compression: ordered {ordered:.6f} dBm, reversed {backwards:.6f} dBm, shuffled {mixed:.6f} dBm")
    assert backwards == pytest.approx(ordered, abs=1e-12)
    assert mixed == pytest.approx(ordered, abs=1e-12)


def test_skipped_level_fails(compressed):
    time, level, vout = compressed
    schedule = [pin for pin in LEVELS_DBM if pin != -15]
    print(f"compression: schedule without -15 dBm, {schedule}")
    with pytest.raises(MeasureError, match="dBm|past the last hold"):
        run_staircase(time, level, vout, schedule)


def test_swapped_levels_fail(compressed):
    time, level, vout = compressed
    schedule = list(LEVELS_DBM)
    schedule[4], schedule[5] = schedule[5], schedule[4]
    print(f"compression: schedule with two levels swapped, {schedule}")
    with pytest.raises(MeasureError, match="dBm"):
        run_staircase(time, level, vout, schedule)


def test_drifting_gain_fails():
    # A 10 % gain step that settles with 150 ns left moves the last window's gain by about 0.15 dB
    time, level, vout = synthetic_staircase(LEVELS_DBM, VSAT, settling=0.1)
    steps = run_staircase(time, level, vout, LEVELS_DBM)
    worst = max(abs(step.drift_db) for step in steps)
    print(f"compression: largest drift {worst:.3f} dB against {SETTLED_DB} dB")
    assert worst > SETTLED_DB
    with pytest.raises(MeasureError, match="still moved"):
        settled_p1db(steps)


def test_no_1db_point_inside_the_sweep_fails():
    time, level, vout = synthetic_staircase(LEVELS_DBM, 2.0)
    steps = run_staircase(time, level, vout, LEVELS_DBM)
    print(f"compression: gain falls {steps[0].source_gain_db - steps[-1].source_gain_db:.3f} dB over the sweep")
    with pytest.raises(MeasureError, match="no 1 dB point"):
        settled_p1db(steps)


def test_find_p1db_needs_two_distinct_levels():
    print("compression: one level, then a repeated level")
    with pytest.raises(MeasureError):
        find_p1db([(-30, 20.0)])
    with pytest.raises(MeasureError):
        find_p1db([(-30, 20.0), (-30, 18.0)])


def test_record_shorter_than_the_schedule_fails(compressed):
    time, level, vout = compressed
    kept = time <= 4500e-9
    print(f"compression: record cut at {time[kept][-1] * 1e9:.0f} ns")
    with pytest.raises(MeasureError, match="before the last hold ends"):
        run_staircase(time[kept], level[kept], vout[kept], LEVELS_DBM)


def test_schedule_without_the_last_level_fails(compressed):
    # The record goes on to a -6 dBm hold that this schedule does not list
    time, level, vout = compressed
    schedule = LEVELS_DBM[:-1]
    print(f"compression: schedule without -6 dBm against a record that holds it, {schedule}")
    with pytest.raises(MeasureError):
        run_staircase(time, level, vout, schedule)


# Post step, run as the sign-off runs it, with the synthetic staircase's schedule in both gain modes
SCHEDULE = ",".join(f"{pin:g}" for pin in LEVELS_DBM)
SCHEDULE_OPTIONS = (f"--levels-dbm={SCHEDULE}", f"--low-gain-levels-dbm={SCHEDULE}",
                    f"--first-hold-ns={FIRST_HOLD * 1e9:g}", f"--hold-ns={HOLD * 1e9:g}")
LOW_GAIN_VSAT = 0.3


def write_staircase(folder, time, level, vout, name="compression_0", column="level"):
    margins = {name: 0.2 + 0.01 * np.sin(2 * math.pi * 3e6 * time + index)
               for index, name in enumerate(("m1p", "m1n", "m1cp", "m1cn", "m2p", "m2n", "m3p", "m3n"))}
    write_record(folder / name, "time", time, {column: level, "vin": level, "vout": vout, **margins})


def write_modes(folder, high, low):
    write_staircase(folder, *high)
    write_staircase(folder, *low, name="compression_1", column="level_low")


@pytest.fixture(scope="module")
def low_gain():
    return synthetic_staircase(LEVELS_DBM, LOW_GAIN_VSAT)


def test_post_step_prints_the_known_p1db(tmp_path, compressed, low_gain):
    write_modes(tmp_path, compressed, low_gain)
    result = run_post_step(POST, tmp_path, *SCHEDULE_OPTIONS)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["p1db_dbm"] == pytest.approx([known_p1db(VSAT)], abs=0.1)
    assert found["lg_p1db_dbm"] == pytest.approx([known_p1db(LOW_GAIN_VSAT)], abs=0.1)
    assert found["p1db_step_db"] == pytest.approx([known_p1db(LOW_GAIN_VSAT) - known_p1db(VSAT)], abs=0.1)


def test_post_step_keeps_the_step_sign(tmp_path, compressed, low_gain):
    # Swap the modes' records: the step turns negative by the same amount
    write_modes(tmp_path, low_gain, compressed)
    result = run_post_step(POST, tmp_path, *SCHEDULE_OPTIONS)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["p1db_step_db"] == pytest.approx(
        [known_p1db(VSAT) - known_p1db(LOW_GAIN_VSAT)], abs=0.1)


def test_post_step_fails_without_the_low_gain_record(tmp_path, compressed):
    write_staircase(tmp_path, *compressed)
    result = run_post_step(POST, tmp_path, *SCHEDULE_OPTIONS)
    print(result.stderr)
    assert result.returncode != 0
    assert "compression_1" in result.stderr
    assert "p1db_dbm" not in result.stdout


def test_post_step_fails_on_a_missing_column(tmp_path, compressed, low_gain):
    write_modes(tmp_path, compressed, low_gain)
    time, level, vout = compressed
    write_record(tmp_path / "compression_0", "time", time, {"level": level, "vout": vout})
    result = run_post_step(POST, tmp_path, *SCHEDULE_OPTIONS)
    print(result.stderr)
    assert result.returncode != 0
    assert "p1db_dbm" not in result.stdout


def test_post_step_fails_on_a_garbled_record(tmp_path, compressed, low_gain):
    write_modes(tmp_path, compressed, low_gain)
    path = tmp_path / "compression_1"
    text = path.read_text()
    path.write_text(text[: len(text) // 3] + "garbled 1.0\n")
    result = run_post_step(POST, tmp_path, *SCHEDULE_OPTIONS)
    print(result.stderr)
    assert result.returncode != 0
    assert "p1db_dbm" not in result.stdout


@pytest.mark.parametrize("source, node, constant", [("vlevel", "level", "LEVELS_DBM"),
                                                    ("vlevel_low", "level_low", "LOW_GAIN_LEVELS_DBM")])
def test_bench_schedule_matches_the_post_step(source, node, constant):
    # Read the deck's staircase and hold it against the post step's defaults
    import re

    deck = (ROOT / "benches" / "compression.sp").read_text()
    text = re.search(rf"(?ms)^{source} {node} 0 pwl\((.*?)\)\s*$", deck)[1].replace("\n+", " ")
    pairs = re.findall(r"(\d+)n? \{amplitude\((-?\d+)\)\}", text)
    print(f"compression: {source} holds {len(pairs)} points")
    post = (ROOT / "benches" / "compression_post.py").read_text()
    levels = [float(value) for value in re.search(rf'^{constant} = "([^"]+)"', post, re.M)[1].split(",")]
    first = float(re.search(r'"--first-hold-ns", type=float, default=(\d+)', post)[1]) * 1e-9
    hold = float(re.search(r'"--hold-ns", type=float, default=(\d+)', post)[1]) * 1e-9
    ends = hold_ends(len(levels), first, hold)

    # Each level's last point is its hold's end
    held = {}
    for time_ns, level in pairs:
        held.setdefault(float(level), []).append(float(time_ns) * 1e-9)
    assert [float(level) for level in dict.fromkeys(level for _, level in pairs)] == levels
    for level, end in zip(levels, ends):
        assert max(held[level]) == pytest.approx(end, abs=1e-12), level
    assert float(re.search(r"(?m)^\s*tran \S+ (\d+)n", deck)[1]) * 1e-9 == pytest.approx(ends[-1], abs=1e-12)


def reflection_record(impedance, frequency=FREQUENCY, amplitude=0.3):
    """Source and pin waveforms of a linear input impedance behind 100 Ohm and the fixture's 0.5 nF."""
    time = np.arange(0, 40e-9, 10e-12)
    source_impedance = 100 + 1 / (2j * math.pi * frequency * 0.5e-9)
    ratio = impedance / (impedance + source_impedance)
    source = amplitude * np.sin(2 * math.pi * frequency * time)
    pins = amplitude * abs(ratio) * np.sin(2 * math.pi * frequency * time + np.angle(ratio))
    return time, source, pins


@pytest.mark.parametrize("impedance", [complex(50, 0), complex(200, 0), complex(89.8, -28.4), complex(150, 21)])
def test_reflection_of_a_known_impedance(impedance):
    time, source, pins = reflection_record(impedance)
    ratio, s11_db = input_reflection(time, source, pins, FREQUENCY, 0, 40e-9)
    expected = 20 * math.log10(abs((impedance - 100) / (impedance + 100)))
    assert s11_db == pytest.approx(expected, abs=1e-3)
    source_impedance = 100 + 1 / (2j * math.pi * FREQUENCY * 0.5e-9)
    assert ratio == pytest.approx(abs(impedance / (impedance + source_impedance)), rel=1e-4)


def test_reflection_reads_the_pins_against_the_source_not_the_reverse():
    # 50 and 200 Ohm reflect alike (-9.54 dB); 300 Ohm does not, and swapping the two records must show it
    time, source, pins = reflection_record(complex(300, 0))
    _, s11_db = input_reflection(time, source, pins, FREQUENCY, 0, 40e-9)
    assert s11_db == pytest.approx(20 * math.log10(200 / 400), abs=1e-3)
    with pytest.raises(MeasureError):
        input_reflection(time, pins, pins, FREQUENCY, 0, 40e-9)
    swapped = input_reflection(time, pins, source, FREQUENCY, 0, 40e-9)
    assert swapped[0] > 1 and abs(swapped[1] - s11_db) > 1


def test_reflection_without_a_tone_fails():
    time, source, pins = reflection_record(complex(100, 0))
    with pytest.raises(MeasureError, match="no 500 MHz tone"):
        input_reflection(time, source, np.zeros_like(pins), FREQUENCY, 0, 40e-9)
    with pytest.raises(MeasureError, match="no 500 MHz tone"):
        input_reflection(time, np.zeros_like(source), pins, FREQUENCY, 0, 40e-9)
