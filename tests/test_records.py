"""wrdata record reader"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import (  # noqa: E402
    MeasureError,
    check_time,
    cubic_interpolate,
    drop_close_points,
    read_record,
    resample,
    resample_cubic,
    window_mean,
    write_record,
)

CASES = ROOT / "tests" / "cases" / "measure"


def test_reads_ngspice_transient():
    record = read_record(CASES / "tran_ngspice.txt", required=("v(a)", "vd"))
    print(f"read {len(record)} rows, columns {record.names}")

    assert record.scale_name == "time"
    assert record.names == ["v(a)", "vd"]
    assert len(record) == 59
    assert record.real("v(a)")[2] == pytest.approx(6.28318489e-04, rel=1e-9)
    assert record.real("vd")[-1] == pytest.approx(-4.53560185e-01, rel=1e-9)


def test_names_ignore_case():
    record = read_record(CASES / "tran_ngspice.txt")
    assert np.array_equal(record.column("V(A)"), record.column("v(a)"))
    assert "VD" in record


def test_operating_point_keeps_scale_apart():
    # The scale column carries the first node's name, here the same as a vector
    record = read_record(CASES / "op_ngspice.txt", required=("vdd", "idd"))
    assert record.scale_name == "vdd"
    assert record.names == ["vdd", "idd"]
    assert record.real("vdd")[0] == pytest.approx(1.8)
    assert record.real("idd")[0] == pytest.approx(0.012)


def test_pairs_complex_columns():
    record = read_record(CASES / "sparams_attenuator" / "sparams.txt")
    assert record.scale_name == "frequency"
    assert len(record.names) == 16
    assert record.complex("S_3_1")[0] == pytest.approx(0.501187234 + 0j)
    with pytest.raises(MeasureError, match="complex"):
        record.real("S_3_1")


def test_round_trip(tmp_path):
    path = tmp_path / "round.txt"
    time = np.linspace(0, 1e-9, 11)
    phasor = np.exp(1j * np.linspace(0, 3, 11))
    write_record(path, "time", time, {"vout": np.sin(time * 1e9), "s": phasor})

    record = read_record(path)
    assert record.names == ["vout", "s"]
    assert np.allclose(record.scale, time, rtol=1e-8)
    assert np.allclose(record.complex("s"), phasor, rtol=1e-8)
    with pytest.raises(MeasureError, match="real"):
        record.complex("vout")


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "missing file"),
        ("empty.txt", "empty file"),
        ("header_only.txt", "no data rows"),
        ("no_header.txt", "no header"),
        ("garbled_row.txt", r":3: 1 values where the header names 2"),
        ("garbled_text.txt", "not a number"),
        ("garbled_nan.txt", "not a finite number"),
        ("repeated_name.txt", "appears again"),
    ],
)
def test_bad_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_record(CASES / name)


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column 'vout'"):
        read_record(CASES / "tran_ngspice.txt", required=("vout",))


def test_backward_time_fails(tmp_path):
    path = tmp_path / "backward.txt"
    write_record(path, "time", [0, 2e-9, 1e-9], {"vout": [0, 1, 2]})
    with pytest.raises(MeasureError, match="runs backwards"):
        check_time(read_record(path))


def test_resample_and_mean():
    # Sample a ramp unevenly
    time = np.array([0, 0.1, 0.15, 0.6, 1.0]) * 1e-6
    values = 2 * time / 1e-6 + 1
    grid, sampled = resample(time, values, 0.2e-6, 0.8e-6, 60)
    assert np.allclose(sampled, 2 * grid / 1e-6 + 1)
    assert np.allclose(np.diff(grid), 0.01e-6)
    assert window_mean(time, values, 0, 1e-6) == pytest.approx(2.0)

    with pytest.raises(MeasureError, match="outside the record"):
        resample(time, values, 0.5e-6, 1.5e-6, 10)


def jittered_time(stop, seed, most):
    """Steps drawn between half of most and most."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(most / 2, most, int(2 * stop / most) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def peak_errors(time, frequency, count=400_001):
    """Peak linear and cubic errors on a unit sine, away from the record's ends."""
    omega = 2 * math.pi * frequency
    values = np.sin(omega * time + 0.3)
    points = np.linspace(time[2], time[-3], count)
    exact = np.sin(omega * points + 0.3)
    linear = np.abs(np.interp(points, time, values) - exact).max()
    cubic = np.abs(cubic_interpolate(time, values, points) - exact).max()
    return linear, cubic


