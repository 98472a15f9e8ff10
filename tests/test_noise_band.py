"""Noise figure at the band's ends and the band's worst

The run folder in tests/cases/noise is a known case at 358.15 K, as the noise deck writes it. The source
resistors give an output noise power of 2, referred to 290 K 2 * 290 / 358.15 = 1.6194. Over it:
at 500 MHz M1 1 and the load 1, F = 1 + 2 / 1.6194 = 2.2350 (3.4928 dB); at 100 MHz M1 2 and the load 1,
F = 2.8525 (4.5523 dB); at 1 GHz M1 1 and the load 0.5, F = 1.9263 (2.8471 dB). The sweep's excess falls
from 3 at 100 MHz to 1 at 200 MHz and rises to 1.5 at 1 GHz, so its worst is the 100 MHz point.
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.noise import BAND_FILE, band_worst, read_band, read_run, read_summary, run_figures  # noqa: E402
from measure.records import MeasureError, write_record  # noqa: E402
from poststep import figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "noise"
KELVIN = 358.15
FREQUENCY = 1e8 * 10 ** (np.arange(21) / 20)


def factor_db(excess):
    """Noise figure of the case's excess output noise over the source's 2 at 358.15 K."""
    return 10 * math.log10(1 + excess / (2 * 290 / KELVIN))


def case_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def write_band(path, frequency, excess, columns=("onoise_spectrum", "onoise_rsp", "onoise_rsn", "source_kelvin")):
    values = {"onoise_spectrum": np.sqrt(2 + np.asarray(excess)), "onoise_rsp": np.ones(len(frequency)),
              "onoise_rsn": np.ones(len(frequency)), "source_kelvin": np.full(len(frequency), KELVIN)}
    write_record(path, "frequency", frequency, {name: values[name] for name in columns})
    return path


def test_known_case():
    run = read_run(CASE)
    found = dict(run_figures(run, "nf"))
    assert found["nf_db"] == pytest.approx(3.4928, abs=2e-4)
    assert found["nf_100mhz_db"] == pytest.approx(4.5523, abs=2e-4)
    assert found["nf_1ghz_db"] == pytest.approx(2.8471, abs=2e-4)
    assert found["nf_band_db"] == pytest.approx(4.5523, abs=2e-4)
    assert found["nf_band_mhz"] == pytest.approx(100)
    # Each share is the group's power over the source's at 290 K
    assert found["share_m1"] == pytest.approx(KELVIN / 580)
    assert found["share_m1_100mhz"] == pytest.approx(2 * KELVIN / 580)
    assert found["share_rl_1ghz"] == pytest.approx(0.5 * KELVIN / 580)
    assert found["share_m3_1ghz"] == 0


def test_band_reads_each_point_against_290_kelvin(tmp_path):
    excess = np.linspace(2.0, 1.0, 21)
    frequency, nf_db = read_band(write_band(tmp_path / BAND_FILE, FREQUENCY, excess))
    assert frequency == pytest.approx(FREQUENCY)
    assert nf_db == pytest.approx([factor_db(value) for value in excess], abs=1e-6)
    # A source at 290 K reads F = 1 + excess / 2
    path = tmp_path / "cold.txt"
    write_record(path, "frequency", FREQUENCY[[0, -1]], {"onoise_spectrum": [2.0, 2.0], "onoise_rsp": [1.0, 1.0],
                                                         "onoise_rsn": [1.0, 1.0], "source_kelvin": [290.0, 290.0]})
    assert read_band(path)[1] == pytest.approx([10 * math.log10(2)] * 2, abs=1e-6)


@pytest.mark.parametrize("values, worst, where", [
    ([5.0, 4.0, 3.5, 3.0], 5.0, 100e6),
    ([3.0, 3.5, 4.0, 5.0], 5.0, 1e9),
    ([3.0, 4.5, 3.5, 4.0], 4.5, 1e8 * 10 ** (1 / 3)),
])
def test_worst_of_band_in_either_order(values, worst, where):
    frequency = np.logspace(8, 9, 4)
    assert band_worst(frequency, values) == pytest.approx((worst, where))


@pytest.mark.parametrize("excess, where", [(np.linspace(3.0, 1.0, 21), 100e6), (np.linspace(1.0, 3.0, 21), 1e9)])
def test_worst_of_a_band_file_at_either_end(tmp_path, excess, where):
    worst_db, worst_hz = band_worst(*read_band(write_band(tmp_path / BAND_FILE, FREQUENCY, excess)))
    assert worst_db == pytest.approx(factor_db(3.0), abs=1e-6)
    assert worst_hz == pytest.approx(where)


def test_band_without_an_end_fails():
    with pytest.raises(MeasureError, match="both ends"):
        band_worst(FREQUENCY[:-1], np.ones(20))
    with pytest.raises(MeasureError, match="both ends"):
        band_worst(FREQUENCY[1:], np.ones(20))
    with pytest.raises(MeasureError, match="do not rise"):
        band_worst(FREQUENCY[::-1], np.ones(21))
    with pytest.raises(MeasureError, match="two or more"):
        band_worst(FREQUENCY[:1], np.ones(1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_band(tmp_path / BAND_FILE)
    for name in ("noise_split.txt", "noise_split_100mhz.txt", "noise_split_1ghz.txt", BAND_FILE):
        folder = case_copy(tmp_path / name)
        (folder / name).unlink()
        with pytest.raises(MeasureError, match="missing file"):
            read_run(folder)


@pytest.mark.parametrize("column", ["onoise_spectrum", "onoise_rsp", "onoise_rsn", "source_kelvin"])
def test_missing_column_fails(tmp_path, column):
    columns = [name for name in ("onoise_spectrum", "onoise_rsp", "onoise_rsn", "source_kelvin") if name != column]
    path = write_band(tmp_path / BAND_FILE, FREQUENCY, np.ones(21), columns)
    with pytest.raises(MeasureError, match=f"no column '{column}'"):
        read_band(path)


@pytest.mark.parametrize("text, message", [("abc", "not a number"), ("nan", "not a finite number"),
                                           ("-1.0e+00", "negative")])
def test_garbled_number_fails(tmp_path, text, message):
    folder = case_copy(tmp_path)
    lines = (folder / BAND_FILE).read_text().splitlines()
    fields = lines[5].split()
    fields[1] = text
    lines[5] = " ".join(fields)
    (folder / BAND_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_run(folder)


def test_output_below_the_source_fails(tmp_path):
    path = tmp_path / BAND_FILE
    write_record(path, "frequency", FREQUENCY[[0, -1]], {"onoise_spectrum": [1.0, 2.0], "onoise_rsp": [1.0, 1.0],
                                                         "onoise_rsn": [1.0, 1.0], "source_kelvin": [290.0, 290.0]})
    with pytest.raises(MeasureError, match="below the source"):
        read_band(path)


def test_spot_at_the_wrong_frequency_fails(tmp_path):
    folder = case_copy(tmp_path)
    shutil.copy(CASE / "noise_split.txt", folder / "noise_split_1ghz.txt")
    with pytest.raises(MeasureError, match="where 1e\\+09 Hz was expected"):
        read_run(folder)
    with pytest.raises(MeasureError, match="no frequency column"):
        path = tmp_path / "unscaled.txt"
        path.write_text("onoise_spectrum source_kelvin\n1 300\n")
        read_summary(path, 500e6)


def test_band_ends_that_disagree_with_the_spots_fail(tmp_path):
    folder = case_copy(tmp_path)
    excess = np.linspace(3.0, 1.0, 21)
    write_band(folder / BAND_FILE, FREQUENCY, excess)
    with pytest.raises(MeasureError, match="noise_split_1ghz.txt gives"):
        read_run(folder)


def test_gate_bench_names():
    names = [name for name, _ in run_figures(read_run(CASE), "nf_gate")]
    assert names[:5] == ["nf_gate_db", "nf_gate_100mhz_db", "nf_gate_1ghz_db", "nf_gate_band_db", "nf_gate_band_mhz"]
    assert {"share_m1", "share_m1_100mhz", "share_m1_1ghz"} <= set(names)
    assert len(names) == len(set(names))


def test_post_step_prints_the_band_and_fails_without_a_file(tmp_path):
    folder = case_copy(tmp_path)
    command = [sys.executable, str(ROOT / "benches" / "noise_post.py"), "--dir", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["nf_split_db"] == pytest.approx([3.4928], abs=2e-4)
    assert found["nf_100mhz_db"] == pytest.approx([4.5523], abs=2e-4)
    assert found["nf_1ghz_db"] == pytest.approx([2.8471], abs=2e-4)
    assert found["nf_band_db"] == pytest.approx([4.5523], abs=2e-4)
    assert found["nf_band_mhz"] == [100]
    assert "nf_db" not in found
    assert found["share_m1_100mhz"] == pytest.approx([2 * KELVIN / 580], rel=1e-5)
    (folder / BAND_FILE).unlink()
    failed = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert failed.returncode != 0
    assert "missing file" in failed.stderr
    assert "nf_" not in failed.stdout
