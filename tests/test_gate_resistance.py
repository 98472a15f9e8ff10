"""Gate resistance added to a netlist"""

import re
import subprocess

import pytest

from measure.gate_resistance import GateEnds, add_gate_resistance, expression
from measure.records import MeasureError

ENDS = GateEnds(neck=0.12, head_squares=0.6, poly_contacts=1)
KIT = {"rp1": 48.2, "rcp1": 145.28, "rcl1": 9.3, "rcvia": 4.5}

NETLIST = """* cells
.subckt lna_core inp inn coutp g1p g2p vss
xm1p d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=2
+ ad=1 as=1 pd=1 ps=1
xm1q d1p g1p inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 nf=1
xm1c coutp vcas d1p vss sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1
xm2p inp g2p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2
xpf g1p g2p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2
.ends lna_core
.subckt other a g1p
xm9 a g1p a a sky130_fd_pr__nfet_01v8 w=8 l=0.16
.ends other
"""


def value(text):
    """An expression's value with the kit's typical parameters."""
    body = text.strip("{}")
    return eval(re.sub(r"[a-z]\w*", lambda match: repr(KIT[match[0]]), body))


def test_known_resistance_of_a_finger():
    # One 4/0.16 finger: 48.2 * 4 / (12 * 0.16) = 100.4, and each end 48.2 * 1.35 + 159.08 = 224.15 in parallel
    assert value(expression(4, 0.16, 1, ENDS)) == pytest.approx(100.417 + 224.15 / 2, rel=1e-4)
    # Two fingers of the same width are two such resistors in parallel
    assert value(expression(8, 0.16, 2, ENDS)) == pytest.approx(value(expression(4, 0.16, 1, ENDS)) / 2, rel=1e-9)
    # A second contact at each end halves only the contacts' part
    two = GateEnds(neck=0.12, head_squares=0.6, poly_contacts=2)
    assert value(expression(4, 0.16, 1, ENDS)) - value(expression(4, 0.16, 1, two)) == pytest.approx(145.28 / 4, rel=1e-6)


def test_resistors_go_in_series_with_the_listed_gates_only():
    text, added = add_gate_resistance(NETLIST, "lna_core", ("g1p", "g2p"), ENDS)
    assert [name for name, _, _ in added] == ["xm1p", "xm1q", "xm2p"]
    lines = text.splitlines()
    assert "xm1p d1p g1p_rg0 inp vss sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=2 ad=1 as=1 pd=1 ps=1" in lines
    assert any(line.startswith("rgate0 g1p g1p_rg0 {") for line in lines)
    assert any(line.startswith("rgate2 g2p g2p_rg2 {") for line in lines)
    # The cascode, the pfet and the other subcircuit keep their gates
    assert "xm1c coutp vcas d1p vss sky130_fd_pr__nfet_01v8 w=8 l=0.16 nf=1" in lines
    assert "xpf g1p g2p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2" in lines
    assert "xm9 a g1p a a sky130_fd_pr__nfet_01v8 w=8 l=0.16" in lines
    # An instance without nf is one finger
    assert value(added[2][2]) == pytest.approx(value(expression(8, 0.2, 1, ENDS)))


def test_resistor_carries_the_gate_in_ngspice(tmp_path):
    # A 1 V source drives g1p through the added resistor into a 1 kOhm load in place of the gate
    text, added = add_gate_resistance(NETLIST, "lna_core", ("g1p", "g2p"), ENDS)
    resistor = next(line for line in text.splitlines() if line.startswith("rgate1 "))
    params = " ".join(f"{name}={number}" for name, number in KIT.items())
    deck = tmp_path / "gate.sp"
    deck.write_text(f"gate resistor\n.param {params}\nv1 g1p 0 1\n{resistor}\nrload g1p_rg1 0 1k\n"
                    ".control\nop\nprint v(g1p_rg1)\n.endc\n.end\n")
    print(f"gate resistance: running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"v\(g1p_rg1\)\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    expected = 1000 / (1000 + value(expression(4, 0.16, 1, ENDS)))
    assert float(found[1]) == pytest.approx(expected, rel=1e-6)


def test_missing_cell_gate_or_size_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        add_gate_resistance(NETLIST, "lna_cor", ("g1p",), ENDS)
    with pytest.raises(MeasureError, match="g3p"):
        add_gate_resistance(NETLIST, "lna_core", ("g1p", "g3p"), ENDS)
    with pytest.raises(MeasureError, match="plain number"):
        add_gate_resistance(NETLIST.replace("w=4 l=0.16", "w=4u l=0.16"), "lna_core", ("g1p",), ENDS)
    with pytest.raises(MeasureError, match="no l"):
        add_gate_resistance(NETLIST.replace("w=4 l=0.16 nf=1", "w=4 nf=1"), "lna_core", ("g1p",), ENDS)
    with pytest.raises(MeasureError, match="no .ends"):
        add_gate_resistance(NETLIST.replace(".ends lna_core", ""), "lna_core", ("g1p",), ENDS)


def test_bench_outside_signoff_fails(tmp_path):
    # Without the run folder, header and netlist that signoff gives, the bench must stop with an error
    import os
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(root / "benches" / "noise_gate.py")], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert "nf_gate_db" not in done.stdout
