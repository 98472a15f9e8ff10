"""Mixed-mode S-parameters and Rollett stability"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import MeasureError, write_record  # noqa: E402
from measure.twoport import (  # noqa: E402
    UNBOUNDED_K,
    check_forward,
    differential,
    pad_capacitance_budget,
    read_sparameters,
    rollett,
    stability,
)
from poststep import run_post_step  # noqa: E402

SCRIPT = ROOT / "benches" / "sparams_post.py"
CASES = ROOT / "tests" / "cases" / "measure"
FREQUENCY = np.array([10e6, 100e6, 500e6, 1e9, 10e9])

# Matched 6 dB attenuator: |Delta| = |S21|^2 and K = (1 + |Delta|^2) / (2 |Delta|)
THROUGH = 10 ** (-6 / 20)
ATTENUATOR_DELTA = THROUGH**2
ATTENUATOR_K = (1 + ATTENUATOR_DELTA**2) / (2 * ATTENUATOR_DELTA)


def amplifier(count=len(FREQUENCY), seed=3):
    """Single-ended two-ports with forward gain near 5 and weak reverse transmission."""
    generator = np.random.default_rng(seed)
    matrix = np.empty((count, 2, 2), dtype=complex)
    matrix[:, 0, 0] = 0.3 * np.exp(1j * generator.uniform(-3, 3, count))
    matrix[:, 1, 1] = 0.2 * np.exp(1j * generator.uniform(-3, 3, count))
    matrix[:, 1, 0] = 5 * np.exp(1j * generator.uniform(-3, 3, count))
    matrix[:, 0, 1] = 0.05 * np.exp(1j * generator.uniform(-3, 3, count))
    return matrix


def two_sides(matrix):
    """Four-port of the same two-port from 1 to 3 and from 2 to 4, without coupling."""
    four = np.zeros((len(matrix), 4, 4), dtype=complex)
    for first, second in ((0, 2), (1, 3)):
        four[:, first, first] = matrix[:, 0, 0]
        four[:, first, second] = matrix[:, 0, 1]
        four[:, second, first] = matrix[:, 1, 0]
        four[:, second, second] = matrix[:, 1, 1]
    return four


def reorder(four, order):
    return four[:, order][:, :, order]


def write_sparameters(path, frequency, four):
    columns = {f"S_{row + 1}_{column + 1}": four[:, row, column] for row in range(4) for column in range(4)}
    write_record(path, "frequency", frequency, columns)


def test_uncoupled_sides_give_the_same_two_port():
    matrix = amplifier()
    assert np.allclose(differential(two_sides(matrix)), matrix)


def test_common_mode_coupling_stays_out_of_sdd():
    # Equal coupling between the two sides moves only the common mode
    four = two_sides(amplifier())
    four[:, 0, 1] += 0.1
    four[:, 1, 0] += 0.1
    sdd = differential(four)
    assert np.allclose(sdd[:, 0, 0], amplifier()[:, 0, 0] - 0.1)
    assert np.allclose(sdd[:, 1, 0], amplifier()[:, 1, 0])


def test_attenuator_in_closed_form():
    matrix = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    matrix[:, 0, 1] = matrix[:, 1, 0] = THROUGH
    k, delta = rollett(differential(two_sides(matrix)))
    print(f"K {k[0]:.5f}, |Delta| {delta[0]:.5f}")
    assert k == pytest.approx(ATTENUATOR_K, rel=1e-9)
    assert delta == pytest.approx(ATTENUATOR_DELTA, rel=1e-9)


def test_attenuator_from_ngspice():
    frequency, four = read_sparameters(CASES / "sparams_attenuator" / "sparams.txt")
    result = stability(frequency, differential(four))
    print(f"K {result.k_min:.5f} at {result.k_min_frequency / 1e6:g} MHz, |Delta| {result.delta_max:.5f}")
    assert frequency == pytest.approx([1e7, 1e8, 1e9, 1e10])
    assert result.k_min == pytest.approx(ATTENUATOR_K, rel=1e-5)
    assert result.delta_max == pytest.approx(ATTENUATOR_DELTA, rel=1e-5)


def test_worst_point_is_found_in_either_order():
    # Scale the reverse transmission so K is least at 500 MHz
    matrix = amplifier()
    matrix[2, 0, 1] *= 8
    result = stability(FREQUENCY, matrix)
    reverse = stability(FREQUENCY[::-1], matrix[::-1])
    assert result.k_min_frequency == reverse.k_min_frequency == 500e6
    assert result.k_min == reverse.k_min
    assert result.k_min == pytest.approx(rollett(matrix)[0].min())


def test_unilateral_gives_a_large_finite_k():
    matrix = amplifier()
    matrix[:, 0, 1] = 0
    k, delta = rollett(matrix)
    assert np.all(k == UNBOUNDED_K)
    assert delta == pytest.approx(np.abs(matrix[:, 0, 0] * matrix[:, 1, 1]))

    # A unilateral two-port with |S11| above 1 oscillates, and K takes the sign of its numerator
    matrix[:, 0, 0] = 1.2
    assert np.all(rollett(matrix)[0] == -UNBOUNDED_K)


def test_swapped_ports_are_caught():
    four = two_sides(amplifier())
    check_forward(FREQUENCY, differential(four), 500e6)

    # Outputs as ports 1 and 2 exchange Sdd21 and Sdd12, which K and |Delta| can't see
    swapped = differential(reorder(four, [2, 3, 0, 1]))
    assert np.allclose(swapped[:, 0, 1], amplifier()[:, 1, 0])
    assert rollett(swapped)[0] == pytest.approx(rollett(amplifier())[0])
    with pytest.raises(MeasureError, match="must be the inputs"):
        check_forward(FREQUENCY, swapped, 500e6)

    # Ports paired across the sides change the answer
    crossed = differential(reorder(four, [0, 2, 1, 3]))
    assert not np.allclose(rollett(crossed)[0], rollett(amplifier())[0])
    with pytest.raises(MeasureError, match="must be the inputs"):
        check_forward(FREQUENCY, crossed, 500e6)


def test_bad_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_sparameters(tmp_path / "sparams.txt")

    # Write a two-port only
    two = tmp_path / "two.txt"
    write_record(two, "frequency", FREQUENCY, {f"S_{r}_{c}": np.ones(5, dtype=complex) for r in (1, 2) for c in (1, 2)})
    with pytest.raises(MeasureError, match="no column 'S_1_3'"):
        read_sparameters(two)

    # Write real columns
    real = tmp_path / "real.txt"
    write_record(real, "frequency", FREQUENCY, {f"S_{r}_{c}": np.ones(5) for r in range(1, 5) for c in range(1, 5)})
    with pytest.raises(MeasureError, match="complex"):
        read_sparameters(real)

    # Write a transient scale
    timed = tmp_path / "timed.txt"
    write_sparameters(timed, FREQUENCY, two_sides(amplifier()))
    timed.write_text(timed.read_text().replace("frequency", "time", 1))
    with pytest.raises(MeasureError, match="not frequency"):
        read_sparameters(timed)


def run_script(folder, *options):
    return run_post_step(SCRIPT, folder, *options)


def figures(stdout):
    return {name.strip(): float(value) for name, _, value in (line.partition(" = ") for line in stdout.splitlines())}


def test_script_on_ngspice_attenuator():
    # An attenuator has no gain, so the port check is relaxed to -10 dB
    result = run_script(CASES / "sparams_attenuator", "--least-gain-db", "-10")
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["k_min"] == pytest.approx(ATTENUATOR_K, rel=1e-5)
    assert found["delta_max"] == pytest.approx(ATTENUATOR_DELTA, rel=1e-5)
    assert found["k_min_mhz"] in (10, 100, 1000, 10000)

    # Keep the default gain check, which an attenuator fails
    assert run_script(CASES / "sparams_attenuator").returncode != 0


def test_port_check_follows_the_gain_mode(tmp_path, monkeypatch):
    # A two-port with -3 dB forward passes the low-gain mode's -6 dB check and fails the high-gain 0 dB one
    weak = amplifier()
    weak[:, 1, 0] *= 10 ** (-3 / 20) / 5
    write_sparameters(tmp_path / "sparams.txt", FREQUENCY, two_sides(weak))
    results = {}
    for mode in ("1", "0"):
        monkeypatch.setenv("SIGNOFF_LG", mode)
        results[mode] = run_script(tmp_path)
        print(mode, results[mode].stderr)
    assert results["1"].returncode == 0, results["1"].stderr
    assert "k_min" in results["1"].stdout
    assert results["0"].returncode != 0
    assert "k_min" not in results["0"].stdout


def test_script_fails_on_swapped_ports(tmp_path):
    write_sparameters(tmp_path / "sparams.txt", FREQUENCY, reorder(two_sides(amplifier()), [2, 3, 0, 1]))
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "must be the inputs" in result.stderr
    assert "k_min" not in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "sparams.txt: missing file" in result.stderr


def reflection_of(admittance):
    return (1 - 100 * admittance) / (1 + 100 * admittance)


def test_pad_budget_of_a_matched_resistor():
    # 100 Ohm plus C/2 across the port: |S11|^2 = b^2 / (4 + b^2) with b = 100 w C / 2, worst at 1 GHz
    frequency = np.logspace(7, 10, 61)
    budget = pad_capacitance_budget(frequency, reflection_of(np.full(len(frequency), 0.01 + 0j)), -9, (100e6, 1e9))
    ratio = 10 ** (-9 / 20)
    expected = 2 * (2 * ratio / np.sqrt(1 - ratio**2)) / (100 * 2 * np.pi * 1e9)
    assert budget == pytest.approx(expected, rel=1e-6)
    assert budget == pytest.approx(2.416e-12, rel=1e-3)
    # A looser limit gives more room, and the order of the points does not matter
    assert pad_capacitance_budget(frequency, reflection_of(np.full(len(frequency), 0.01 + 0j)), -6,
                                  (100e6, 1e9)) > 1.5 * budget
    assert pad_capacitance_budget(frequency[::-1], reflection_of(np.full(len(frequency), 0.01 + 0j)), -9,
                                  (100e6, 1e9)) == pytest.approx(budget, rel=1e-9)


def test_pad_budget_of_capacitive_and_inductive_inputs():
    # The input's own capacitance comes off the budget, and an inductance, which a pad's capacitance cancels,
    # adds to it
    frequency = np.logspace(7, 10, 61)
    omega = 2 * np.pi * frequency
    capacitive = pad_capacitance_budget(frequency, reflection_of(0.01 + 1j * omega * 0.3e-12), -9, (100e6, 1e9))
    assert capacitive == pytest.approx(2.416e-12 - 0.6e-12, rel=1e-3)
    inductive = pad_capacitance_budget(frequency, reflection_of(0.01 + 1 / (1j * omega * 500e-9)), -9, (100e6, 1e9))
    assert inductive > 2.416e-12 > capacitive


def test_pad_budget_of_an_input_already_missed_is_zero():
    frequency = np.logspace(7, 10, 61)
    assert pad_capacitance_budget(frequency, reflection_of(np.full(len(frequency), 0.03 + 0j)), -9,
                                  (100e6, 1e9)) == 0.0
    with pytest.raises(MeasureError, match="fewer than two points"):
        pad_capacitance_budget(frequency, reflection_of(np.full(len(frequency), 0.01 + 0j)), -9, (2e10, 3e10))
