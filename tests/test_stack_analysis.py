"""Input stack analysis"""

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from design import stack  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stack"
HIERARCHY = CASES / "hierarchy.spice"
LOG = CASES / "tt_stack.log"


# Trough margin

def test_trough_margin_by_hand():
    # vds = 0.6 and vgs = 0.4 per volt of EMF, in phase, with the source off the real axis
    drain, gate, source = 0.7 + 0.1j, 0.5 + 0.1j, 0.1 + 0.1j
    margin = stack.trough_margin(0.3, 0.05, drain, gate, source, slope=0.5)
    print(f"stack analysis: in-phase trough {margin:.6f} V, by hand 0.3 - 0.05 * |0.6 - 0.5 * 0.4| = 0.280000 V")
    assert margin == pytest.approx(0.28, abs=1e-12)


PHASE_CASES = {
    "in_phase": (0.4, 0.3 - 0.05 * 0.4),
    "quadrature": (0.4j, 0.3 - 0.05 * math.sqrt(0.4)),
    "antiphase": (-0.4, 0.3 - 0.05 * 0.8),
}


def phase_case_margin(vgs):
    # Hold vds = 0.6 and |vgs| = 0.4 and turn the phase of vgs, with the source off the real axis
    source = 0.1 - 0.2j
    return stack.trough_margin(0.3, 0.05, 0.6 + source, vgs + source, source, slope=0.5)


@pytest.mark.parametrize("case", PHASE_CASES)
def test_phase_between_vds_and_vgs_sets_the_trough(case):
    vgs, expected = PHASE_CASES[case]
    margin = phase_case_margin(vgs)
    print(f"stack analysis: {case} vgs gives a trough of {margin:.6f} V, by hand {expected:.6f} V")
    assert margin == pytest.approx(expected, abs=1e-12)


def test_phase_alone_moves_the_trough():
    margins = {case: phase_case_margin(vgs) for case, (vgs, _) in PHASE_CASES.items()}
    print(f"stack analysis: troughs by phase {margins}")
    values = sorted(margins.values())
    assert min(later - earlier for earlier, later in zip(values, values[1:])) > 5e-3

    # Check that a dropped k or a flipped sign would have missed the in-phase answer
    assert abs(margins["in_phase"] - (0.3 - 0.05 * 0.6)) > 5e-3
    assert abs(margins["in_phase"] - (0.3 - 0.05 * 0.8)) > 5e-3


def test_slope_is_a_central_difference():
    slope = stack.vdsat_slope(0.1523, 0.1473, step=5e-3)
    print(f"stack analysis: k from 152.3 and 147.3 mV at +-5 mV is {slope:.3f}")
    assert slope == pytest.approx(0.5, abs=1e-9)


# Source levels

@pytest.mark.parametrize(
    "dbm, tones, expected",
    [(-25.0, 1, 0.0251487), (-25.0, 2, 0.0502973), (-12.0, 1, 0.1123350), (0.0, 1, math.sqrt(0.2))],
    ids=["one_tone_-25", "two_tones_-25", "one_tone_-12", "one_tone_0"],
)
def test_peak_emf(dbm, tones, expected):
    peak = stack.peak_emf(dbm, tones)
    print(f"stack analysis: {tones} tone(s) at {dbm:g} dBm give a peak EMF of {peak * 1e3:.4f} mV per side")
    assert peak == pytest.approx(expected, rel=1e-5)


def test_tone_delivers_its_available_power():
    # A differential EMF of 2 a into a matched 100 Ohm load delivers (2 a)^2 / (8 * 100)
    for dbm in (-25.0, -12.0):
        amplitude = stack.tone_amplitude(dbm)
        power = (2 * amplitude) ** 2 / (8 * 100.0)
        print(f"stack analysis: {dbm:g} dBm tone of {amplitude * 1e3:.3f} mV per side delivers {power * 1e6:.4f} uW")
        assert power == pytest.approx(1e-3 * 10 ** (dbm / 10), rel=1e-12)


# ngspice output

def test_complete_output_is_read():
    values = stack.read_values(LOG.read_text(), stack.expected_names(), str(LOG))
    point = stack.stack_point({"name": "tt"}, values)
    print(f"stack analysis: {len(values)} values read from {LOG.name}, M1 margin {point.margins['M1']:.4f} V")
    assert len(values) == len(stack.expected_names())
    assert point.margins["M1"] == pytest.approx(values["m1_vds"] - values["m1_vdsat"])
    assert sum(point.drops.values()) == pytest.approx(point.levels["vdd"], abs=1e-9)


@pytest.mark.parametrize("name", ["level_s3p", "m1c_vdsat_up", "f500_m2_gate_im"])
def test_missing_value_fails(name):
    lines = [line for line in LOG.read_text().splitlines() if not line.startswith(f"{name} =")]
    print(f"stack analysis: {LOG.name} without {name}")
    with pytest.raises(stack.StackError, match=f"no value for {name}"):
        stack.read_values("\n".join(lines), stack.expected_names(), str(LOG))


