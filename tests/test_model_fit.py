"""Fit of the LNA model"""

import importlib.util
import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from measure.records import MeasureError, write_record  # noqa: E402
from model import fit  # noqa: E402
from test_bench_measures import FIXTURE  # noqa: E402

KNOWN = fit.Parameters(rin=90.0, cin=0.45e-12, c_high=0.6e-12, r_high=110.0, l_low=20e-6, r_low=650.0,
                       tau_env=150e-9, vin_env=0.15, vgain_env=0.12, gain_floor=0.4, gain=11.0, f_low=3.5e6,
                       f_high=1.4e9, f_high2=5e9, g3=-6.0, vn=0.7e-9, f_noise=45e6, noise_slope=1.7, vno=1.5e-9,
                       rout=135.0, lout=12e-9, rout_high=45.0)
# A low-gain set: lower gain and input resistance, a zero that lifts the response above the band
KNOWN_LOW = fit.Parameters(rin=75.0, cin=0.5e-12, c_high=0.8e-12, r_high=60.0, l_low=5e-6, r_low=900.0,
                           tau_env=120e-9, vin_env=0.4, vgain_env=0.3, gain_floor=0.2, gain=2.4, f_low=1.2e6,
                           f_high=3.5e9, f_high2=4.5e9, f_zero=1.8e9, g3=-1.5, vn=1.5e-9, f_noise=30e6,
                           noise_slope=1.2, vno=4e-9, rout=136.0, lout=2e-9, rout_high=15.0)
SWEEP = np.logspace(6, 10, 161)
STEP = 20e-12


def two_tone_record(parameters, path, tones=fit.TONES_HZ, envelope=True, pin_dbm=fit.TWO_TONE_DBM):
    """A two-tone output of the model's equations, balanced over the beat, or of its bare cubic."""
    spacing = tones[1] - tones[0]
    points = round(1 / spacing / STEP)
    period = np.arange(points) * STEP
    angle = 2 * math.pi * spacing * period
    lower = round(tones[0] / spacing)
    emf = fit.emf_amplitude(pin_dbm) * (np.cos(lower * angle) + np.cos((lower + 1) * angle))
    if envelope:
        pins = fit.balance_pins(parameters, emf, spacing)
        gain = abs(complex(fit.open_gain(parameters, tones[0]))) * fit.gain_scale(
            parameters, fit.envelope(parameters, pins, spacing))
        vout = gain * fit.compress_input(parameters, pins)
    else:
        vin = emf * abs(complex(fit.source_division(parameters, tones[0])))
        vout = parameters.gain * (vin + parameters.g3 * vin**3)
    time = np.arange(3 * points + 1) * STEP
    write_record(path, "time", time, {"vout": np.resize(vout, len(time))})


def compression_record(parameters, pin_dbm, path, stop=1e-6):
    """Source, pins and load of one tone switched on at zero, the envelope following as a first-order lag."""
    moments, ratios, gains = fit.model_start(parameters, pin_dbm, stop, step=0.1e-9)
    time = np.arange(0, stop + STEP / 2, STEP)
    ratios = np.interp(time, moments, np.real(ratios)) + 1j * np.interp(time, moments, np.imag(ratios))
    emf = fit.emf_amplitude(pin_dbm)
    phase = 2 * math.pi * fit.COMPRESSION_HZ * time
    pins = emf * np.abs(ratios)
    write_record(path, "time", time, {
        "vsource": emf * np.cos(phase), "vin": pins * np.cos(phase + np.angle(ratios)),
        "vout": np.interp(time, moments, gains) * pins * np.cos(phase + 0.3)})


