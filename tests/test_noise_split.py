"""Noise split tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.noise import core_groups, read_summary, shares
from measure.records import MeasureError, write_record

ROOT = Path(__file__).resolve().parents[1]
CORE = "onoise.m.xdut.xopen.xcore"
LOAD = "onoise_r.xdut.xopen.xcore.xrlp"


def write_summary(path, values, frequency=5e8):
    names = ["frequency", "frequency", "inoise_spectrum", *values]
    row = [frequency, frequency, 1e-9, *values.values()]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def known_case(total=2.0, kelvin=290.0):
    # Source 2, M1 1 (its id part repeats it), load 0.36 + 0.64 = 1: at 290 K shares 0.5 and 0.5, noise figure 3.01 dB
    return {
        "source_kelvin": kelvin,
        "onoise_spectrum": total,
        f"{CORE}.xm1p.msky130_fd_pr__nfet_01v8": 1.0,
        f"{CORE}.xm1p.msky130_fd_pr__nfet_01v8.id": 1.0,
        f"{LOAD}.rbody": 0.6,
        f"{LOAD}.rbody_thermal": 0.6,
        f"{LOAD}.rhead": 0.8,
        "onoise_rsp": 1.0,
        "onoise_rsp_thermal": 1.0,
        "onoise_rsn": 1.0,
    }


def test_known_split(tmp_path):
    split, noise_figure = shares(read_summary(write_summary(tmp_path / "noise_split.txt", known_case())))
    assert split["m1"] == pytest.approx(0.5)
    assert split["rl"] == pytest.approx(0.5)
    assert split["m3"] == 0
    assert noise_figure == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_hot_source_is_referred_to_290_kelvin(tmp_path):
    # At 358.15 K the source's 2 is 1.619 at 290 K, so each share is 1 / 1.619 and F = 1 + 2 / 1.619
    kelvin = 358.15
    split, noise_figure = shares(read_summary(write_summary(tmp_path / "noise_split.txt", known_case(kelvin=kelvin))))
    source_290 = 2.0 * 290 / kelvin
    assert split["m1"] == pytest.approx(1 / source_290)
    assert noise_figure == pytest.approx(10 * math.log10(1 + 2 / source_290), abs=1e-6)
    assert noise_figure == pytest.approx(3.4928, abs=1e-3)


def test_cold_source_is_referred_to_290_kelvin(tmp_path):
    kelvin = 233.15
    split, noise_figure = shares(read_summary(write_summary(tmp_path / "noise_split.txt", known_case(kelvin=kelvin))))
    assert split["rl"] == pytest.approx(kelvin / (2 * 290))
    assert noise_figure == pytest.approx(10 * math.log10(1 + kelvin / 290), abs=1e-6)


def test_missing_temperature_fails(tmp_path):
    values = known_case()
    del values["source_kelvin"]
    with pytest.raises(MeasureError, match="source_kelvin"):
        read_summary(write_summary(tmp_path / "noise_split.txt", values))


def test_total_that_does_not_add_up_fails(tmp_path):
    with pytest.raises(MeasureError, match="add up"):
        shares(read_summary(write_summary(tmp_path / "noise_split.txt", known_case(total=3.0))))


def test_missing_source_fails(tmp_path):
    values = known_case()
    del values["onoise_rsp"], values["onoise_rsp_thermal"], values["onoise_rsn"]
    values["onoise_spectrum"] = math.sqrt(2.0)
    with pytest.raises(MeasureError, match="no noise from the source"):
        shares(read_summary(write_summary(tmp_path / "noise_split.txt", values)))


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_summary(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise_spectrum source_kelvin\n5e8 abc 300\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_summary(garbled)
    swept = tmp_path / "swept.txt"
    swept.write_text("frequency onoise_spectrum\n5e8 1\n6e8 1\n")
    with pytest.raises(MeasureError, match="one row"):
        read_summary(swept)


def test_script_prints_shares_and_fails_without_input(tmp_path):
    write_summary(tmp_path / "noise_split.txt", known_case())
    # The same case at the band's ends and across the band, which the script also reads
    write_summary(tmp_path / "noise_split_100mhz.txt", known_case(), 1e8)
    write_summary(tmp_path / "noise_split_1ghz.txt", known_case(), 1e9)
    ends = np.array([1e8, 1e9])
    write_record(tmp_path / "noise_band.txt", "frequency", ends, {
        "onoise_spectrum": np.full(2, 2.0), "onoise_rsp": np.ones(2), "onoise_rsn": np.ones(2),
        "source_kelvin": np.full(2, 290.0)})
    script = [sys.executable, str(ROOT / "benches" / "noise_post.py"), "--dir", str(tmp_path)]
    done = subprocess.run(script, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "share_m1 = 0.5" in done.stdout
    assert "nf_split_db = 3.0103" in done.stdout
    (tmp_path / "noise_split.txt").unlink()
    failed = subprocess.run(script, capture_output=True, text=True, cwd=ROOT)
    assert failed.returncode != 0
    assert "missing file" in failed.stderr


EXTRACTED = """* lna_core, extracted
.subckt lna_core inp inn coutp coutn fbp fbn vg1 vcas vbn vdd vss
X0 inp g2p s2p vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=0.2
X1 d1n g1n inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.16
X2 coutp vcas d1p vss sky130_fd_pr__nfet_01v8 w=8 l=0.16
X3 s3p g3p inp vss sky130_fd_pr__nfet_01v8 w=8 l=0.2
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2
X5 rb2p2 rb2p1 vss sky130_fd_pr__res_high_po_0p35 l=9.08
X6 coutn vdd vss sky130_fd_pr__res_high_po_5p73 l=12.28
X7 s3n vss vss sky130_fd_pr__res_high_po_1p41 l=5
X8 vg1 rgp vss sky130_fd_pr__res_high_po_0p35 l=9.08
X9 vbn r3n vss sky130_fd_pr__res_high_po_0p35 l=9.08
X10 g1p inn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X11 g1p lgb g1n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
X12 coutp ocp vss sky130_fd_pr__res_high_po_5p73 l=1.8
X13 shp lgi shn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends
"""


def test_extracted_devices_are_grouped_by_their_nets():
    groups = core_groups(EXTRACTED)
    assert groups == {"x0": "m2", "x1": "m1", "x2": "m1c", "x3": "m3", "x4": "other", "x5": "rb2",
                      "x6": "rl", "x7": "m3", "x8": "rg", "x9": "r3", "x11": "step", "x12": "step", "x13": "step"}


def test_extracted_split_uses_the_groups(tmp_path):
    # The same known case with the core's devices renumbered as an extraction leaves them
    values = {
        "source_kelvin": 290.0,
        "onoise_spectrum": 2.0,
        "onoise.m.xdut.xopen.xcore.x1.msky130_fd_pr__nfet_01v8": 1.0,
        "onoise_r.xdut.xopen.xcore.x6.x0.rbody": 0.6,
        "onoise_r.xdut.xopen.xcore.x6.x0.rhead": 0.8,
        "onoise_rsp": 1.0,
        "onoise_rsn": 1.0,
    }
    split, _ = shares(read_summary(write_summary(tmp_path / "noise_split.txt", values)), core_groups(EXTRACTED))
    assert split["m1"] == pytest.approx(0.5)
    assert split["rl"] == pytest.approx(0.5)
    assert split["other"] == 0
    # Without the netlist the same devices are left unnamed, and still counted
    split, _ = shares(read_summary(write_summary(tmp_path / "noise_split.txt", values)))
    assert split["other"] == pytest.approx(1.0)


def test_netlist_without_the_core_fails():
    with pytest.raises(MeasureError, match="no subcircuit lna_core"):
        core_groups(EXTRACTED.replace("lna_core", "lna_cor"))
