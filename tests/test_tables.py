# Device table and noise fit tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import gmid, noise_fit, tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tables"
FOUR_KT = 4 * 1.380649e-23 * 300.15

# Low-current end of the synthetic sweep, Vgs 0 to 0.55 V in 50 mV steps. It
# passes gm/ID = 10 twice, so a lookup that strays into it gives a wrong Vgs.
LOW_GM_ID = [5, 10, 15, 20, 25, 22, 19, 16, 13, 10, 8, 6]


def synthetic_rows(vds, ft_per_gm_id=1e9):
    """Return table rows whose strong-inversion branch is gm/ID = 30 - 15 Vgs."""
    rows = []
    for index in range(37):
        vgs = 0.05 * index
        gm_id = LOW_GM_ID[index] if index < len(LOW_GM_ID) else 30 - 15 * vgs
        ft = ft_per_gm_id * gm_id if index >= len(LOW_GM_ID) else -1.0
        current = 1e-6 * (index + 1)
        gm = gm_id * current
        row = {
            "vds": vds, "vgs": vgs, "id": current, "gm": gm, "gds": gm / 20,
            "gmb": gm / 5, "cgg": 4e-15, "cgs": 3e-15, "cgd": 1e-15, "cdb": 2e-15,
            "cdd": 3e-15, "vth": 0.5, "vdsat": 0.1, "gm_id": gm_id, "ft": ft,
            "gm_gds": 20.0, "id_w": current / 8,
        }
        rows.append(row)
    return rows


