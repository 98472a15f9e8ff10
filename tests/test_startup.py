"""Bias start-up and idle power"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import MeasureError, read_record, write_record  # noqa: E402
from measure.startup import read_operating_point, start_time, startup_figures  # noqa: E402
from poststep import figures, run_post_step  # noqa: E402

SCRIPT = ROOT / "benches" / "whole_post.py"
CASES = ROOT / "tests" / "cases" / "measure"
US = 1e-6
SUPPLY = 1.8
RUNNING = 8e-3
TONE_START = 6 * US

# A 1 us ramp crosses 90 % at 0.9 us
CROSS = 0.9 * US


def ramp_record(ramp=1 * US, stop=TONE_START, step=5e-9):
    time = np.arange(0, stop + step / 2, step)
    vdd = SUPPLY * np.clip(time / ramp, 0, 1)
    return time, vdd


def knots(time, points, running=RUNNING):
    """Piecewise-linear idd through (time in us, fraction of running) points."""
    times, fractions = zip(*points)
    return running * np.interp(time, np.array(times) * US, fractions)


def test_settled_before_crossing_gives_zero():
    time, vdd = ramp_record()
    idd = knots(time, [(0, 0), (0.5, 1), (6, 1)])
    assert start_time(time, vdd, idd, SUPPLY, RUNNING, TONE_START) == 0.0


def test_settles_after_crossing():
    # Rise as 1 - exp so that idd enters the 5 % band exactly 0.7 us after the crossing
    time, vdd = ramp_record()
    constant = 0.7 * US / math.log(20)
    idd = RUNNING * np.where(time > CROSS, 1 - np.exp(-(time - CROSS) / constant), 0)
    start = start_time(time, vdd, idd, SUPPLY, RUNNING, TONE_START)
    print(f"start {start / US:.4f} us")
    assert start == pytest.approx(0.7 * US, rel=0.01)


def test_last_entry_counts():
    time, vdd = ramp_record()

    # Dip below the band, enter at 1.09 us, fall out at 1.5 us and enter again at 1.675 us
    dip = knots(time, [(0.9, 0), (1.1, 1), (1.5, 1), (1.6, 0.8), (1.7, 1), (6, 1)])
    start = start_time(time, vdd, dip, SUPPLY, RUNNING, TONE_START)
    print(f"dip: start {start / US:.4f} us")
    assert start == pytest.approx(0.775 * US, rel=1e-3)

    # Overshoot above the band and come back at 2.275 us
    overshoot = knots(time, [(0.9, 0), (1.1, 1), (2.0, 1), (2.2, 1.2), (2.3, 1.0), (6, 1)])
    start = start_time(time, vdd, overshoot, SUPPLY, RUNNING, TONE_START)
    print(f"overshoot: start {start / US:.4f} us")
    assert start == pytest.approx(2.275 * US - CROSS, rel=1e-3)


def test_band_never_reached_fails():
    time, vdd = ramp_record()
    idd = knots(time, [(0, 0), (1, 0.5), (6, 0.5)])
    with pytest.raises(MeasureError, match="never started"):
        start_time(time, vdd, idd, SUPPLY, RUNNING, TONE_START)


def test_supply_that_never_crosses_fails():
    time, vdd = ramp_record()
    with pytest.raises(MeasureError, match="never reaches"):
        start_time(time, 0.8 * vdd, knots(time, [(0, 1), (6, 1)]), SUPPLY, RUNNING, TONE_START)


def test_dead_operating_point_fails():
    # A bias that never started draws little current and would set its own band
    time, vdd = ramp_record()
    idd = np.full_like(time, 50e-6)
    with pytest.raises(MeasureError, match="not above 1 mA"):
        startup_figures(time, vdd, idd, (SUPPLY, 50e-6), TONE_START, 1e-3)


def test_power_is_the_mean_before_the_tone():
    time, vdd = ramp_record()
    idd = knots(time, [(0, 0), (0.5, 1), (6, 1)]) * (1 + 0.01 * np.sin(2 * math.pi * time / (0.1 * US)))
    start, power = startup_figures(time, vdd, idd, (SUPPLY, RUNNING), TONE_START, 1e-3)
    print(f"power {power * 1e3:.4f} mW")
    assert start == 0.0
    assert power == pytest.approx(SUPPLY * RUNNING, rel=1e-4)


def test_operating_point_record():
    assert read_operating_point(CASES / "op_ngspice.txt") == pytest.approx((1.8, 0.012))
    with pytest.raises(MeasureError, match="rows where an operating point has one"):
        read_operating_point(CASES / "tran_ngspice.txt", "v(a)", "vd")


def test_missing_column_fails(tmp_path):
    time, vdd = ramp_record()
    path = tmp_path / "whole_ramp1.txt"
    write_record(path, "time", time, {"vdd": vdd, "vin": vdd, "vout": vdd})
    with pytest.raises(MeasureError, match="no column 'idd'"):
        read_record(path, required=("vdd", "idd", "vin", "vout"))


def whole_case(folder, ramp, tone_start, settle, gain_db=15.0, running=RUNNING):
    """A ramp record whose bias enters its band settle seconds after the crossing, then a 500 MHz tone."""
    coarse = np.arange(0, tone_start, 10e-9)
    fine = np.arange(tone_start, tone_start + 40e-9 + 1e-12, 20e-12)
    time = np.concatenate((coarse, fine))
    cross = 0.9 * ramp
    vdd = SUPPLY * np.clip(time / ramp, 0, 1)
    idd = knots(time, [(0, 0), (cross / US, 0), ((cross + settle / 0.95) / US, 1), (1e3, 1)], running)
    tone = np.where(time >= tone_start, np.sin(2 * math.pi * 500e6 * (time - tone_start)), 0)
    vin = 10e-3 * tone
    vout = 10 ** (gain_db / 20) * 10e-3 * tone + 0.1
    write_record(folder / f"whole_ramp{ramp / US:g}.txt", "time", time, {"vdd": vdd, "idd": idd, "vin": vin, "vout": vout})


def run_script(folder, *options):
    return run_post_step(SCRIPT, folder, *options)


def write_operating_point(folder, ramp, running=RUNNING):
    write_record(folder / f"whole_op{ramp / US:g}.txt", "vdd", [SUPPLY], {"vdd": [SUPPLY], "idd": [running]})


def two_copies(folder, settles=(0.3 * US, 0.3 * US), runnings=(RUNNING, RUNNING)):
    """Operating points and ramp records of the 1 us and 50 us copies."""
    copies = zip((1 * US, 50 * US), (6 * US, 56 * US), settles, runnings, (15.0, 14.0))
    for ramp, tone_start, settle, running, gain_db in copies:
        write_operating_point(folder, ramp, running)
        whole_case(folder, ramp, tone_start, settle, gain_db, running)


def run_two_copies(folder, min_running_ma="2"):
    result = run_script(folder, "--tone-start-us", "6,56", "--min-running-ma", min_running_ma)
    print(result.stderr)
    return result


@pytest.mark.parametrize("settles", [(0.3 * US, 1.2 * US), (1.2 * US, 0.3 * US)])
def test_script_prints_each_ramp(tmp_path, settles):
    two_copies(tmp_path, settles)
    result = run_two_copies(tmp_path)
    assert result.returncode == 0, result.stderr

    found = figures(result.stdout)
    assert found["start_us"] == pytest.approx([settles[0] / US, settles[1] / US], rel=0.01)
    assert found["power_mw"] == pytest.approx([SUPPLY * RUNNING * 1e3] * 2, rel=1e-3)
    assert found["tran_gain_db"] == pytest.approx([15.0, 14.0], abs=0.05)


@pytest.mark.parametrize("runnings", [(8e-3, 6e-3), (6e-3, 8e-3)])
def test_each_copy_gets_its_own_band(tmp_path, runnings):
    # 6 mA lies outside the 5 % band around 8 mA, so a shared band would fail or shift a start time
    two_copies(tmp_path, (0.3 * US, 1.2 * US), runnings)

    # A stale single operating point must not be read
    write_record(tmp_path / "whole_op.txt", "vdd", [SUPPLY], {"vdd": [SUPPLY], "idd": [1e-3]})

    result = run_two_copies(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["start_us"] == pytest.approx([0.3, 1.2], rel=0.01)
    assert found["power_mw"] == pytest.approx([SUPPLY * running * 1e3 for running in runnings], rel=1e-3)


@pytest.mark.parametrize("missing", [1, 50])
def test_script_fails_without_one_operating_point(tmp_path, missing):
    two_copies(tmp_path)
    (tmp_path / f"whole_op{missing}.txt").unlink()
    result = run_two_copies(tmp_path)
    assert result.returncode != 0
    assert f"whole_op{missing}.txt: missing file" in result.stderr
    assert "start_us" not in result.stdout


@pytest.mark.parametrize("low", [1, 50])
def test_script_fails_on_one_low_operating_point(tmp_path, low):
    # The other copy runs at 8 mA, well above the 2 mA limit
    runnings = (1.5e-3, RUNNING) if low == 1 else (RUNNING, 1.5e-3)
    two_copies(tmp_path, runnings=runnings)
    result = run_two_copies(tmp_path)
    assert result.returncode != 0
    assert f"whole_op{low}.txt draws 1.5 mA, not above 2 mA" in result.stderr
    assert "start_us" not in result.stdout


def test_script_fails_on_a_garbled_operating_point(tmp_path):
    two_copies(tmp_path)
    write_record(tmp_path / "whole_op50.txt", "vdd", [SUPPLY], {"vdd": [SUPPLY]})
    result = run_two_copies(tmp_path)
    assert result.returncode != 0
    assert "whole_op50.txt: no column 'idd'" in result.stderr
    assert "start_us" not in result.stdout


@pytest.mark.parametrize("settles", [(0.3 * US, 1.2 * US), (1.2 * US, 0.3 * US)])
def test_settle_current_column_sets_the_start(tmp_path, settles):
    # The supply current settles at settles[0] and a core current of 3 mA at settles[1]; power stays the supply's
    supply_settle, core_settle = settles
    core = 3e-3
    for ramp, tone_start in ((1 * US, 6 * US), (50 * US, 56 * US)):
        whole_case(tmp_path, ramp, tone_start, supply_settle)
        path = tmp_path / f"whole_ramp{ramp / US:g}.txt"
        record = read_record(path)
        time = record.scale
        cross = 0.9 * ramp
        icore = knots(time, [(0, 0), (cross / US, 0), ((cross + core_settle / 0.95) / US, 1), (1e3, 1)], core)
        columns = {name: record.real(name) for name in ("vdd", "idd")} | {"icore": icore}
        columns |= {name: record.real(name) for name in ("vin", "vout")}
        write_record(path, "time", time, columns)
        write_record(tmp_path / f"whole_op{ramp / US:g}.txt", "vdd", [SUPPLY],
                     {"vdd": [SUPPLY], "idd": [RUNNING], "icore": [core]})

    result = run_script(tmp_path, "--tone-start-us", "6,56", "--min-running-ma", "2", "--settle-current", "icore")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["start_us"] == pytest.approx([core_settle / US] * 2, rel=0.01)
    assert found["power_mw"] == pytest.approx([SUPPLY * RUNNING * 1e3] * 2, rel=1e-3)

    # A column that the records lack fails
    missing = run_script(tmp_path, "--tone-start-us", "6,56", "--min-running-ma", "2", "--settle-current", "icell")
    assert missing.returncode != 0
    assert "icell" in missing.stderr