def write_blocks(parameters, folder, mode=fit.HIGH_GAIN):
    """Block records that the model itself would give."""
    spot = np.array([fit.SPOT_HZ])
    through = fit.source_division(parameters, SWEEP) * fit.loaded_gain(parameters, SWEEP)
    write_record(folder / "block_spot.txt", "frequency", spot, {
        "zin": fit.input_impedance(parameters, spot), "loaded": fit.loaded_gain(parameters, spot),
        "open": fit.open_gain(parameters, spot), "zout": fit.output_impedance(parameters, spot)})
    write_record(folder / "block_ac.txt", "frequency", SWEEP, {
        "zin": fit.input_impedance(parameters, SWEEP), "open": fit.open_gain(parameters, SWEEP),
        "zout": fit.output_impedance(parameters, SWEEP), "through": through})
    noise = np.logspace(7, math.log10(3e9), 51)
    write_record(folder / "block_noise.txt", "frequency", noise, {"nf_db": fit.noise_figure_db(parameters, noise)})
    two_tone_record(parameters, folder / "block_twotone.txt", pin_dbm=mode.two_tone_dbm)
    # Hold each tone for 2 us, so that the envelope has settled to a part in 10^5 at the end
    for run, pin_dbm in fit.compression_levels(mode)[:2]:
        compression_record(parameters, pin_dbm, folder / fit.compression_file(run), stop=2e-6)


def test_response_of_known_edges_is_fitted_back():
    gain, f_low, f_high, f_high2, f_zero, rms = fit.fit_response(SWEEP, fit.open_gain(KNOWN, SWEEP))
    assert gain == pytest.approx(KNOWN.gain, rel=1e-4)
    assert f_low == pytest.approx(KNOWN.f_low, rel=1e-3)
    assert f_high == pytest.approx(KNOWN.f_high, rel=1e-3)
    assert f_high2 == pytest.approx(KNOWN.f_high2, rel=1e-3)
    assert f_zero > 1e3 * KNOWN.f_high2
    assert rms < 1e-3


def test_response_that_rises_above_the_band_is_fitted_back():
    gain, f_low, f_high, f_high2, f_zero, rms = fit.fit_response(SWEEP, fit.open_gain(KNOWN_LOW, SWEEP))
    print(f"low gain: zero at {f_zero / 1e9:.4f} GHz, poles at {f_high / 1e9:.4f} and {f_high2 / 1e9:.4f} GHz")
    assert gain == pytest.approx(KNOWN_LOW.gain, rel=1e-3)
    assert f_low == pytest.approx(KNOWN_LOW.f_low, rel=1e-3)
    assert f_zero == pytest.approx(KNOWN_LOW.f_zero, rel=0.01)
    assert (f_high, f_high2) == (pytest.approx(KNOWN_LOW.f_high, rel=0.02), pytest.approx(KNOWN_LOW.f_high2, rel=0.02))
    assert rms < 1e-3


def test_response_starts_from_either_side_of_the_answer():
    # Edges far from the starting guess on both sides must still come back; a pole at 20 GHz, far above the
    # band, trades with the zero, so it comes back only to 10 %
    for low, high, second, spread in ((1e6, 3e9, 20e9, 0.1), (20e6, 600e6, 1.2e9, 1e-3)):
        known = replace(KNOWN, f_low=low, f_high=high, f_high2=second)
        _, f_low, f_high, f_high2, _, _ = fit.fit_response(SWEEP, fit.open_gain(known, SWEEP))
        assert (f_low, f_high, f_high2) == (pytest.approx(low, rel=1e-3), pytest.approx(high, rel=1e-3),
                                           pytest.approx(second, rel=spread))


def test_response_without_an_edge_fails():
    flat = np.full(len(SWEEP), 10.0 + 0j)
    with pytest.raises(MeasureError, match="no 3 dB edge"):
        fit.fit_response(SWEEP, flat)


def test_response_whose_lower_edge_is_below_the_sweep_is_fitted_back():
    # A lower edge at 0.3 MHz leaves the response within 3 dB at the sweep's first point
    known = replace(KNOWN_LOW, f_low=0.3e6)
    gain, f_low, *_, rms = fit.fit_response(SWEEP, fit.open_gain(known, SWEEP))
    assert gain == pytest.approx(known.gain, rel=1e-3)
    assert f_low == pytest.approx(known.f_low, rel=0.01)
    assert rms < 1e-3