@pytest.mark.parametrize("text", ["nan", "inf", "1.0e-01x"])
def test_unreadable_value_fails(text):
    log = LOG.read_text().replace("level_d1p = 8.2619902521e-01", f"level_d1p = {text}")
    print(f"stack analysis: level_d1p printed as {text}")
    with pytest.raises(stack.StackError, match="level_d1p"):
        stack.read_values(log, stack.expected_names(), str(LOG))


def test_repeated_value_fails():
    log = LOG.read_text() + "\nlevel_vcas = 1.0\n"
    print("stack analysis: level_vcas printed twice")
    with pytest.raises(stack.StackError, match="level_vcas is printed twice"):
        stack.read_values(log, stack.expected_names(), str(LOG))


def test_probe_that_disagrees_with_its_device_fails():
    values = stack.read_values(LOG.read_text(), stack.expected_names(), str(LOG))
    values["m3_own_margin"] += 0.01
    print("stack analysis: M3's own margin moved 10 mV from its probe's")
    with pytest.raises(stack.StackError, match="probe of M3"):
        stack.stack_point({"name": "tt"}, values)


@pytest.fixture
def ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path, so the run checks can't be made")


def test_ngspice_error_fails(ngspice, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\nprint x\n.endc\n.end\n")
    print(f"stack analysis: running ngspice on {deck}, which asks for a node that does not exist")
    with pytest.raises(stack.StackError, match="ngspice failed"):
        stack.run_ngspice(deck)


def test_ngspice_time_out_fails(ngspice, tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text("Long deck\nv1 a 0 sin(0 1 1e9)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 1m\n.endc\n.end\n")
    print(f"stack analysis: running ngspice on {deck} with a 0.5 s limit")
    with pytest.raises(stack.StackError, match="ran past"):
        stack.run_ngspice(deck, timeout=0.5)


# Hierarchy

@pytest.fixture
def cells():
    return stack.read_cells([HIERARCHY])


@pytest.mark.parametrize(
    "node, expected",
    [
        ("d1p", "xdut.xopen.xcore.d1p"),
        ("coutp", "xdut.coutp"),
        ("vcas", "xdut.xopen.vcas"),
        ("vg1", "xdut.xopen.vg1"),
        ("fbp", "xdut.fbp"),
        ("inp", "inp"),
        ("vdd", "vdd"),
        ("vss", "0"),
    ],
)
def test_core_nodes_on_the_bench(cells, node, expected):
    name = stack.bench_node(cells, stack.core_path(cells), node)
    print(f"stack analysis: core node {node} is {name} on the bench")
    assert name == expected


def test_unknown_core_node_fails(cells):
    print("stack analysis: core node d9p")
    with pytest.raises(stack.StackError, match="no node d9p"):
        stack.bench_node(cells, stack.core_path(cells), "d9p")


def test_devices_found_by_their_terminals(cells):
    devices = stack.stack_devices(cells)
    print("stack analysis: " + ", ".join(f"{device} is {instance.name}" for device, instance in devices.items()))
    assert {device: instance.name for device, instance in devices.items()} == {
        "M1": "xm1p0", "M1c": "xm1cp", "M2": "xm2p", "M3": "xm3p"}
    assert devices["M1c"].parameters == ["w=112", "l=0.16", "nf=14", "ad=20.24", "as=20.24", "pd=133.06", "ps=133.06"]


def test_fingers_that_differ_fail(tmp_path):
    path = tmp_path / "uneven.spice"
    path.write_text(HIERARCHY.read_text().replace("xm1p1 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4",
                                                  "xm1p1 d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=5"))
    print("stack analysis: second finger of M1 drawn 5 um wide")
    with pytest.raises(stack.StackError, match="fingers of M1 differ"):
        stack.stack_devices(stack.read_cells([path]))


def test_missing_device_fails(tmp_path):
    path = tmp_path / "no_sink.spice"
    path.write_text(HIERARCHY.read_text().replace("xm3p inp g3p", "xm3p inp g3x"))
    print("stack analysis: sink gate renamed")
    with pytest.raises(stack.StackError, match="M3"):
        stack.stack_devices(stack.read_cells([path]))


def test_deck_holds_every_probe(cells):
    corner = {"name": "tt"}
    text = stack.deck(corner, Path("/nowhere/corner.spice"), [HIERARCHY], cells)
    print(f"stack analysis: deck of {len(text.splitlines())} lines from the stub")
    for device in stack.DEVICES:
        for suffix in ("", "_up", "_down"):
            assert f"\n{stack.probe_name(device, suffix)} " in text
    assert "em1c_source m1c_source 0 xdut.xopen.xcore.d1p 0 1" in text
    assert "em1c_drain m1c_drain 0 xdut.coutp 0 1" in text
    assert "xdut inp inn outp outn low_gain vdd 0 lna_top" in text
    assert "vlg low_gain 0 {0 * vdd}" in text
