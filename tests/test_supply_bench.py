"""Supply bench on a known supply path"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "supply.sp"

SUPPLY = 1.8
SHARE = 0.5
SPLIT = 0.005
OFFSET = 0.003
CORNER = 50e6
PIN_SHARES = (0.24, 0.25)


def known_cell(split=SPLIT, low_pass=False):
    """Outputs at half the supply, split by a high-passed (or low-passed) copy of it, and pins at fixed shares of it."""
    resistance = 1e3
    capacitance = 1 / (2 * math.pi * resistance * CORNER)
    filter_lines = f"rh vdd h {resistance:g}\nch h vss {capacitance:.6e}" if low_pass else \
        f"ch vdd h {capacitance:.6e}\nrh h vss {resistance:g}"
    return f"""* Known supply paths
.subckt lna_top inp inn outp outn low_gain vdd vss
eip inp vss vdd vss {PIN_SHARES[0]:g}
ein inn vss vdd vss {PIN_SHARES[1]:g}
{filter_lines}
bop outp vss v={SHARE:g}*v(vdd)+{split:g}*v(h)
bon outn vss v={SHARE:g}*v(vdd)-{split:g}*v(h)+{OFFSET:g}
.ends lna_top
"""


def run(folder, cells):
    shutil.copy(DECK, folder / DECK.name)
    if cells is not None:
        (folder / "lna_cells.spice").write_text(cells)
    print(f"supply bench: running ngspice on {folder / DECK.name}")
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        found.setdefault(name, []).append(float(value))
    if done.returncode != 0 or not found:
        raise AssertionError(f"ngspice printed no figures:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return found


def split_db(frequency, split=SPLIT, low_pass=False):
    ratio = frequency / CORNER
    return 20 * math.log10(2 * split * (1 if low_pass else ratio) / math.hypot(1, ratio))


def test_gains_and_levels(tmp_path):
    found = run(tmp_path, known_cell())
    for megahertz in (1, 10, 100, 500):
        assert found[f"vdd_diff_{megahertz}mhz_db"][0] == pytest.approx(split_db(megahertz * 1e6), abs=0.05)
        assert found[f"vdd_cm_{megahertz}mhz_db"][0] == pytest.approx(20 * math.log10(SHARE), abs=0.01)
    assert found["vdd_diff_worst_db"][0] == pytest.approx(split_db(500e6), abs=0.05)
    assert found["vdd_diff_peak_db"][0] == pytest.approx(split_db(1e9), abs=0.05)
    assert sorted(found["pins_dc_v"]) == pytest.approx([share * SUPPLY for share in PIN_SHARES], abs=1e-6)
    assert sorted(found["outputs_dc_v"]) == pytest.approx([SHARE * SUPPLY, SHARE * SUPPLY + OFFSET], abs=1e-6)
    # outn sits above outp, so only an absolute offset reads positive
    assert found["output_offset_mv"][0] == pytest.approx(1000 * OFFSET, rel=1e-3)


def test_worst_and_peak_of_a_falling_split(tmp_path):
    # The split now falls with frequency, so the worst point and the peak move to the low end
    found = run(tmp_path, known_cell(low_pass=True))
    assert found["vdd_diff_worst_db"][0] == pytest.approx(split_db(1e6, low_pass=True), abs=0.05)
    assert found["vdd_diff_peak_db"][0] == pytest.approx(split_db(1e6, low_pass=True), abs=0.05)
    assert found["vdd_diff_worst_db"][0] > found["vdd_diff_500mhz_db"][0] + 15


def test_balanced_outputs_stay_finite(tmp_path):
    found = run(tmp_path, known_cell(split=0))
    for name in ("vdd_diff_1mhz_db", "vdd_diff_500mhz_db", "vdd_diff_worst_db", "vdd_diff_peak_db"):
        assert math.isfinite(found[name][0]), name
        assert found[name][0] == pytest.approx(-180, abs=0.1), name


def test_missing_cells_fail(tmp_path):
    with pytest.raises(AssertionError, match="no figures"):
        run(tmp_path, None)