def test_input_network_is_fitted_back():
    values = fit.fit_input(SWEEP, fit.input_impedance(KNOWN, SWEEP))
    expected = (KNOWN.rin, KNOWN.cin, KNOWN.c_high, KNOWN.r_high, KNOWN.l_low, KNOWN.r_low)
    assert values == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        fit.fit_input(SWEEP, -fit.input_impedance(KNOWN, SWEEP))


def test_input_fit_keeps_every_element_positive():
    # A plain parallel RC leaves the RC and RL branches unneeded; each must come back positive and finite
    plain = replace(KNOWN, c_high=1e-30, r_low=1e15)
    values = fit.fit_input(SWEEP, fit.input_impedance(plain, SWEEP))
    print(f"model fit: plain RC gives {values}")
    assert all(math.isfinite(value) and value >= floor for value, floor in zip(values, fit.INPUT_FLOORS))
    assert values[0] == pytest.approx(KNOWN.rin, rel=0.01)


def test_input_fit_leaves_the_held_out_points_alone():
    held = fit.held_out(SWEEP)
    assert held[np.argmin(np.abs(SWEEP - 100e6))] and held[np.argmin(np.abs(SWEEP - 1e9))]
    assert not held[np.argmin(np.abs(SWEEP - 500e6))] and not held[np.argmin(np.abs(SWEEP - 60e6))]
    # Spoil the impedance at the held-out points only: the fit must not move
    spoiled = np.where(held, 3.0, 1.0) * fit.input_impedance(KNOWN, SWEEP)
    assert fit.fit_input(SWEEP, spoiled) == pytest.approx(fit.fit_input(SWEEP, fit.input_impedance(KNOWN, SWEEP)),
                                                          rel=1e-6)


def test_parallel_input_of_known_resistance_and_capacitance():
    rin, cin = fit.parallel_input(complex(fit.input_impedance(replace(KNOWN, c_high=0.0, r_low=1e15), fit.SPOT_HZ)))
    assert rin == pytest.approx(90.0, rel=1e-6)
    assert cin == pytest.approx(0.45e-12, rel=1e-6)
    with pytest.raises(MeasureError, match="not positive"):
        fit.parallel_input(complex(-50, -20))


def test_output_of_known_network_is_fitted_back():
    frequency = np.sort(np.append(SWEEP, fit.SPOT_HZ))
    rout, lout, rout_high = fit.fit_output(frequency, fit.output_impedance(KNOWN, frequency))
    assert (rout, lout, rout_high) == (pytest.approx(135, rel=1e-3), pytest.approx(12e-9, rel=1e-3),
                                       pytest.approx(45, rel=1e-3))
    with pytest.raises(MeasureError, match="not resistive"):
        fit.fit_output(frequency, -fit.output_impedance(KNOWN, frequency))


def test_noise_of_known_densities_is_fitted_back():
    noise = np.logspace(7, math.log10(3e9), 51)
    vn, f_noise, slope, vno, spot = fit.fit_noise(KNOWN, noise, fit.noise_figure_db(KNOWN, noise))
    assert vn == pytest.approx(KNOWN.vn, rel=5e-3)
    assert f_noise == pytest.approx(KNOWN.f_noise, rel=5e-3)
    assert slope == pytest.approx(KNOWN.noise_slope, abs=0.011)
    assert vno == pytest.approx(KNOWN.vno, rel=5e-3)
    assert spot == pytest.approx(float(fit.noise_figure_db(KNOWN, fit.SPOT_HZ)), abs=1e-3)