def write_table(path, rows):
    lines = [",".join(tables.TABLE_COLUMNS)]
    lines += [",".join(f"{row[name]:.9g}" for name in tables.TABLE_COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def folder(tmp_path):
    rows = synthetic_rows(0.2, ft_per_gm_id=2e9) + synthetic_rows(0.5)
    write_table(tmp_path / "nfet_01v8_w8_l0.2.csv", rows)
    return tmp_path


# Interpolation

def test_linear_column_gives_known_value(folder):
    ft = tables.at_gm_id("nfet_01v8", 0.2, 10, "ft", folder=folder)
    vgs = tables.at_gm_id("sky130_fd_pr__nfet_01v8", 0.2, 10, "vgs", folder=folder)
    assert ft == pytest.approx(10e9, rel=1e-9)
    assert vgs == pytest.approx(4 / 3, rel=1e-6)


def test_low_current_branch_is_not_used(folder):
    columns = tables.table("nfet_01v8", 0.2, folder=folder)
    branch = tables.strong_inversion_branch(columns["gm_id"])
    assert columns["vgs"][branch[0]] == pytest.approx(0.6)
    assert columns["vgs"][branch[-1]] == pytest.approx(1.8)

    # Ask for a gm/ID that only the low-current end reaches
    with pytest.raises(ValueError, match="outside"):
        tables.at_gm_id("nfet_01v8", 0.2, 23, "vgs", folder=folder)


def test_drain_voltage_selects_rows(folder):
    at_low = tables.at_gm_id("nfet_01v8", 0.2, 10, "ft", vds=0.2, folder=folder)
    at_high = tables.at_gm_id("nfet_01v8", 0.2, 10, "ft", vds=0.5, folder=folder)
    assert at_low == pytest.approx(20e9, rel=1e-9)
    assert at_high == pytest.approx(10e9, rel=1e-9)
    with pytest.raises(ValueError, match="Vds=0.9"):
        tables.table("nfet_01v8", 0.2, vds=0.9, folder=folder)


def test_per_width_columns_use_the_width(tmp_path):
    write_table(tmp_path / "pfet_01v8_w2_l0.35.csv", synthetic_rows(0.5))
    columns = tables.table("pfet_01v8", 0.35, width=2, folder=tmp_path)
    assert columns["cgg_w"][0] == pytest.approx(2e-15)
    assert columns["gds_gm"][-1] == pytest.approx(0.05)
    assert tables.at_gm_id("pfet_01v8", 0.35, 12, "cgd_w", width=2,
                           folder=tmp_path) == pytest.approx(0.5e-15)


def test_unknown_column_and_device_raise(folder):
    with pytest.raises(KeyError, match="no column"):
        tables.at_gm_id("nfet_01v8", 0.2, 10, "fmax", folder=folder)
    with pytest.raises(ValueError, match="unknown device"):
        tables.table("nokit_nfet", 0.2, folder=folder)


# Missing and garbled files

def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(FileNotFoundError) as error:
        tables.table("nfet_01v8", 0.7, folder=tmp_path)
    assert "nfet_01v8_w8_l0.7.csv" in str(error.value)
    assert "make tables" in str(error.value)


def set_field(lines, number, field, text):
    fields = lines[number - 1].split(",")
    fields[field] = text
    return lines[:number - 1] + [",".join(fields)] + lines[number:]


@pytest.mark.parametrize("damage, message", [
    (lambda lines: set_field(lines, 3, 2, "abc"), ":3: column id is not a number"),
    (lambda lines: set_field(lines, 7, 2, "nan"), ":7: column id is not finite"),
    (lambda lines: lines[:4] + [lines[4].rsplit(",", 1)[0]] + lines[5:], ":5: 16 fields"),
    (lambda lines: [lines[0].replace("cgd,", "")] + lines[1:], "header lacks cgd"),
    (lambda lines: lines[:1], "no data rows"),
    (lambda lines: [], "is empty"),
])
def test_garbled_table_raises(folder, damage, message):
    path = folder / "nfet_01v8_w8_l0.2.csv"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError, match=message):
        tables.table("nfet_01v8", 0.2, folder=folder)


# Noise arithmetic

def test_square_law_device_gives_two_thirds():
    gm = gd0 = 4e-4
    s_id = FOUR_KT * (2 / 3) * gd0
    gamma, alpha, gamma_over_alpha = noise_fit.noise_parameters(s_id, gm, gd0)
    assert gamma == pytest.approx(2 / 3, rel=1e-6)
    assert alpha == pytest.approx(1.0, rel=1e-12)
    assert gamma_over_alpha == pytest.approx(2 / 3, rel=1e-6)

    # Check that a doubled density is not mistaken for the same device
    doubled = noise_fit.noise_parameters(2 * s_id, gm, gd0)[0]
    assert doubled == pytest.approx(4 / 3, rel=1e-6)
    assert doubled != pytest.approx(2 / 3, rel=0.1)


def test_gm_and_gd0_are_not_swapped():
    s_id = FOUR_KT * 5e-4
    gamma, alpha, gamma_over_alpha = noise_fit.noise_parameters(s_id, 3e-4, 5e-4)
    assert (gamma, alpha, gamma_over_alpha) == pytest.approx((1.0, 0.6, 5 / 3), rel=1e-6)
    gamma, alpha, gamma_over_alpha = noise_fit.noise_parameters(s_id, 5e-4, 3e-4)
    assert (gamma, alpha, gamma_over_alpha) == pytest.approx((5 / 3, 5 / 3, 1.0), rel=1e-6)


@pytest.mark.parametrize("s_id, gm, gd0", [(0.0, 1e-3, 1e-3), (1e-23, -1e-3, 1e-3),
                                           (1e-23, 1e-3, 0.0), (math.nan, 1e-3, 1e-3)])
def test_noise_parameters_reject_bad_input(s_id, gm, gd0):
    with pytest.raises(ValueError, match="positive and finite"):
        noise_fit.noise_parameters(s_id, gm, gd0)


def test_flicker_is_split_from_white_noise():
    frequency = np.linspace(200e6, 1e9, 9)
    white = 1e-23
    flicker = white * (100e6 / frequency) ** 0.84
    s_id, total, corner, spread = noise_fit.white_noise(
        frequency, np.sqrt(white + flicker), np.sqrt(flicker))
    assert s_id == pytest.approx(white, rel=1e-9)
    assert total == pytest.approx(white * (1 + 0.2 ** 0.84), rel=1e-9)
    assert corner == pytest.approx(100e6, rel=1e-6)
    assert spread == pytest.approx(0.0, abs=1e-9)

    # Reject a spectrum without the spot frequency
    with pytest.raises(ValueError, match="500 MHz"):
        noise_fit.white_noise(frequency + 1e6, np.sqrt(white + flicker), np.sqrt(flicker))


# Noise fit lookup

def write_noise_fit(path):
    lines = [",".join(tables.NOISE_COLUMNS)]
    for gm_id in (14, 6, 10, 8, 12):
        lines.append(f"nfet_01v8,0.2,{gm_id},{0.1 * gm_id},{1 - 0.01 * gm_id},1")
        lines.append(f"pfet_01v8,0.2,{gm_id},{0.05 * gm_id},{1 + 0.01 * gm_id},1")
    path.write_text("\n".join(lines) + "\n")


def test_noise_lookup_interpolates(tmp_path):
    write_noise_fit(tmp_path / "noise_fit.csv")
    assert tables.noise("nfet_01v8", 0.2, 9, folder=tmp_path) == pytest.approx((0.9, 0.91))
    assert tables.noise("pfet_01v8", 0.2, 9, folder=tmp_path) == pytest.approx((0.45, 1.09))
    with pytest.raises(ValueError, match="outside the fitted"):
        tables.noise("nfet_01v8", 0.2, 15, folder=tmp_path)
    with pytest.raises(ValueError, match="fewer than two points"):
        tables.noise("nfet_01v8", 0.35, 10, folder=tmp_path)


def test_missing_noise_fit_names_the_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="noise_fit.csv.*make tables"):
        tables.noise("nfet_01v8", 0.2, 10, folder=tmp_path)


