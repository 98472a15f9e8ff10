#!/usr/bin/env python3
"""LNA model fit"""

import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass, fields, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import figure as print_figure, progress, run_post  # noqa: E402
from measure.compression import FIXTURE_FARAD, SOURCE_OHM, emf_amplitude  # noqa: E402
from measure.noise import REFERENCE_KELVIN  # noqa: E402
from measure.records import MeasureError, check_time, read_record  # noqa: E402
from measure.sine import LEAST_AMPLITUDE, end_window, fit_sine  # noqa: E402
from measure.spectrum import measure_level  # noqa: E402

BOLTZMANN = 1.380649e-23
LOAD_OHM = 20e3
LOAD_FARAD = 250e-15  # the mixer's 500 fF a side, seen differentially
SPOT_HZ = 500e6
RESPONSE_BAND_HZ = (10e6, 3e9)
# The gain's fit starts lower, because the low-gain response is too flat above 10 MHz to place its lower edge
GAIN_BAND_HZ = (1e6, 3e9)
NOISE_BAND_HZ = (10e6, 3e9)
NOISE_SLOPES = np.arange(0.5, 3.0001, 0.02)
IN_BAND_HZ = (100e6, 1e9)
OUT_OF_BAND_WEIGHT = 0.3
# Points within this factor of a held-out frequency are left out of every frequency fit
HELD_OUT_HZ = (100e6, 1e9)
HELD_OUT_SPAN = 1.25
SPOT_WEIGHT = 10
TONES_HZ = (300e6, 310e6)
TWO_TONE_WINDOW = 200e-9
COMPRESSION_HZ = 500e6
HELD_OUT_TONES_HZ = (900e6, 910e6)
COMPRESSION_WINDOW = 40e-9
GAIN_FLOORS = np.arange(0.0, 0.9501, 0.005)
# Windows in which the envelope's time constant is read off the start of the -10 dBm record
ENVELOPE_WINDOW = 10e-9
ENVELOPE_START = 20e-9
# Least fall of the gain that counts as settling, in dB
SETTLING_DB = 0.01
PERIOD_POINTS = 2000
FIT_PASSES = 3
# Harmonic balance of the pins: damping of each update, and the largest change of a converged solution
BALANCE_DAMPING = 0.7
BALANCE_TOLERANCE = 1e-10
BALANCE_PASSES = 400


@dataclass(frozen=True)
class Mode:
    """A gain mode: the low_gain pin's level, and the levels of the fit's tones and of the held-out tone."""
    name: str
    lg: int
    prefix: str
    compression_dbm: tuple
    held_out_dbm: float
    two_tone_dbm: float

    @property
    def folder(self):
        return self.name.replace(" ", "_")


# Low gain takes each single tone 2 dB higher, and its two tones 10 dB higher, so that its IM3 stands
# well above the numerical floor
HIGH_GAIN = Mode("high gain", 0, "", (-10, -4), -14, -30)
LOW_GAIN = Mode("low gain", 1, "lg_", (-8, -2), -12, -20)
MODES = (HIGH_GAIN, LOW_GAIN)
TWO_TONE_DBM = HIGH_GAIN.two_tone_dbm
COMPRESSION_DBM = HIGH_GAIN.compression_dbm
HELD_OUT_DBM = HIGH_GAIN.held_out_dbm


@dataclass
class Parameters:
    rin: float = 100.0
    cin: float = 0.0
    c_high: float = 0.0
    r_high: float = 1.0
    l_low: float = 1e3
    r_low: float = 1e12
    tau_env: float = 100e-9
    vin_env: float = 1e3
    vgain_env: float = 1e3
    gain_floor: float = 0.0
    gain: float = 1.0
    f_low: float = 1.0
    f_high: float = 1e12
    f_high2: float = 1e12
    f_zero: float = 1e15
    g3: float = 0.0
    vn: float = 0.0
    f_noise: float = 0.0
    noise_slope: float = 2.0
    vno: float = 0.0
    rout: float = 1.0
    lout: float = 0.0
    rout_high: float = 1e9


# Model equations, as lna.va has them
def laplace(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


def input_admittance(parameters, frequency):
    """Small-signal differential input admittance: rin, cin, c_high in series with r_high, l_low with r_low."""
    s = laplace(frequency)
    high = s * parameters.c_high / (1 + s * parameters.c_high * parameters.r_high)
    return 1 / parameters.rin + s * parameters.cin + high + 1 / (parameters.r_low + s * parameters.l_low)


def input_impedance(parameters, frequency):
    return 1 / input_admittance(parameters, frequency)


def input_conductance(parameters, envelope):
    """Conductance of the input's resistive part, lowered as the bias follows the signal's mean square."""
    return 1 / parameters.rin / (1 + envelope / parameters.vin_env**2)


def gain_scale(parameters, envelope):
    """Fraction of the small-signal gain left at a mean-square pin voltage, falling towards gain_floor."""
    return parameters.gain_floor + (1 - parameters.gain_floor) / (1 + envelope / parameters.vgain_env**2)


def open_gain(parameters, frequency):
    s = laplace(frequency)
    high_pass = (s / (2 * math.pi * parameters.f_low)) / (1 + s / (2 * math.pi * parameters.f_low))
    low_pass = 1 / (1 + s / (2 * math.pi * parameters.f_high)) / (1 + s / (2 * math.pi * parameters.f_high2))
    return parameters.gain * high_pass * low_pass * (1 + s / (2 * math.pi * parameters.f_zero))


def output_impedance(parameters, frequency):
    coil = laplace(frequency) * parameters.lout
    return parameters.rout + coil * parameters.rout_high / (coil + parameters.rout_high)


def load_impedance(frequency):
    return 1 / (1 / LOAD_OHM + laplace(frequency) * LOAD_FARAD)


def loaded_gain(parameters, frequency):
    load = load_impedance(frequency)
    return open_gain(parameters, frequency) * load / (load + output_impedance(parameters, frequency))


def source_impedance(frequency):
    return SOURCE_OHM + 1 / (laplace(frequency) * FIXTURE_FARAD)


def source_division(parameters, frequency):
    """Pin voltage over the source's open-circuit voltage."""
    zin = input_impedance(parameters, frequency)
    return zin / (zin + source_impedance(frequency))


def noise_factor_scale(parameters, frequency):
    """Noise factor minus one per unit of input-referred noise power."""
    return 1 / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM * np.abs(source_division(parameters, frequency)) ** 2)