def test_noise_figure_against_290_kelvin():
    # 0.5 nV/sqrt(Hz) at the pins of a matched 100 Ohm input against 4kTR of 1.27 nV/sqrt(Hz) behind the divider
    matched = fit.Parameters(rin=100, gain=10, vn=0.5e-9, rout=100)
    division = abs(complex(fit.source_division(matched, 1e9)))
    expected = 10 * math.log10(1 + 0.25e-18 / (4 * 1.380649e-23 * 290 * 100 * division**2))
    assert float(fit.noise_figure_db(matched, 1e9)) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(10 * math.log10(1 + 0.25e-18 / (1.6e-18 * 0.25)), abs=0.01)


def test_pins_of_a_matched_linear_input_are_half_the_source():
    matched = fit.Parameters(rin=100, gain=10, rout=100)
    assert fit.pin_amplitude(matched, -10) == pytest.approx(fit.emf_amplitude(-10) / 2, rel=1e-3)


def test_pins_rise_as_the_input_conductance_falls():
    # A settled tone sees the conductance at its mean square A^2 / 2, so the pins solve a fixed point
    input_only = fit.Parameters(rin=100, vin_env=0.1, tau_env=100e-9, gain=10, rout=100)
    pins = fit.pin_amplitude(input_only, -4)
    conductance = 0.01 / (1 + pins**2 / 2 / 0.1**2)
    expected = fit.emf_amplitude(-4) / abs(1 + complex(1 / fit.source_admittance(fit.COMPRESSION_HZ)) * conductance)
    assert pins == pytest.approx(expected, rel=2e-3)
    assert pins > 1.3 * fit.emf_amplitude(-4) / 2


def test_input_envelope_of_known_levels_is_fitted_back():
    levels = [(pin, fit.pin_amplitude(KNOWN, pin)) for pin in fit.COMPRESSION_DBM]
    assert fit.fit_input_envelope(KNOWN, levels) == pytest.approx(KNOWN.vin_env, rel=1e-3)
    assert fit.fit_input_envelope(KNOWN, levels[::-1]) == pytest.approx(KNOWN.vin_env, rel=1e-3)
    with pytest.raises(MeasureError, match="no more than the linear input"):
        fit.fit_input_envelope(KNOWN, [(-4, 0.01)])


def test_gain_envelope_of_known_levels_is_fitted_back():
    levels = [(pin, fit.pin_amplitude(KNOWN, pin), fit.output_amplitude(KNOWN, pin)) for pin in fit.COMPRESSION_DBM]
    vgain_env, floor = fit.fit_gain_envelope(KNOWN, levels)
    assert vgain_env == pytest.approx(KNOWN.vgain_env, rel=0.01)
    assert floor == pytest.approx(KNOWN.gain_floor, abs=0.005)
    # The levels may come in either order
    assert fit.fit_gain_envelope(KNOWN, levels[::-1]) == (vgain_env, floor)
    with pytest.raises(MeasureError, match="no less than"):
        fit.fit_gain_envelope(KNOWN, [(-10, 0.1, 1.0), (-4, 0.3, 100.0)])


def test_envelope_time_of_a_known_lag(tmp_path):
    compression_record(KNOWN, -10, tmp_path / "lag.txt")
    from measure.records import read_record

    record = read_record(tmp_path / "lag.txt", required=("vin", "vout"))
    # The pins rise with the envelope too, so the gain in dB is close to, not exactly, one exponential
    settling = fit.record_settling(record)
    assert settling == pytest.approx(KNOWN.tau_env, rel=0.25)
    assert fit.fit_envelope_time(record, replace(KNOWN, tau_env=1e-9)) == pytest.approx(KNOWN.tau_env, rel=0.01)
    slow = replace(KNOWN, tau_env=2 * KNOWN.tau_env)
    compression_record(slow, -10, tmp_path / "slow.txt", stop=2e-6)
    slow_record = read_record(tmp_path / "slow.txt", required=("vin", "vout"))
    assert fit.record_settling(slow_record) == pytest.approx(2 * settling, rel=0.1)
    # A gain that does not fall, or a record too short to follow, must fail
    compression_record(replace(KNOWN, vgain_env=1e6, vin_env=1e6), -10, tmp_path / "flat.txt")
    with pytest.raises(MeasureError, match="does not fall"):
        fit.record_settling(read_record(tmp_path / "flat.txt", required=("vin", "vout")))
    compression_record(KNOWN, -10, tmp_path / "short.txt", stop=100e-9)
    with pytest.raises(MeasureError, match="too few"):
        fit.record_settling(read_record(tmp_path / "short.txt", required=("vin", "vout")))


