"""Bench measurements on circuits with known answers"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
AC_SWEEP = ROOT / "benches" / "ac_sweep.spice"
NOISE_FIGURE = ROOT / "benches" / "noise_figure.spice"
NOISE_POST = ROOT / "benches" / "noise_post.py"
AC_POST = ROOT / "benches" / "ac_post.py"

HIGH_PASS = 10e6
LOW_PASS = 1e9
MIDBAND = 10.0

FIXTURE = """
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
ccp ap inp 1n
ccn an inn 1n
"""


def side(name, pin, out, resistance):
    """One side: an input resistor, a gain of ten, a high-pass and a low-pass, all but the resistor noiseless."""
    capacitance_high = 1 / (2 * math.pi * 1e3 * HIGH_PASS)
    capacitance_low = 1 / (2 * math.pi * 1e3 * LOW_PASS)
    return f"""
rin{name} {pin} 0 {resistance:g}
eg{name} x{name} 0 {pin} 0 {MIDBAND:g}
ch{name} x{name} y{name} {capacitance_high:.6e}
rh{name} y{name} 0 1k noisy=0
eb{name} z{name} 0 y{name} 0 1
rl{name} z{name} {out} 1k noisy=0
cl{name} {out} 0 {capacitance_low:.6e}
"""


def deck(resistance, include, celsius=27):
    sides = side("p", "inp", "outp", resistance) + side("n", "inn", "outn", resistance)
    return f"Known amplifier\n.temp {celsius:g}\n{FIXTURE}{sides}\n.include {include}\n.end\n"


def run(folder, text):
    path = folder / "known.sp"
    path.write_text(text)
    print(f"bench measures: running ngspice on {path}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    if done.returncode != 0 or not found:
        raise AssertionError(f"ngspice printed no figures:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return found


def response_db(frequency):
    high = 1j * frequency / HIGH_PASS
    return 20 * np.log10(np.abs(MIDBAND * high / (1 + high) / (1 + 1j * frequency / LOW_PASS)))


def edges():
    frequency = np.logspace(5, 11, 600001)
    gain = response_db(frequency)
    inside = np.nonzero(gain >= gain.max() - 3)[0]
    return frequency[inside[0]], frequency[inside[-1]]


def test_gain_edges_and_match(tmp_path):
    found = run(tmp_path, deck(75.0, AC_SWEEP))
    low, high = edges()
    assert found["gain_db"] == pytest.approx(response_db(500e6), abs=0.02)
    assert found["f_low_mhz"] == pytest.approx(low / 1e6, rel=0.02)
    assert found["f_high_mhz"] == pytest.approx(high / 1e6, rel=0.02)
    # 150 Ohm against 100 Ohm reflects a fifth
    assert found["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=0.05)
    assert found["zin_re_ohm"] == pytest.approx(150, rel=0.01)


def test_worst_match_at_the_band_edge(tmp_path):
    # A shunt capacitance makes S11 worst at exactly 1 GHz, the sweep's own point at the band's end
    capacitance = 0.6e-12
    text = deck(50.0, AC_SWEEP).replace(".include", f"cinp inp 0 {capacitance:g}\ncinn inn 0 {capacitance:g}\n.include")
    found = run(tmp_path, text)
    admittance = 1 / 100 + 2j * math.pi * 1e9 * capacitance / 2
    expected = 20 * math.log10(abs((1 / admittance - 100) / (1 / admittance + 100)))
    assert found["s11_db"] == pytest.approx(expected, abs=0.02)


def pad_budget(folder, *options):
    done = subprocess.run([sys.executable, str(AC_POST), "--dir", str(folder), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, found


def budget_of_a_resistive_input(differential_ohm, limit_db=-9, frequency=1e9):
    """Capacitance a pin that takes S11 of a resistive input with C/2 across it to limit_db at frequency."""
    a = 100 / differential_ohm
    ratio = 10 ** (limit_db / 20)
    b = math.sqrt((ratio**2 * (1 + a) ** 2 - (1 - a) ** 2) / (1 - ratio**2))
    return 2 * b / (100 * 2 * math.pi * frequency)


@pytest.mark.parametrize("resistance, capacitance", [(75.0, 0.0), (50.0, 0.3e-12), (60.0, 0.6e-12)])
def test_pad_budget_from_the_pins(tmp_path, resistance, capacitance):
    # The deck's own capacitance at each pin comes off the budget, which is worst at the band's top
    text = deck(resistance, AC_SWEEP)
    if capacitance:
        text = text.replace(".include", f"cinp inp 0 {capacitance:g}\ncinn inn 0 {capacitance:g}\n.include")
    run(tmp_path, text)
    done, found = pad_budget(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = budget_of_a_resistive_input(2 * resistance) - capacitance
    assert found["pad_budget_ff"] == pytest.approx(expected * 1e15, rel=0.005)


def test_pad_budget_fails_without_the_impedance(tmp_path):
    done, found = pad_budget(tmp_path)
    assert done.returncode != 0 and "missing file" in done.stderr and not found
    # A sweep written before the impedance was kept has no zin column
    (tmp_path / "ac_sweep.txt").write_text(" frequency gain s11\n 1e8 20 -12\n 1e9 19 -11\n")
    done, found = pad_budget(tmp_path)
    assert done.returncode != 0 and "no column 'zin'" in done.stderr and not found
    # A real zin, one column, is refused
    (tmp_path / "ac_sweep.txt").write_text(" frequency zin\n 1e8 100\n 1e9 100\n")
    done, found = pad_budget(tmp_path)
    assert done.returncode != 0 and "is real" in done.stderr and not found
    # A band given in the wrong order or with one end is refused
    (tmp_path / "ac_sweep.txt").write_text(" frequency zin zin\n 1e8 100 0\n 1e9 100 0\n")
    for band in ("1000,100", "100", "100,x"):
        done, found = pad_budget(tmp_path, "--band-mhz", band)
        assert done.returncode != 0 and "error:" in done.stderr and not found, band


@pytest.mark.parametrize("resistance, celsius", [(50.0, 27), (100.0, 27), (50.0, 85), (50.0, -40)])
def test_noise_figure_of_a_terminated_amplifier(tmp_path, resistance, celsius):
    # Only the input resistors make noise beside the source; against 290 K, F = 1 + (T / 290) Rs / Rin
    factor = 1 + (celsius + 273.15) / 290 * 50 / resistance
    found = run(tmp_path, deck(resistance, NOISE_FIGURE, celsius))
    assert found["nf_db"] == pytest.approx(10 * math.log10(factor), abs=0.005)
    # The post step reads the same answer at the band's ends and across the band, which the deck writes
    done = subprocess.run([sys.executable, str(NOISE_POST), "--dir", str(tmp_path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    post = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    for name in ("nf_split_db", "nf_100mhz_db", "nf_1ghz_db", "nf_band_db"):
        assert post[name] == pytest.approx(10 * math.log10(factor), abs=0.005), name
    assert 100 <= post["nf_band_mhz"] <= 1000
    assert post["share_other_100mhz"] == pytest.approx(factor - 1, rel=0.01)


def test_deck_without_measures_fails(tmp_path):
    text = deck(75.0, AC_SWEEP).replace(f".include {AC_SWEEP}\n", "")
    with pytest.raises(AssertionError, match="no figures"):
        run(tmp_path, text)
