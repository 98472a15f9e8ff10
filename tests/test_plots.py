"""Datasheet plot readers"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from measure.records import MeasureError, write_record  # noqa: E402
from measure.spectrum import Level  # noqa: E402

SCRIPT = ROOT / "doc" / "plots.py"
BAND = (100e6, 1e9)
CORNERS = ("tt", "ss_hot")
US = 1e-6


def run_folder(base, corner, extracted=True):
    folder = base / corner
    (folder / "high_gain").mkdir(parents=True, exist_ok=True)
    header = "* lna_core, extracted by Magic" if extracted else "* cells from circuits/"
    (folder / "cells.spice").write_text(f"{header}\n.subckt lna_core inp inn\n.ends\n")
    return folder


def decades(low, high, per_decade=20):
    count = round(per_decade * math.log10(high / low))
    return low * 10 ** (np.arange(count + 1) / per_decade)


# Response and noise


def test_response_reads_every_corner(tmp_path):
    frequency = decades(1e6, 10e9, 50)
    for offset, corner in enumerate(CORNERS):
        gain = 20 - offset - np.log10(frequency / 1e6)
        write_record(run_folder(tmp_path, corner) / "ac_sweep.txt", "frequency", frequency, {"gain": gain, "s11": -gain})
    sweeps = plots.read_response(tmp_path, CORNERS, BAND)
    label = plots.netlist(tmp_path, CORNERS, "ac")
    print(f"read {len(sweeps)} corners on the {label}")

    assert label == "extracted core"
    assert sweeps["ss_hot"].values["gain"][0] == pytest.approx(19)
    assert sweeps["tt"].values["s11"][-1] == pytest.approx(-16)


def test_schematic_run_is_named(tmp_path):
    for corner in CORNERS:
        run_folder(tmp_path, corner, extracted=False)
    assert plots.netlist(tmp_path, CORNERS, "ac") == "schematic core"


def write_noise(base, corner, frequency, nf_db):
    write_record(run_folder(base, corner) / "high_gain" / "block_noise.txt", "frequency", frequency, {"nf_db": nf_db})


def test_noise_keeps_the_band(tmp_path):
    frequency = decades(10e6, 3e9)
    for corner in CORNERS:
        write_noise(tmp_path, corner, frequency, 3 + np.log10(frequency / 1e8))
    sweeps = plots.read_noise(tmp_path, CORNERS, BAND)
    sweep = sweeps["tt"]
    print(f"kept {len(sweep.frequency)} points from {sweep.frequency[0]:.4g} to {sweep.frequency[-1]:.4g} Hz")

    assert len(sweep.frequency) == 21
    assert sweep.frequency[0] == pytest.approx(100e6)
    assert sweep.frequency[-1] == pytest.approx(1e9)
    assert sweep.values["nf_db"][[0, -1]] == pytest.approx([3, 4])


def test_noise_short_of_the_band_fails(tmp_path):
    frequency = decades(10e6, 500e6)
    write_noise(tmp_path, "tt", frequency, np.full(len(frequency), 3.0))
    with pytest.raises(MeasureError, match="does not span 100 to 1000 MHz"):
        plots.read_noise(tmp_path, ["tt"], BAND)


def test_noise_with_another_scale_fails(tmp_path):
    write_record(run_folder(tmp_path, "tt") / "high_gain" / "block_noise.txt", "time", decades(10e6, 3e9), {"nf_db": np.ones(51)})
    with pytest.raises(MeasureError, match="not frequency"):
        plots.read_noise(tmp_path, ["tt"], BAND)


# Two tones


def tone_amplitude(power_dbm):
    return math.sqrt(2 * 1e-3 * 10 ** (power_dbm / 10) * 100)


def write_twotone(folder, gain=4.0, iip3_dbm=0.0):
    """Cubic outputs whose IM3 lies 2 (IIP3 - Pin) dB below the fundamental."""
    cubic = -4 * gain / (3 * tone_amplitude(iip3_dbm) ** 2)
    time = np.arange(0, 300e-9 + 1e-15, 20e-12)
    for index, level in enumerate(plots.TWOTONE_LEVELS):
        low, high = plots.TWOTONE_TONES
        x = tone_amplitude(level) * (np.cos(2 * math.pi * low * time) + np.cos(2 * math.pi * high * time + 0.4))
        write_record(folder / plots.twotone_file(index), "time", time, {"vout": gain * x + cubic * x**3})


def test_iip3_lies_on_the_fit_lines(tmp_path):
    write_twotone(run_folder(tmp_path, "tt"), iip3_dbm=0.0)
    intercept = plots.read_twotone(tmp_path, ["tt"])["tt"]
    print(f"IIP3 {intercept.iip3_dbm:.3f} dBm, OIP3 {intercept.oip3_db:.3f} dBV")

    assert intercept.iip3_dbm == pytest.approx(0.0, abs=0.1)
    assert intercept.oip3_db == pytest.approx(intercept.iip3_dbm + intercept.fund_offset)
    assert 3 * intercept.iip3_dbm + intercept.im3_offset == pytest.approx(intercept.oip3_db)


def test_fit_of_exact_lines():
    levels = [Level(pin, pin + 20, 3 * pin + 10, -150) for pin in (-35, -30, -25)]
    intercept = plots.fit_intercept(levels)
    assert intercept.iip3_dbm == pytest.approx(5)
    assert intercept.oip3_db == pytest.approx(25)


# Start-up


def write_whole(folder, ramp_us, settle_us, supply=1.8, running=3e-3, tone_start=6 * US):
    """A supply ramp whose core current enters its 5 % band settle_us after the 90 % crossing."""
    time = np.arange(0, tone_start + 1e-9, 5e-9)
    vdd = supply * np.clip(time / (ramp_us * US), 0, 1)
    cross = 0.9 * ramp_us * US
    constant = settle_us * US / math.log(20)
    icore = running * np.where(time > cross, 1 - np.exp(-(time - cross) / constant), 0)
    write_record(folder / f"whole_op{ramp_us:g}.txt", "vdd1", [supply], {"vdd": [supply], "idd": [0.01], "icore": [running]})
    write_record(folder / f"whole_ramp{ramp_us:g}.txt", "time", time, {"vdd": vdd, "icore": icore})


def test_startup_is_timed_from_the_crossing(tmp_path):
    folder = run_folder(tmp_path, "tt")
    write_whole(folder, 1, 0.7)
    write_whole(folder, 4, 0.3)
    ramps = plots.read_startup(tmp_path, ["tt"], ramps=(1, 4), tone_start=6 * US)
    for (corner, ramp), found in ramps.items():
        print(f"{corner} {ramp:g} us ramp: from {found.time[0] / US:.3f} us, start {found.start / US:.4f} us")

    fast, slow = ramps["tt", 1], ramps["tt", 4]
    assert fast.time[0] == pytest.approx(-0.9 * US)
    assert slow.time[0] == pytest.approx(-3.6 * US)
    assert np.interp(0, slow.time, slow.vdd) == pytest.approx(0.9 * 1.8)
    assert fast.start == pytest.approx(0.7 * US, rel=0.01)
    assert slow.start == pytest.approx(0.3 * US, rel=0.01)
    assert fast.time[-1] <= 6 * US - 0.9 * US


# Bad records


def test_missing_record_fails(tmp_path):
    folder = run_folder(tmp_path, "tt")
    write_twotone(folder)
    (folder / "twotone_1.txt").unlink()
    with pytest.raises(MeasureError, match="twotone_1.txt: missing file"):
        plots.read_twotone(tmp_path, ["tt"])


def test_missing_corner_fails(tmp_path):
    run_folder(tmp_path, "tt")
    with pytest.raises(MeasureError, match="no run folder; run 'signoff sim signoff/lna.toml model"):
        plots.read_noise(tmp_path, CORNERS, BAND)


@pytest.mark.parametrize("row", [" 5.0e8 3.1 2.9", " 5.0e8 garbage", " 5.0e8 nan"])
def test_garbled_record_fails(tmp_path, row):
    folder = run_folder(tmp_path, "tt")
    write_noise(tmp_path, "tt", decades(10e6, 3e9), np.full(51, 3.0))
    path = folder / "high_gain" / "block_noise.txt"
    lines = path.read_text().splitlines()
    lines[20] = row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"block_noise.txt:21"):
        plots.read_noise(tmp_path, ["tt"], BAND)


def test_negative_noise_figure_fails(tmp_path):
    write_noise(tmp_path, "tt", decades(10e6, 3e9), np.linspace(3, -1, 51))
    with pytest.raises(MeasureError, match="below 0 dB"):
        plots.read_noise(tmp_path, ["tt"], BAND)


def test_script_stops_without_drawing(tmp_path):
    output = tmp_path / "img"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--only", "noise", "--model", str(tmp_path / "none"), "--out", str(output)],
        capture_output=True,
        text=True,
    )
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode == 1
    assert "error:" in result.stderr and "no run folder" in result.stderr
    assert not (output / "noise.png").exists()