def test_p1db_of_the_gain_envelope_alone():
    # With a linear input and no cubic, the load over the source falls as 1 / (1 + A^2 / (2 V^2)) of the pins' A,
    # 1 dB down where A^2 / (2 V^2) = 10^(1/20) - 1
    envelope_only = replace(KNOWN, g3=0.0, gain_floor=0.0, vin_env=1e6)
    division = abs(complex(fit.source_division(envelope_only, fit.COMPRESSION_HZ)))
    pins = KNOWN.vgain_env * math.sqrt(2 * (10 ** (1 / 20) - 1))
    expected = 10 * math.log10((pins / division) ** 2 / (8 * 100) / 1e-3)
    assert fit.p1db_dbm(envelope_only) == pytest.approx(expected, abs=0.01)
    assert fit.pins_p1db_dbm(envelope_only) == pytest.approx(expected, abs=0.01)
    # A rising input raises the 1 dB point from the source above the one from the pins
    assert fit.p1db_dbm(KNOWN) > fit.pins_p1db_dbm(KNOWN) + 0.5
    assert fit.p1db_dbm(replace(envelope_only, vgain_env=1e6)) == math.inf


def test_g3_of_a_known_cubic_from_its_two_tone_record(tmp_path):
    two_tone_record(KNOWN, tmp_path / "tones.txt", envelope=False)
    from measure.records import check_time, read_record
    from measure.spectrum import measure_level

    record = read_record(tmp_path / "tones.txt")
    level = measure_level(check_time(record), record.real("vout"), fit.TWO_TONE_DBM, fit.TONES_HZ, fit.TWO_TONE_WINDOW)
    assert fit.fit_g3(KNOWN, level.iip3_dbm) == pytest.approx(KNOWN.g3, rel=0.02)
    assert fit.iip3_dbm(KNOWN) == pytest.approx(level.iip3_dbm, abs=0.05)


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    print(f"model: writing the known model's block records in {folder}")
    write_blocks(KNOWN, folder)
    return folder


def copy_blocks(blocks, folder):
    for path in blocks.iterdir():
        shutil.copy(path, folder / path.name)


def test_two_tone_of_the_model_reads_as_the_benches_read_it(tmp_path):
    # The envelope makes the two IM3 products differ, so the fit must take the weaker fundamental and the
    # stronger product, as measure_level does
    two_tone_record(KNOWN, tmp_path / "tones.txt")
    from measure.records import check_time, read_record
    from measure.spectrum import measure_level

    record = read_record(tmp_path / "tones.txt")
    level = measure_level(check_time(record), record.real("vout"), fit.TWO_TONE_DBM, fit.TONES_HZ, fit.TWO_TONE_WINDOW)
    assert fit.two_tone_iip3(KNOWN) == pytest.approx(level.iip3_dbm, abs=0.01)


def test_folder_of_model_records_gives_its_parameters_back(blocks):
    result = fit.fit_folder(blocks)
    for name, value in vars(KNOWN).items():
        assert getattr(result.parameters, name) == pytest.approx(value, rel=0.02), name
    assert result.gain_db == pytest.approx(20 * math.log10(abs(complex(fit.loaded_gain(KNOWN, fit.SPOT_HZ)))))


