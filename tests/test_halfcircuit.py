"""Half-circuit model tests"""

import math

import pytest

from design import halfcircuit as hc

TINY = 1e-21


def ideal(gm, gamma=1.0):
    return hc.Transistor(gm=gm, gds=0.0, cgs=TINY, cgd=TINY, gamma_gm=gamma)


def plain_common_gate(rl=500.0, gamma=1.3):
    # No coupling, no pair, no sink: a matched common-gate stage with a cascode and a grounded gate
    return hc.Core(
        m1=ideal(1 / 50, gamma), m1c=ideal(1.0, 0.0), m2=ideal(0.0), m3=ideal(0.0),
        rl=rl, c1=TINY, rg=1e-6, c2=TINY, r3=1e12, c3=TINY, rb2=1e12,
    )


def feedback_core(c3_shunt=1e-12):
    # Ideal devices with the three feedbacks, couplings far larger than the gate capacitances
    return hc.Core(
        m1=ideal(15e-3), m1c=ideal(1.0, 0.0), m2=ideal(4e-3), m3=ideal(6e-3),
        rl=300.0, c1=1e-9, rg=1e12, c2=1e-9, r3=1e12, c3=1e-9, rb2=1e12, c3_shunt=c3_shunt,
    )


def test_plain_common_gate_noise_factor():
    # At 290 K the textbook factor holds; at 358.15 K every device's excess grows by T / 290
    core = plain_common_gate()
    for kelvin in (290.0, 358.15):
        core.temperature = kelvin
        factor = 1 + sum(hc.noise_shares(core, 1e6).values())
        assert factor == pytest.approx(1 + (1.3 + 4 * 50 / 500) * kelvin / 290, rel=1e-3)


def test_plain_common_gate_gain_and_match():
    core = plain_common_gate(rl=500.0)
    assert abs(hc.gain(core, 1e6)) == pytest.approx(500 / 50, rel=1e-3)
    assert abs(hc.s11(core, 1e6)) < 1e-3


def test_input_conductance_formula_matches_network():
    core = feedback_core()
    numeric = 1 / hc.input_impedance(core, 1e6).real
    assert hc.a_neg(core, k=0.0) == pytest.approx(1.0, rel=1e-3)
    assert numeric == pytest.approx(hc.input_conductance(core), rel=0.01)


def test_pair_loop_gain_closed_form():
    core = feedback_core()
    a_pos = hc.a_pos(core)
    forward = core.m1.gm * (1 + hc.a_neg(core))
    rest = 1 / core.rs + forward * (1 - hc.b_pos(core))
    expected = a_pos * forward / rest
    assert hc.pair_loop_gain(core, 1e6).real == pytest.approx(expected, rel=0.01)
    # Positive feedback reads positive; dropping the source raises it
    assert expected > 0
    assert hc.pair_loop_gain(core, 1e6, source=False).real > expected


def test_pair_drive_halves_with_the_shunt():
    # Equal series and shunt capacitors halve the pair's drive, so A_POS halves too
    full = hc.a_pos(feedback_core(c3_shunt=TINY))
    half = hc.a_pos(feedback_core(c3_shunt=1e-9))
    assert half == pytest.approx(full / 2, rel=1e-3)
    assert full == pytest.approx(4e-3 * 300, rel=1e-3)


def test_degeneration_lowers_gm():
    device = hc.Transistor(gm=2e-3, gds=0.0, cgs=TINY, cgd=TINY, degeneration=500.0)
    assert hc.degenerated_gm(device) == pytest.approx(1e-3)


def test_noise_figure_of_noiseless_stage_is_zero_db():
    core = plain_common_gate(rl=1e12, gamma=0.0)
    assert hc.noise_figure_db(core, 1e6) == pytest.approx(0.0, abs=1e-3)
    assert math.isfinite(hc.noise_figure_db(core, 1e9))