def input_noise(parameters, frequency):
    """Input-referred noise power density at the pins."""
    ratio = parameters.f_noise / np.asarray(frequency, dtype=float)
    return parameters.vn**2 * (1 + ratio**parameters.noise_slope)


def noise_figure_db(parameters, frequency):
    excess = input_noise(parameters, frequency) + parameters.vno**2 / np.abs(open_gain(parameters, frequency)) ** 2
    return 10 * np.log10(1 + excess * noise_factor_scale(parameters, frequency))


def iip3_dbm(parameters, frequency=TONES_HZ[0]):
    """Available power per tone at which the extrapolated IM3 meets the fundamental."""
    if parameters.g3 == 0:
        return math.inf
    pin_amplitude_squared = 4 / (3 * abs(parameters.g3))
    emf_amplitude_squared = pin_amplitude_squared / abs(complex(source_division(parameters, frequency))) ** 2
    return 10 * math.log10(emf_amplitude_squared / (8 * SOURCE_OHM) / 1e-3)


def envelope(parameters, values, base_hz):
    """Mean square of a periodic waveform, low-passed with tau_env."""
    frequency = base_hz * np.arange(len(values) // 2 + 1)
    spectrum = np.fft.rfft(np.asarray(values) ** 2) / (1 + laplace(frequency) * parameters.tau_env)
    return np.fft.irfft(spectrum, len(values))


def source_admittance(frequency):
    """Admittance of the source and fixture, zero at DC where the fixture's capacitors block."""
    s = laplace(frequency)
    return s * FIXTURE_FARAD / (1 + s * FIXTURE_FARAD * SOURCE_OHM)


def balance_pins(parameters, emf, base_hz):
    """Pin voltage over one period of base_hz, from the source's open-circuit voltage sampled over it.

    Harmonic balance: the linear part of the input is solved bin by bin, and the change of the input
    conductance with the envelope is taken from the last waveform, with damping.
    """
    emf = np.asarray(emf, dtype=float)
    frequency = base_hz * np.arange(len(emf) // 2 + 1)
    source = source_admittance(frequency)
    total = source + input_admittance(parameters, frequency)
    drive = np.fft.rfft(emf) * source
    pins = np.fft.irfft(drive / total, len(emf))
    for _ in range(BALANCE_PASSES):
        bent = (input_conductance(parameters, envelope(parameters, pins, base_hz)) - 1 / parameters.rin) * pins
        update = np.fft.irfft((drive - np.fft.rfft(bent)) / total, len(emf))
        change = float(np.max(np.abs(update - pins)))
        pins = pins + BALANCE_DAMPING * (update - pins)
        if change <= BALANCE_TOLERANCE * max(float(np.max(np.abs(emf))), 1e-30):
            return pins
    raise MeasureError(f"the pins' harmonic balance did not converge in {BALANCE_PASSES} passes")


def tone_angle(points=PERIOD_POINTS):
    return (np.arange(points) + 0.5) * 2 * math.pi / points


def harmonic(values, angle, order):
    """Complex amplitude of one harmonic of a periodic waveform sampled at angle."""
    return 2 * complex(np.mean(values * np.exp(-1j * order * angle)))


def pin_amplitude(parameters, pin_dbm, frequency=COMPRESSION_HZ):
    """Amplitude of the pins' fundamental for one tone of an available power in dBm."""
    angle = tone_angle()
    pins = balance_pins(parameters, emf_amplitude(pin_dbm) * np.cos(angle), frequency)
    return abs(harmonic(pins, angle, 1))


def compress_input(parameters, vin):
    """Compress as a tanh whose cubic term is g3, or expand as the bare cubic."""
    if parameters.g3 < 0:
        vsat = math.sqrt(-1 / (3 * parameters.g3))
        return vsat * np.tanh(vin / vsat)
    return vin + parameters.g3 * vin**3


def load_from_pins(parameters, pin, frequency=COMPRESSION_HZ):
    """Amplitude of one settled tone at the mixer load for a pin amplitude, as a describing function.

    The envelope's ripple at twice the tone is left out, because tau_env spans many periods.
    """
    angle = tone_angle()
    gain = abs(complex(open_gain(parameters, frequency))) * gain_scale(parameters, pin**2 / 2)
    load = load_impedance(frequency)
    divider = abs(complex(load / (load + output_impedance(parameters, frequency))))
    return abs(harmonic(compress_input(parameters, pin * np.cos(angle)), angle, 1)) * gain * divider


def output_amplitude(parameters, pin_dbm, frequency=COMPRESSION_HZ):
    """Amplitude of one tone at the mixer load for an available power in dBm."""
    return load_from_pins(parameters, pin_amplitude(parameters, pin_dbm, frequency), frequency)


# Fits
def at_spot(frequency, values, spot=SPOT_HZ):
    """A record's value at the spot frequency, which must be one of its points."""
    index = int(np.argmin(np.abs(np.asarray(frequency) - spot)))
    if abs(frequency[index] - spot) > 1e-6 * spot:
        raise MeasureError(f"no point at {spot / 1e6:g} MHz (nearest {frequency[index] / 1e6:g} MHz)")
    return values[index]


def held_out(frequency, held=HELD_OUT_HZ, span=HELD_OUT_SPAN):
    """True at the points of a sweep that no frequency fit may use."""
    frequency = np.asarray(frequency, dtype=float)
    near = np.zeros(frequency.shape, dtype=bool)
    for point in held:
        near |= (frequency > point / span) & (frequency < point * span)
    return near


# Least values of rin, cin, c_high, r_high, l_low and r_low that a fit returns
INPUT_FLOORS = (1e-3, 1e-18, 1e-18, 1e-3, 1e-15, 1e-3)


def fit_input(frequency, zin, band=RESPONSE_BAND_HZ):
    """Input network that best matches the admittance across the band, the held-out points left out."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(zin)
    used = (frequency >= band[0]) & (frequency <= band[1]) & ~held_out(frequency)
    if np.count_nonzero(used) < 12:
        raise MeasureError(f"only {np.count_nonzero(used)} input points between {band[0] / 1e6:g} and "
                           f"{band[1] / 1e6:g} MHz outside the held-out points")
    points, target = frequency[used], admittance[used]
    if np.any(target.real <= 0):
        worst = points[int(np.argmin(target.real))]
        raise MeasureError(f"input conductance is not positive at {worst / 1e6:g} MHz")
    weight = np.where((points >= IN_BAND_HZ[0]) & (points <= IN_BAND_HZ[1]), 1.0, OUT_OF_BAND_WEIGHT)

    def residual(logs):
        rin, cin, c_high, r_high, l_low, r_low = np.exp(logs)
        trial = Parameters(rin=rin, cin=cin, c_high=c_high, r_high=r_high, l_low=l_low, r_low=r_low)
        miss = weight * (input_admittance(trial, points) - target) / np.abs(target)
        return np.concatenate([miss.real, miss.imag])

    # Start from the parallel network at the middle point, a fifth of its conductance at each end
    middle = target[int(np.argmin(np.abs(np.log(points / SPOT_HZ))))]
    conductance = middle.real
    capacitance = max(middle.imag, 1e-6 * conductance) / (2 * math.pi * SPOT_HZ)
    start = np.log([1 / conductance, capacitance / 2, capacitance / 2, 0.2 / (2 * math.pi * band[1] * capacitance),
                    5 / (conductance * 2 * math.pi * points[0]), 5 / conductance])
    logs, _ = levenberg_marquardt(residual, start, iterations=300)

    # Keep every element above a floor, because a branch the data do not need can run to zero or overflow,
    # and the model takes only positive values
    return tuple(float(value) for value in np.maximum(np.exp(np.clip(logs, -700, 700)), INPUT_FLOORS))


def parallel_input(zin, spot=SPOT_HZ):
    """Parallel resistance and capacitance of an input impedance at one frequency."""
    admittance = 1 / complex(zin)
    if admittance.real <= 0:
        raise MeasureError(f"input conductance {admittance.real:.3g} S at {spot / 1e6:g} MHz is not positive")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * spot)


def levenberg_marquardt(residual, start, iterations=100, step=1e-6):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    values = np.asarray(start, dtype=float)
    error = residual(values)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.column_stack([(residual(values + delta) - error) / step for delta in np.eye(len(values)) * step])
        normal = jacobian.T @ jacobian
        try:
            trial = values - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ error)
            trial_error = residual(trial)
        except np.linalg.LinAlgError:
            trial_error = None

        # Take a step only where it lowers the error, and damp harder after a singular one
        if trial_error is not None and np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
            values, error, damping = trial, trial_error, damping / 3
        else:
            damping *= 10
    return values, error


def fit_output(frequency, zout, band=RESPONSE_BAND_HZ, spot=SPOT_HZ):
    """Output resistance, inductance and the resistance across it, held closest at the spot."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1]) & ~held_out(frequency)
    points, target = frequency[inside], np.asarray(zout)[inside]
    if len(points) < 8 or np.any(target.real <= 0):
        raise MeasureError(f"the output impedance from {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz is missing or not resistive")
    weight = np.where(np.abs(points - spot) <= 1e-6 * spot, SPOT_WEIGHT, 1.0)

    def residual(logs):
        rout, lout, rout_high = np.exp(logs)
        trial = Parameters(rout=rout, lout=lout, rout_high=rout_high)
        miss = weight * (output_impedance(trial, points) - target) / np.abs(target)
        return np.concatenate([miss.real, miss.imag])

    low = target[0].real
    start = np.log([low, max(target.imag.max(), 1.0) / (2 * math.pi * spot), max(np.max(target.real) - low, 1.0)])
    logs, _ = levenberg_marquardt(residual, start)
    rout, lout, rout_high = np.exp(logs)
    return float(rout), float(lout), float(rout_high)


def band_edges(frequency, magnitude_db):
    """Frequencies where the response first rises through and last falls through 3 dB below its peak.

    A response still within 3 dB at the sweep's first point, as the low-gain one is at ss_hot, gives that
    point as its lower edge, which the fit needs only as a start.
    """
    edge = np.max(magnitude_db) - 3
    above = np.flatnonzero(magnitude_db >= edge)
    if len(above) == 0 or above[-1] == len(frequency) - 1:
        raise MeasureError("the response has no 3 dB edge inside the sweep above its peak")
    return frequency[above[0]], frequency[above[-1]]


def fit_response(frequency, gain_values, band=GAIN_BAND_HZ):
    """Gain, the two band edges, the pole and the zero above the band that best match a response in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(gain_values))
    f_low, f_high = band_edges(frequency, magnitude_db)
    inside = (frequency >= band[0]) & (frequency <= band[1]) & ~held_out(frequency)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"only {np.count_nonzero(inside)} points between {band[0] / 1e6:g} and {band[1] / 1e6:g} MHz")
    points = frequency[inside]
    target = magnitude_db[inside]
    weight = np.where((points >= IN_BAND_HZ[0]) & (points <= IN_BAND_HZ[1]), 1.0, OUT_OF_BAND_WEIGHT)

    # Fit the logarithms of gain and lower edge, and the spot over each frequency above the band, so that a
    # pole or zero that the response does not need can pass to zero rather than overflow. The zero starts at
    # 5 GHz, because the magnitude is even in each fraction and does not move from zero
    def residual(values):
        gain, f_low = np.exp(values[:2])
        s = laplace(points) / (2 * math.pi * SPOT_HZ)
        high_pass = Parameters(gain=gain, f_low=f_low, f_high=math.inf, f_high2=math.inf, f_zero=math.inf)
        shape = (1 + s * values[4]) / (1 + s * values[2]) / (1 + s * values[3])
        return weight * (20 * np.log10(np.abs(open_gain(high_pass, points) * shape)) - target)

    start = [math.log(10 ** (np.max(magnitude_db) / 20)), math.log(f_low), SPOT_HZ / f_high, SPOT_HZ / (4 * f_high),
             SPOT_HZ / 5e9]
    values, error = levenberg_marquardt(residual, start, iterations=300)
    gain, f_low = np.exp(values[:2])
    f_high, f_high2, f_zero = (min(SPOT_HZ / max(abs(value), 1e-30), Parameters.f_zero) for value in values[2:])
    if f_high2 < f_high:
        f_high, f_high2 = f_high2, f_high
    rms = math.sqrt(np.mean((error / weight) ** 2))
    return float(gain), float(f_low), float(f_high), float(f_high2), float(f_zero), rms


def spot_noise_figure(frequency, nf_db, spot=SPOT_HZ):
    """Noise figure at the spot, interpolated in log frequency inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= spot <= frequency[-1]:
        raise MeasureError(f"the noise sweep from {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz misses {spot / 1e6:g} MHz")
    return float(np.interp(math.log(spot), np.log(frequency), np.asarray(nf_db, dtype=float)))


def fit_noise(parameters, frequency, nf_db, band=NOISE_BAND_HZ, spot=SPOT_HZ):
    """White and low-frequency input noise and output noise that give the spot figure and the band's shape."""
    frequency = np.asarray(frequency, dtype=float)
    nf_db = np.asarray(nf_db, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"only {np.count_nonzero(inside)} noise points between {band[0] / 1e6:g} and {band[1] / 1e6:g} MHz")

    # Refer the excess noise to the pins, where it is white + low (spot/f)^k + output |A(spot)/A(f)|^2
    def referred(points, figure_db):
        return (10 ** (figure_db / 10) - 1) / noise_factor_scale(parameters, points)

    spot_figure = spot_noise_figure(frequency, nf_db, spot)
    spot_excess = float(referred(spot, spot_figure))
    if spot_excess <= 0:
        raise MeasureError(f"noise figure {spot_figure:.3g} dB at {spot / 1e6:g} MHz leaves no excess noise")
    points = frequency[inside]
    excess = referred(points, nf_db[inside])
    weight = 1 / excess
    spot_gain = abs(complex(open_gain(parameters, spot)))
    output_shape = (spot_gain / np.abs(open_gain(parameters, points))) ** 2 - 1

    # Hold the spot, and fit the other two terms, each at least zero and together short of the spot, to the
    # relative error at each slope
    best = None
    for slope in NOISE_SLOPES:
        shapes = np.column_stack([(spot / points) ** slope - 1, output_shape])
        terms = np.zeros(2)
        for kept in ([0, 1], [0], [1]):
            solution, *_ = np.linalg.lstsq(shapes[:, kept] * weight[:, None], (excess - spot_excess) * weight, rcond=None)
            if np.all(solution >= 0) and np.sum(solution) < spot_excess:
                terms[kept] = solution
                break
        miss = float(np.sum((weight * (spot_excess + shapes @ terms - excess)) ** 2))
        if best is None or miss < best[0]:
            best = (miss, slope, terms)
    _, slope, (low, output) = best
    white = spot_excess - low - output
    if white <= 0:
        raise MeasureError(f"the noise fit leaves no white input noise at {spot / 1e6:g} MHz")
    corner = spot * (low / white) ** (1 / slope)
    return math.sqrt(white), corner, float(slope), math.sqrt(output) * spot_gain, spot_figure


def input_key(parameters):
    """The parameters that the pins depend on."""
    return tuple(getattr(parameters, name) for name in ("rin", "cin", "c_high", "r_high", "l_low", "r_low",
                                                         "tau_env", "vin_env"))


@lru_cache(maxsize=64)
def two_tone_band(key, pin_dbm, tones, gain, vgain_env, gain_floor):
    """Pins, and the gain that the envelope leaves, over one beat of two tones; they do not depend on the cubics."""
    parameters = Parameters(**dict(zip(("rin", "cin", "c_high", "r_high", "l_low", "r_low", "tau_env", "vin_env"),
                                       key)), vgain_env=vgain_env, gain_floor=gain_floor)
    spacing = tones[1] - tones[0]
    lower = round(tones[0] / spacing)
    angle = tone_angle(max(PERIOD_POINTS * 4, 16 * (lower + 1)))
    emf = emf_amplitude(pin_dbm) * (np.cos(lower * angle) + np.cos((lower + 1) * angle))
    pins = balance_pins(parameters, emf, spacing)
    return angle, lower, pins, gain * gain_scale(parameters, envelope(parameters, pins, spacing))


def two_tone_iip3(parameters, pin_dbm=TWO_TONE_DBM, tones=TONES_HZ):
    """IIP3 of the model at one level per tone, from the weaker fundamental and the stronger IM3 product as the
    two-tone benches read them, the pins balanced over the beat."""
    spacing = tones[1] - tones[0]
    lower = round(tones[0] / spacing)
    if spacing <= 0 or abs(lower * spacing - tones[0]) > 1e-6 * spacing:
        raise MeasureError(f"tones {tones[0] / 1e6:g} and {tones[1] / 1e6:g} MHz are not whole multiples of their spacing")
    gain = abs(complex(open_gain(parameters, tones[0])))
    angle, lower, pins, band_gain = two_tone_band(input_key(parameters), pin_dbm, tuple(tones), gain,
                                                  parameters.vgain_env, parameters.gain_floor)
    vout = band_gain * compress_input(parameters, pins)
    fund = min(abs(harmonic(vout, angle, order)) for order in (lower, lower + 1))
    im3 = max(abs(harmonic(vout, angle, order)) for order in (lower - 1, lower + 2))
    if im3 <= 1e-12 * fund:
        return math.inf
    return pin_dbm + 20 * math.log10(fund / im3) / 2


def refit_g3(parameters, iip3, pin_dbm=TWO_TONE_DBM):
    """The input's cubic term that, with the envelope, gives the measured IIP3; zero where the envelope alone gives less."""
    if two_tone_iip3(replace(parameters, g3=0.0), pin_dbm) <= iip3:
        return 0.0
    low, high = 4 * min(parameters.g3, fit_g3(parameters, iip3)), 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if two_tone_iip3(replace(parameters, g3=middle), pin_dbm) < iip3 else (low, middle)
    return (low + high) / 2


def fit_g3(parameters, iip3, frequency=TONES_HZ[0]):
    """Third-order coefficient of the pin voltage, compressive, from the IIP3 in dBm."""
    emf_amplitude_squared = 8 * SOURCE_OHM * 1e-3 * 10 ** (iip3 / 10)
    pin_amplitude_squared = emf_amplitude_squared * abs(complex(source_division(parameters, frequency))) ** 2
    return -4 / (3 * pin_amplitude_squared)


def settling_time(moments, gain_db, window=ENVELOPE_WINDOW):
    """Time constant of a gain in dB that falls as a constant plus one decaying exponential of free size."""
    moments, gain_db = np.asarray(moments, dtype=float), np.asarray(gain_db, dtype=float)
    if gain_db[0] - gain_db[-1] < SETTLING_DB:
        raise MeasureError(f"the gain does not fall as the tone settles ({gain_db[0]:.3f} dB to {gain_db[-1]:.3f} dB)")

    # Search the time in log; the constant and the step follow by least squares at each
    def miss(log_tau):
        basis = np.column_stack([np.ones(len(moments)), np.exp(-moments / math.exp(log_tau))])
        solution, *_ = np.linalg.lstsq(basis, gain_db, rcond=None)
        return float(np.sum((basis @ solution - gain_db) ** 2))

    low, high = math.log(window / 10), math.log(moments[-1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(50):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        low, high = (low, right) if miss(left) < miss(right) else (left, high)
    tau = math.exp((low + high) / 2)
    if not window / 2 < tau < moments[-1] / 2:
        raise MeasureError(f"the gain settles with {tau * 1e9:.3g} ns, outside the record's reach")
    return tau


def record_settling(record, frequency=COMPRESSION_HZ, window=ENVELOPE_WINDOW, start=ENVELOPE_START):
    """Settling time of the pins-to-load gain of a record whose tone starts at zero."""
    time = check_time(record)
    stops = np.arange(start + window, time[-1] + 1e-15, window)
    if len(stops) < 10:
        raise MeasureError(f"{record.path}: {len(stops)} windows of {window * 1e9:g} ns, too few to follow the gain")
    gain_db = []
    for stop in stops:
        pins = fit_sine(time, record.real("vin"), frequency, stop - window, stop)[0]
        load = fit_sine(time, record.real("vout"), frequency, stop - window, stop)[0]
        if min(pins, load) < LEAST_AMPLITUDE:
            raise MeasureError(f"{record.path}: no {frequency / 1e6:g} MHz tone before {stop * 1e9:g} ns")
        gain_db.append(20 * math.log10(load / pins))
    try:
        return settling_time(stops - window / 2, gain_db, window)
    except MeasureError as error:
        raise MeasureError(f"{record.path}: {error}") from None


def model_start(parameters, pin_dbm, stop, frequency=COMPRESSION_HZ, step=0.5e-9):
    """Pins and pins-to-load gain in dB of the model as a tone starts at zero, the envelope stepped as a lag.

    Each step holds the envelope still over a period, which tau_env, many periods long, allows.
    """
    source = complex(source_admittance(frequency))
    linear = complex(input_admittance(parameters, frequency)) - 1 / parameters.rin
    loaded = abs(complex(loaded_gain(parameters, frequency)))
    emf = emf_amplitude(pin_dbm)
    angle = tone_angle()
    moments = np.arange(0, stop + step / 2, step)
    decay = math.exp(-step / parameters.tau_env)
    mean_square, ratios, gains = 0.0, [], []
    for _ in moments:
        ratio = source / (source + linear + float(input_conductance(parameters, mean_square)))
        pins = emf * abs(ratio)
        band = loaded * gain_scale(parameters, mean_square) * compress_input(parameters, pins * np.cos(angle))
        ratios.append(ratio)
        gains.append(abs(harmonic(band, angle, 1)) / pins)
        mean_square = pins**2 / 2 + (mean_square - pins**2 / 2) * decay
    return moments, np.array(ratios), np.array(gains)


def fit_envelope_time(record, parameters, pin_dbm=COMPRESSION_DBM[0], window=ENVELOPE_WINDOW,
                      start=ENVELOPE_START, passes=3):
    """tau_env that makes the model's gain settle as the record's of a tone at pin_dbm does, both read as one
    exponential."""
    target = record_settling(record, window=window, start=start)
    stop = float(check_time(record)[-1])
    tau = target
    for _ in range(passes):
        moments, _, gains = model_start(replace(parameters, tau_env=tau), pin_dbm, stop)
        stops = np.arange(start + window, stop + 1e-15, window)
        gain_db = 20 * np.log10(np.interp(stops - window / 2, moments, gains))
        tau *= target / settling_time(stops - window / 2, gain_db, window)
    return tau


def fit_input_envelope(parameters, levels):
    """Envelope scale of the input conductance that best gives the pin amplitudes of (pin_dbm, amplitude) levels."""
    if len(levels) < 1 or min(level[1] for level in levels) <= 0:
        raise MeasureError(f"levels with a tone at the pins are needed, got {levels}")
    pin_dbm, pins = max(levels)
    linear = pin_amplitude(replace(parameters, vin_env=1e6), pin_dbm)
    if pins <= linear:
        raise MeasureError(f"the pins hold {pins:.3g} V at {pin_dbm:g} dBm, no more than the linear input gives "
                           f"({linear:.3g} V)")

    def miss(log_scale):
        trial = replace(parameters, vin_env=math.exp(log_scale))
        return sum(math.log(pin_amplitude(trial, level_dbm) / amplitude) ** 2 for level_dbm, amplitude in levels)

    # Golden-section search in log, over four decades
    low, high = math.log(1e-3), math.log(10.0)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(50):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        low, high = (low, right) if miss(left) < miss(right) else (left, high)
    return math.exp((low + high) / 2)


def fit_gain_envelope(parameters, levels):
    """Envelope scale and floor of the gain that give the pins-to-load gain of two levels, from (pin_dbm, pins, load)."""
    (mild_dbm, mild_pins, mild), (deep_dbm, deep_pins, deep) = sorted(levels)
    if mild_dbm == deep_dbm or min(mild_pins, deep_pins, mild, deep) <= 0:
        raise MeasureError(f"two distinct levels with a tone are needed, got {levels}")
    steady = load_from_pins(replace(parameters, vgain_env=1e6), deep_pins)
    if deep >= steady:
        raise MeasureError(f"the load holds {deep:.3g} V at {deep_dbm:g} dBm, no less than the input's own compression gives")

    # Find the scale that meets the deep level at each floor, by bisection in log
    best = None
    for floor in GAIN_FLOORS:
        if load_from_pins(replace(parameters, vgain_env=1e-6, gain_floor=float(floor)), deep_pins) > deep:
            break
        low, high = math.log(1e-4), math.log(1e2)
        for _ in range(60):
            middle = (low + high) / 2
            trial = replace(parameters, vgain_env=math.exp(middle), gain_floor=float(floor))
            low, high = (middle, high) if load_from_pins(trial, deep_pins) < deep else (low, middle)
        trial = replace(parameters, vgain_env=math.exp((low + high) / 2), gain_floor=float(floor))
        miss = abs(math.log(load_from_pins(trial, mild_pins) / mild))
        if best is None or miss < best[0]:
            best = (miss, trial.vgain_env, trial.gain_floor)
    return best[1], best[2]


def tone_amplitude(record, frequency=COMPRESSION_HZ, window=COMPRESSION_WINDOW, name="vout"):
    """Amplitude of a vector at one frequency over whole periods at the record's end."""
    time = check_time(record)
    start, stop = end_window(time, frequency, window)
    amplitude = fit_sine(time, record.real(name), frequency, start, stop)[0]
    if amplitude < LEAST_AMPLITUDE:
        raise MeasureError(f"{record.path}: {name} holds no {frequency / 1e6:g} MHz tone ({amplitude:.3g} V)")
    return amplitude


COMPRESSION_RUNS = ("mild", "deep", "held")


def compression_file(run):
    """Record of one run of block_compression.sp: mild or deep, which the fit uses, or held, which it leaves out."""
    if run not in COMPRESSION_RUNS:
        raise MeasureError(f"no compression run '{run}'; the runs are {', '.join(COMPRESSION_RUNS)}")
    return f"block_compression_{run}.txt"


def compression_levels(mode):
    """(run, available power in dBm) of the single-tone runs of a mode."""
    return tuple(zip(COMPRESSION_RUNS, mode.compression_dbm + (mode.held_out_dbm,)))


def one_db_point(gain, low=-60.0, high=30.0):
    """Available power in dBm at which gain(pin_dbm) has fallen 1 dB from its value at low; inf if it never does."""
    small = gain(low)
    if gain(high) > small * 10 ** (-1 / 20):
        return math.inf
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain(middle) / small > 10 ** (-1 / 20) else (low, middle)
    return (low + high) / 2


def p1db_dbm(parameters, frequency=COMPRESSION_HZ):
    """Input 1 dB point of the load amplitude over the source's open-circuit amplitude."""
    return one_db_point(lambda pin_dbm: output_amplitude(parameters, pin_dbm, frequency) / emf_amplitude(pin_dbm))


def pins_p1db_dbm(parameters, frequency=COMPRESSION_HZ):
    """Input 1 dB point of the load amplitude over the pins' amplitude, in available power."""
    def gain(pin_dbm):
        pins = pin_amplitude(parameters, pin_dbm, frequency)
        return load_from_pins(parameters, pins, frequency) / pins
    return one_db_point(gain)


def tone_levels(folder, mode=HIGH_GAIN):
    """Pin and load amplitudes of the single-tone records that the fit uses, as (pin_dbm, pins, load)."""
    rows = []
    for run, pin_dbm in compression_levels(mode)[:2]:
        record = read_record(Path(folder) / compression_file(run), required=("vin", "vout"))
        rows.append((pin_dbm, tone_amplitude(record, name="vin"), tone_amplitude(record)))
    return rows


@dataclass
class Fit:
    parameters: Parameters
    gain_db: float
    nf_db: float
    iip3_dbm: float
    response_rms_db: float


def fit_small_signal(folder):
    """The linear parameters from the AC and noise records of one corner; the limits stay off."""
    folder = Path(folder)
    spot = read_record(folder / "block_spot.txt", required=("loaded", "zout"))
    sweep = read_record(folder / "block_ac.txt", required=("zin", "open", "zout"))
    noise = read_record(folder / "block_noise.txt", required=("nf_db",))

    rin, cin, c_high, r_high, l_low, r_low = fit_input(sweep.scale, sweep.complex("zin"))
    frequency = np.append(sweep.scale, spot.scale)
    order = np.argsort(frequency)
    rout, lout, rout_high = fit_output(frequency[order], np.append(sweep.complex("zout"), spot.complex("zout"))[order])
    gain, f_low, f_high, f_high2, f_zero, rms = fit_response(sweep.scale, sweep.complex("open"))
    parameters = Parameters(rin=rin, cin=cin, c_high=c_high, r_high=r_high, l_low=l_low, r_low=r_low, gain=gain,
                            f_low=f_low, f_high=f_high, f_high2=f_high2, f_zero=f_zero, rout=rout, lout=lout,
                            rout_high=rout_high)
    parameters.vn, parameters.f_noise, parameters.noise_slope, parameters.vno, nf = fit_noise(
        parameters, noise.scale, noise.real("nf_db"))
    loaded = 20 * math.log10(abs(at_spot(spot.scale, spot.complex("loaded"))))
    return Fit(parameters, loaded, nf, math.nan, rms)


def fit_folder(folder, mode=HIGH_GAIN):
    """Every parameter of one mode from the block records of one corner."""
    folder = Path(folder)
    fit = fit_small_signal(folder)
    parameters = fit.parameters
    tones = read_record(folder / "block_twotone.txt", required=("vout",))
    levels = tone_levels(folder, mode)

    # Fit the input's envelope scale to the pins, and start the envelope's time from the mild record's settling
    start = read_record(folder / compression_file("mild"), required=("vin", "vout"))
    parameters.tau_env = record_settling(start)
    parameters.vin_env = fit_input_envelope(parameters, [level[:2] for level in levels])

    # Fit the cubic alone, then the gain's envelope, the envelope's time and the cubic in turn, because each
    # moves the others
    iip3 = measure_level(check_time(tones), tones.real("vout"), mode.two_tone_dbm, TONES_HZ,
                         TWO_TONE_WINDOW).iip3_dbm
    parameters.g3 = fit_g3(parameters, iip3)
    for _ in range(FIT_PASSES):
        parameters.vgain_env, parameters.gain_floor = fit_gain_envelope(parameters, levels)
        parameters.tau_env = fit_envelope_time(start, parameters, mode.compression_dbm[0])
        parameters.g3 = refit_g3(parameters, iip3, mode.two_tone_dbm)
    return replace(fit, iip3_dbm=iip3)


# What the fit uses and what it leaves out, for the first lines of the card and the records
def fitted_points(mode):
    """The points that the fit of one mode uses and those that it leaves out, one line each."""
    levels = " and ".join(f"{level:g}" for level in mode.compression_dbm)
    return (
        f"{mode.name} (lg={mode.lg}) fitted: input admittance and output impedance from 10 MHz, and gain from the "
        f"pins from 1 MHz, to 3 GHz without {HELD_OUT_HZ[0] / HELD_OUT_SPAN / 1e6:g} to "
        f"{HELD_OUT_HZ[0] * HELD_OUT_SPAN / 1e6:g} MHz "
        f"and {HELD_OUT_HZ[1] / HELD_OUT_SPAN / 1e9:g} to {HELD_OUT_HZ[1] * HELD_OUT_SPAN / 1e9:g} GHz; loaded gain "
        f"at {SPOT_HZ / 1e6:g} MHz; noise figure from 10 MHz to 3 GHz; IIP3 at {TONES_HZ[0] / 1e6:g} and "
        f"{TONES_HZ[1] / 1e6:g} MHz, {mode.two_tone_dbm:g} dBm a tone; pins and load of a {COMPRESSION_HZ / 1e6:g} "
        f"MHz tone at {levels} dBm, and the start of the {mode.compression_dbm[0]:g} dBm one",
        f"{mode.name} (lg={mode.lg}) held out: {HELD_OUT_HZ[0] / 1e6:g} MHz and {HELD_OUT_HZ[1] / 1e9:g} GHz, IIP3 "
        f"at {HELD_OUT_TONES_HZ[0] / 1e6:g} and {HELD_OUT_TONES_HZ[1] / 1e6:g} MHz, {mode.two_tone_dbm:g} dBm a "
        f"tone, the {mode.held_out_dbm:g} dBm tone",
    )


FITTED_POINTS = tuple(line for mode in MODES for line in fitted_points(mode))


def model_card(high, low, name="lna_fit"):
    """One card holding both modes' parameters, each picked by the deck's lg parameter."""
    notes = "".join(f"* {line}\n" for line in FITTED_POINTS)
    values = "".join(f"+ {field.name}={{lg ? {getattr(low, field.name):.6e} : {getattr(high, field.name):.6e}}}\n"
                     for field in fields(Parameters))
    return f"{notes}.model {name} lna\n{values}"


def card_parameters(text):
    """The high-gain and low-gain Parameters of a card that model_card wrote."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or not re.match(r"\.model\s+\S+\s+lna$", lines[0], re.IGNORECASE):
        raise MeasureError("the card does not begin with a '.model NAME lna' line")
    values = {}
    for line in lines[1:]:
        found = re.fullmatch(r"\+\s*(\w+)=\{lg \? (\S+) : (\S+)\}", line)
        if not found or found[1] not in {field.name for field in fields(Parameters)} or found[1] in values:
            raise MeasureError(f"'{line[:60]}' is not one '+ NAME={{lg ? LOW : HIGH}}' line of a known parameter")
        try:
            low, high = float(found[2]), float(found[3])
        except ValueError:
            low = high = math.nan
        if not (math.isfinite(low) and math.isfinite(high)):
            raise MeasureError(f"'{line[:60]}' does not hold two numbers")
        values[found[1]] = (high, low)
    missing = [field.name for field in fields(Parameters) if field.name not in values]
    if missing:
        raise MeasureError(f"the card has no value of {', '.join(missing)}")
    return (Parameters(**{name: pair[0] for name, pair in values.items()}),
            Parameters(**{name: pair[1] for name, pair in values.items()}))


def print_fit(fit, large_signal=True, prefix=""):
    parameters = fit.parameters

    def figure(name, value):
        print_figure(prefix + name, value)

    figure("rin_ohm", parameters.rin)
    figure("cin_ff", parameters.cin * 1e15)
    figure("c_high_ff", parameters.c_high * 1e15)
    figure("r_high_ohm", parameters.r_high)
    figure("l_low_uh", parameters.l_low * 1e6)
    figure("r_low_ohm", parameters.r_low)
    figure("open_gain_db", 20 * math.log10(parameters.gain))
    figure("f_low_mhz", parameters.f_low / 1e6)
    figure("f_high_mhz", parameters.f_high / 1e6)
    figure("f_high2_mhz", parameters.f_high2 / 1e6)
    figure("f_zero_mhz", parameters.f_zero / 1e6)
    figure("vn_nv", parameters.vn * 1e9)
    figure("f_noise_mhz", parameters.f_noise / 1e6)
    figure("noise_slope", parameters.noise_slope)
    figure("vno_nv", parameters.vno * 1e9)
    figure("rout_ohm", parameters.rout)
    figure("lout_nh", parameters.lout * 1e9)
    figure("rout_high_ohm", parameters.rout_high)
    figure("response_rms_db", fit.response_rms_db)
    if large_signal:
        figure("tau_env_ns", parameters.tau_env * 1e9)
        figure("vin_env_v", parameters.vin_env)
        figure("vgain_env_v", parameters.vgain_env)
        figure("gain_floor", parameters.gain_floor)
        figure("g3", parameters.g3)
        figure("model_p1db_dbm", p1db_dbm(parameters))
        figure("model_pins_p1db_dbm", pins_p1db_dbm(parameters))


def main():
    parser = argparse.ArgumentParser(description="Fit the LNA model to one corner's block records")
    parser.add_argument("folder", help="folder with a sub-folder of block records for each mode "
                        f"({', '.join(mode.folder for mode in MODES)})")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    fits = {}
    for mode in MODES:
        progress(f"fit: reading {mode.name} block records in {folder / mode.folder}")
        fits[mode] = fit_folder(folder / mode.folder, mode)
        values = json.dumps(asdict(fits[mode].parameters), indent=2)
        (folder / mode.folder / "model_params.json").write_text(values + "\n")
    (folder / "model_card.spice").write_text(model_card(fits[HIGH_GAIN].parameters, fits[LOW_GAIN].parameters))
    progress(f"fit: wrote {folder / 'model_card.spice'}")
    for mode in MODES:
        print_fit(fits[mode], prefix=mode.prefix)


if __name__ == "__main__":
    run_post(main)