@pytest.mark.parametrize("name", ["block_spot.txt", "block_ac.txt", "block_noise.txt", "block_twotone.txt",
                                  "block_compression_mild.txt", "block_compression_deep.txt"])
def test_missing_record_fails(blocks, tmp_path, name):
    copy_blocks(blocks, tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="missing file"):
        fit.fit_folder(tmp_path)


@pytest.fixture(scope="module")
def low_blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("low_blocks")
    print(f"model: writing the known low-gain model's block records in {folder}")
    write_blocks(KNOWN_LOW, folder, fit.LOW_GAIN)
    return folder


def test_low_gain_records_give_their_parameters_back(low_blocks):
    result = fit.fit_folder(low_blocks, fit.LOW_GAIN)
    for name, value in vars(KNOWN_LOW).items():
        assert getattr(result.parameters, name) == pytest.approx(value, rel=0.02), name
    assert result.iip3_dbm == pytest.approx(fit.two_tone_iip3(KNOWN_LOW, fit.LOW_GAIN.two_tone_dbm), abs=0.05)


def test_low_gain_levels_are_its_own():
    assert fit.compression_levels(fit.LOW_GAIN) == (("mild", -8), ("deep", -2), ("held", -12))
    assert fit.compression_levels(fit.HIGH_GAIN) == (("mild", -10), ("deep", -4), ("held", -14))
    assert (fit.LOW_GAIN.lg, fit.HIGH_GAIN.lg, fit.LOW_GAIN.two_tone_dbm) == (1, 0, -20)
    with pytest.raises(MeasureError, match="no compression run"):
        fit.compression_file("m10")


@pytest.mark.parametrize("name", ["block_ac.txt", "block_twotone.txt", "block_compression_mild.txt",
                                  "block_compression_deep.txt"])
def test_missing_low_gain_record_fails(low_blocks, tmp_path, name):
    copy_blocks(low_blocks, tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="missing file"):
        fit.fit_folder(tmp_path, fit.LOW_GAIN)


def test_garbled_low_gain_record_fails(low_blocks, tmp_path):
    copy_blocks(low_blocks, tmp_path)
    path = tmp_path / "block_compression_deep.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit.fit_folder(tmp_path, fit.LOW_GAIN)


def test_card_holds_both_modes():
    card = fit.model_card(KNOWN, KNOWN_LOW)
    assert "* high gain (lg=0) fitted:" in card and "-10 and -4 dBm" in card
    assert "* low gain (lg=1) held out:" in card and "the -12 dBm tone" in card
    assert "+ rin={lg ? 7.500000e+01 : 9.000000e+01}\n" in card
    high, low = fit.card_parameters(card)
    for name, value in vars(KNOWN).items():
        assert getattr(high, name) == pytest.approx(value, rel=1e-6), name
        assert getattr(low, name) == pytest.approx(getattr(KNOWN_LOW, name), rel=1e-6), name

    # A garbled, repeated or missing parameter must fail
    with pytest.raises(MeasureError, match="does not hold two numbers"):
        fit.card_parameters(card.replace("{lg ? 7.500000e+01", "{lg ? 7.5x00000e+01"))
    with pytest.raises(MeasureError, match="is not one"):
        fit.card_parameters(card.replace("+ gain=", "+ rin="))
    with pytest.raises(MeasureError, match="no value of vno"):
        fit.card_parameters("\n".join(line for line in card.splitlines() if not line.startswith("+ vno=")))


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_bench_prints_low_gain_figures_under_lg(low_blocks, capsys):
    # The model's own records against themselves: every error is zero, and the input is KNOWN_LOW's
    bench = load_bench()
    bench.small_signal_figures(low_blocks, low_blocks, bench.prefixed("lg_"))
    figures = printed(capsys)
    assert all(name.startswith("lg_") for name in figures)
    for frequency in ("100mhz", "1ghz"):
        assert figures[f"lg_source_gain_error_{frequency}_db"] == 0
        assert figures[f"lg_s11_error_{frequency}_db"] == 0
    zin = complex(fit.input_impedance(KNOWN_LOW, 1e9))
    assert figures["lg_s11_1ghz_db"] == pytest.approx(20 * math.log10(abs((zin - 100) / (zin + 100))), abs=1e-4)
    rin, _ = fit.parallel_input(complex(fit.input_impedance(KNOWN_LOW, fit.SPOT_HZ)))
    assert figures["lg_rin_500mhz_ohm"] == pytest.approx(rin, rel=1e-5)

    # The fit's own figures carry the same names under the prefix
    fit.print_fit(fit.Fit(KNOWN, 0.0, 0.0, 0.0, 0.0))
    high = printed(capsys)
    fit.print_fit(fit.Fit(KNOWN_LOW, 0.0, 0.0, 0.0, 0.0), prefix="lg_")
    low = printed(capsys)
    assert sorted(low) == sorted(f"lg_{name}" for name in high)
    assert low["lg_rin_ohm"] == 75 and high["rin_ohm"] == 90