def test_noise_fit_script_stops_without_tables(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "design" / "noise_fit.py"),
                             "--out", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "make tables" in result.stderr
    assert not (tmp_path / "noise_fit.csv").exists()


# Sweep results

def test_caps_are_positive_totals():
    op = {
        "scale": np.array([0.8]), "id": np.array([-9.75e-5]), "gm": np.array([1.2564e-3]),
        "gds": np.array([4.67e-5]), "gmbs": np.array([2.76e-4]),
        "cgg": np.array([8.31e-15]), "cgs": np.array([-6.59e-15]), "cgd": np.array([8.4e-17]),
        "cdd": np.array([-3.0e-17]), "cbd": np.array([1.26e-17]), "capbd": np.array([4.16e-15]),
        "cgso": np.array([1.97e-15]), "cgdo": np.array([1.97e-15]), "cgbo": np.array([0.0]),
        "vth": np.array([-0.68]), "vdsat": np.array([-0.11]),
    }
    columns = gmid.table_columns(op, 0.5, 8)
    assert columns["id"][0] == pytest.approx(9.75e-5)
    assert columns["cgg"][0] == pytest.approx(12.25e-15)
    assert columns["cgs"][0] == pytest.approx(8.56e-15)
    assert columns["cgd"][0] == pytest.approx(1.886e-15)
    assert columns["cdb"][0] == pytest.approx(4.1474e-15)
    assert columns["cdd"][0] == pytest.approx(6.10e-15)
    assert columns["ft"][0] == pytest.approx(1.2564e-3 / (2 * math.pi * 12.25e-15))
    assert columns["gm_id"][0] == pytest.approx(12.886, rel=1e-3)
    assert columns["id_w"][0] == pytest.approx(9.75e-5 / 8)
    assert columns["vth"][0] == pytest.approx(0.68)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep a b\n 0.0 1.0 2.0\n 0.1 3.0 4.0\n")
    data = gmid.read_wrdata(good, ["a", "b"], rows=2)
    assert list(data["b"]) == [2.0, 4.0]
    with pytest.raises(ValueError, match="2 rows, expected 3"):
        gmid.read_wrdata(good, ["a", "b"], rows=3)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep a b\n 0.0 1.0 2.0\n 0.1 x 4.0\n")
    with pytest.raises(ValueError, match=":3: unreadable"):
        gmid.read_wrdata(garbled, ["a", "b"])
    with pytest.raises(FileNotFoundError, match="not written"):
        gmid.read_wrdata(tmp_path / "absent.txt", ["a", "b"])


# Model bins

def test_bins_are_read_and_edges_refused():
    bins = gmid.model_bins("nfet_01v8", (CASES / "models_excerpt.spice").read_text())
    assert gmid.length_bins(bins, 8) == [(0.15, 0.18), (0.18, 0.25)]
    assert gmid.length_bins(bins, 2) == [(0.15, 0.25)]
    assert gmid.check_inside_bins(bins, 8, 0.16) == (0.15, 0.18)
    assert gmid.check_inside_bins(bins, 8, 0.2) == (0.18, 0.25)
    for length in (0.18, 0.15, 0.3):
        with pytest.raises(ValueError, match="bin edge"):
            gmid.check_inside_bins(bins, 8, length)
    with pytest.raises(ValueError, match="no subcircuit"):
        gmid.model_bins("pfet_01v8", (CASES / "models_excerpt.spice").read_text())