def polynomial(time):
    scaled = time / 1e-9 - 0.7
    return 0.3 - 1.2 * scaled + 0.8 * scaled**2 + 2.5 * scaled**3


def test_cubic_is_exact_on_a_cubic():
    time = jittered_time(2e-9, 4, 20e-12)
    points = np.concatenate((np.linspace(0, 2e-9, 10_001), time))
    error = np.abs(cubic_interpolate(time, polynomial(time), points) - polynomial(points)).max()
    print(f"largest error on a cubic {error:.3g}")
    assert error < 1e-12


def test_cubic_error_goes_as_the_fourth_power():
    # Uniform 20 ps steps at 320 MHz: peaks of (w h)^2/8 for the line and 3/128 (w h)^4 for the cubic
    omega_step = 2 * math.pi * 320e6 * 20e-12
    linear, cubic = peak_errors(np.arange(0, 50e-9 + 1e-12, 20e-12), 320e6)
    print(f"uniform: linear {linear:.4g}, cubic {cubic:.4g}, ratio {linear / cubic:.1f}")
    assert linear == pytest.approx(omega_step**2 / 8, rel=0.01)
    assert cubic == pytest.approx(3 / 128 * omega_step**4, rel=0.01)
    assert linear / cubic == pytest.approx(16 / 3 / omega_step**2, rel=0.02)

    # Jittered steps up to 20 ps and then 10 ps: errors fall by 4 and by 16
    coarse = peak_errors(jittered_time(50e-9, 5, 20e-12), 320e6)
    fine = peak_errors(jittered_time(50e-9, 5, 10e-12), 320e6)
    orders = [math.log2(before / after) for before, after in zip(coarse, fine)]
    print(f"jittered: linear {coarse[0]:.4g} to {fine[0]:.4g}, cubic {coarse[1]:.4g} to {fine[1]:.4g}, orders {orders}")
    assert orders == pytest.approx([2, 4], abs=0.2)
    assert coarse[1] <= (2 * math.pi * 320e6 * 20e-12) ** 4 / 24


def test_close_points_are_dropped():
    # A repeated point and a 1 fs step before the end, as a rounded or breakpoint-cut record may hold
    time = np.arange(0, 10e-9 + 1e-12, 20e-12)
    time = np.sort(np.concatenate((time, [time[100], 10e-9 - 1e-15])))
    values = np.sin(2 * math.pi * 320e6 * time)
    with pytest.raises(MeasureError, match="strictly increase"):
        cubic_interpolate(time, values, [1e-9])

    kept, kept_values = drop_close_points(time, values, 2e-12)
    print(f"kept {len(kept)} of {len(time)} points")
    assert len(kept) == len(time) - 2
    assert kept[0] == time[0] and kept[-1] == time[-1]
    assert np.diff(kept).min() >= 2e-12

    grid, sampled = resample_cubic(time, values, 2e-9, 10e-9, 4096)
    error = np.abs(sampled - np.sin(2 * math.pi * 320e6 * grid)).max()
    print(f"largest error through the close points {error:.3g}")
    assert error < (2 * math.pi * 320e6 * 21e-12) ** 4 / 24


def test_cubic_needs_four_points_and_a_window_inside():
    with pytest.raises(MeasureError, match="at least four points"):
        cubic_interpolate(np.array([0, 1e-9, 2e-9]), np.zeros(3), [0.5e-9])
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="outside the record"):
        resample_cubic(time, time, 0.5e-6, 1.5e-6, 10)