def test_bench_sets_each_mode_in_its_decks():
    bench = load_bench()
    assert bench.deck_values("block_ac.sp", fit.LOW_GAIN) == {"lg": 1}
    assert bench.deck_values("block_twotone.sp", fit.LOW_GAIN) == {"lg": 1, "ptone": -20}
    assert bench.deck_values("block_compression.sp", fit.HIGH_GAIN) == {"lg": 0, "mild": -10, "deep": -4, "held": -14}
    text = bench.command_deck(ROOT / "model" / "block_compression.sp", "title", "header.spice", ["cells.spice"])
    text = bench.set_parameters(text, bench.deck_values("block_compression.sp", fit.LOW_GAIN))
    for line in (".param lg=1", ".param mild=-8", ".param deep=-2", ".param held=-12", ".param step=0"):
        assert f"\n{line}\n" in text


def test_garbled_record_fails(blocks, tmp_path):
    copy_blocks(blocks, tmp_path)
    path = tmp_path / "block_ac.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit.fit_folder(tmp_path)


def test_spot_outside_a_record_fails():
    with pytest.raises(MeasureError, match="no point at 500 MHz"):
        fit.at_spot(np.array([100e6, 1e9]), np.array([1.0, 2.0]))
    with pytest.raises(MeasureError, match="misses 500 MHz"):
        fit.spot_noise_figure(np.array([1e6, 100e6]), np.array([3.0, 4.0]))


@pytest.mark.parametrize("lg, known", [(0, KNOWN), (1, KNOWN_LOW)])
def test_verilog_a_model_follows_the_fit_equations(tmp_path, lg, known):
    # Compile the model and compare its ngspice response with the equations of the fit, the mode picked
    # by a later .param lg as a bench sets it
    print(f"model: compiling model/lna.va for lg={lg}")
    subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(tmp_path / "lna.osdi")], check=True,
                   capture_output=True)
    (tmp_path / "card.spice").write_text(fit.model_card(KNOWN, KNOWN_LOW))
    (tmp_path / "check.sp").write_text(f"""model check
.control
pre_osdi lna.osdi
.endc
.include card.spice
.param lg=0
nlna inp inn outp outn lna_fit
{FIXTURE}
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k noisy=0
.param lg={lg}
.control
ac lin 3 10e6 2e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let zin = (v(inp) - v(inn)) / (-i(vsp))
print gain zin
noise v(outp,outn) vsp lin 2 20e6 500e6 1
setplot noise1
let nf = 10 * log10(onoise_spectrum^2 / (onoise_rsp^2 + onoise_rsn^2))
print nf[0] nf[1]
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = {}
    for line in done.stdout.splitlines():
        fields = line.replace(",", " ").split()
        if len(fields) >= 2 and fields[0].isdigit():
            rows.setdefault(int(fields[0]), []).append([float(value) for value in fields[1:]])
    frequency = np.array([10e6, 1005e6, 2e9])
    gain = fit.loaded_gain(known, frequency)
    zin = fit.input_impedance(known, frequency)
    # Read the two tables, gain then input impedance, printed to six digits
    for index in range(3):
        gain_row, zin_row = rows[index]
        assert gain_row[0] == pytest.approx(frequency[index], rel=1e-6)
        assert complex(gain_row[1], gain_row[2]) == pytest.approx(gain[index], rel=1e-5)
        assert complex(zin_row[1], zin_row[2]) == pytest.approx(zin[index], rel=1e-5)

    # Compare the noise figure, where the low-frequency term leads and at the spot, at the run's own 300.15 K
    nf = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("nf[")]
    excess = 10 ** (fit.noise_figure_db(known, np.array([20e6, 500e6])) / 10) - 1
    assert nf == pytest.approx(10 * np.log10(1 + excess * 290 / 300.15), abs=1e-3)
    assert nf[0] - nf[1] > 1


def test_verilog_a_model_compresses_as_the_fit_equations(tmp_path):
    # Drive the compiled model with one strong tone and compare the settled pins and load with the fit's balance
    print("model: compiling model/lna.va")
    subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(tmp_path / "lna.osdi")], check=True,
                   capture_output=True)
    (tmp_path / "card.spice").write_text(fit.model_card(KNOWN, KNOWN_LOW))
    pin_dbm = -6
    amplitude = fit.emf_amplitude(pin_dbm) / 2
    fixture = FIXTURE.replace("vsp sp 0 dc 0 ac 0.5", f"vsp sp 0 dc 0 sin(0 {amplitude:.6g} 500e6)")
    fixture = fixture.replace("vsn sn 0 dc 0 ac 0.5 180", f"vsn sn 0 dc 0 sin(0 {-amplitude:.6g} 500e6)")
    (tmp_path / "tone.sp").write_text(f"""model tone
.control
pre_osdi lna.osdi
.endc
.include card.spice
.param lg=0
nlna inp inn outp outn lna_fit
{fixture}
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k
.control
set wr_singlescale
set wr_vecnames
tran 10p 1.3u 1.2u 10p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    from measure.records import read_record

    record = read_record(tmp_path / "tone.txt", required=("vin", "vout"))
    assert fit.tone_amplitude(record, name="vin") == pytest.approx(fit.pin_amplitude(KNOWN, pin_dbm), rel=0.005)
    measured = fit.tone_amplitude(record)
    assert measured == pytest.approx(fit.output_amplitude(KNOWN, pin_dbm), rel=0.01)
    assert measured < 0.8 * fit.output_amplitude(replace(KNOWN, vgain_env=1e6), pin_dbm)


def test_two_tone_of_the_model_against_the_cubic_formula():
    # With no envelope and a weak tanh, the model's own two-tone IIP3 is the cubic's, at either pair of tones
    weak = replace(KNOWN, g3=-0.5, vgain_env=1e6, vin_env=1e6)
    assert fit.two_tone_iip3(weak) == pytest.approx(fit.iip3_dbm(weak), abs=0.02)
    assert fit.two_tone_iip3(weak, tones=fit.HELD_OUT_TONES_HZ) == pytest.approx(
        fit.iip3_dbm(weak, fit.HELD_OUT_TONES_HZ[0]), abs=0.02)
    # The envelope's beat adds IM3, and the refitted cubic gives the target back
    target = fit.iip3_dbm(KNOWN)
    assert fit.two_tone_iip3(KNOWN) < target - 0.1
    g3 = fit.refit_g3(KNOWN, target)
    assert KNOWN.g3 < g3 < 0
    assert fit.two_tone_iip3(replace(KNOWN, g3=g3)) == pytest.approx(target, abs=0.01)
    with pytest.raises(MeasureError, match="whole multiples"):
        fit.two_tone_iip3(KNOWN, tones=(300e6, 307e6))
