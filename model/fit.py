#!/usr/bin/env python3
"""LNA model fit"""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import figure, progress, run_post  # noqa: E402
from measure.compression import emf_amplitude  # noqa: E402
from measure.noise import REFERENCE_KELVIN  # noqa: E402
from measure.records import MeasureError, check_time, read_record  # noqa: E402
from measure.sine import LEAST_AMPLITUDE, end_window, fit_sine  # noqa: E402
from measure.spectrum import measure_level  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100
FIXTURE_FARAD = 0.5e-9  # the fixture's two 1 nF capacitors in series
LOAD_OHM = 20e3
LOAD_FARAD = 250e-15  # the mixer's 500 fF a side, seen differentially
SPOT_HZ = 500e6
RESPONSE_BAND_HZ = (10e6, 3e9)
NOISE_BAND_HZ = (10e6, 3e9)
NOISE_SLOPES = np.arange(0.5, 3.0001, 0.02)
IN_BAND_HZ = (100e6, 1e9)
OUT_OF_BAND_WEIGHT = 0.3
SPOT_WEIGHT = 10
TWO_TONE_DBM = -30
TONES_HZ = (300e6, 310e6)
TWO_TONE_WINDOW = 200e-9
COMPRESSION_HZ = 500e6
COMPRESSION_DBM = (-10, -4)
COMPRESSION_WINDOW = 40e-9
SHARPNESSES = np.arange(1.5, 8.0001, 0.05)
PERIOD_POINTS = 2000
LIMIT_PASSES = 3


@dataclass
class Parameters:
    rin: float = 100.0
    cin: float = 0.0
    gain: float = 1.0
    f_low: float = 1.0
    f_high: float = 1e12
    f_high2: float = 1e12
    g3: float = 0.0
    vout_max: float = 1e3
    sharpness: float = 3.0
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


def input_impedance(parameters, frequency):
    return parameters.rin / (1 + laplace(frequency) * parameters.rin * parameters.cin)


def open_gain(parameters, frequency):
    s = laplace(frequency)
    high_pass = (s / (2 * math.pi * parameters.f_low)) / (1 + s / (2 * math.pi * parameters.f_low))
    low_pass = 1 / (1 + s / (2 * math.pi * parameters.f_high)) / (1 + s / (2 * math.pi * parameters.f_high2))
    return parameters.gain * high_pass * low_pass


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


def compress_input(parameters, vin):
    if parameters.g3 < 0:
        vsat = math.sqrt(-1 / (3 * parameters.g3))
        return vsat * np.tanh(vin / vsat)
    return vin + parameters.g3 * vin**3


def limit_output(parameters, vband):
    ratio = vband**2 / parameters.vout_max**2
    return vband / (1 + ratio**parameters.sharpness) ** (1 / (2 * parameters.sharpness))


def output_amplitude(parameters, pin_dbm, frequency=COMPRESSION_HZ):
    """Amplitude of one tone at the mixer load, through both limits, as a describing function."""
    angle = (np.arange(PERIOD_POINTS) + 0.5) * 2 * math.pi / PERIOD_POINTS
    pin = emf_amplitude(pin_dbm) * abs(complex(source_division(parameters, frequency)))
    gain = open_gain(parameters, frequency)
    load = load_impedance(frequency)
    divider = abs(complex(load / (load + output_impedance(parameters, frequency))))
    band = abs(complex(gain)) * compress_input(parameters, pin * np.cos(angle))
    return 2 * float(np.mean(limit_output(parameters, band) * np.cos(angle))) * divider


# Fits
def at_spot(frequency, values, spot=SPOT_HZ):
    """A record's value at the spot frequency, which must be one of its points."""
    index = int(np.argmin(np.abs(np.asarray(frequency) - spot)))
    if abs(frequency[index] - spot) > 1e-6 * spot:
        raise MeasureError(f"no point at {spot / 1e6:g} MHz (nearest {frequency[index] / 1e6:g} MHz)")
    return values[index]


def fit_input(zin_spot, spot=SPOT_HZ):
    """Parallel resistance and capacitance of the differential input."""
    admittance = 1 / zin_spot
    if admittance.real <= 0:
        raise MeasureError(f"input conductance {admittance.real:.3g} S at {spot / 1e6:g} MHz is not positive")
    return 1 / admittance.real, max(admittance.imag, 0.0) / (2 * math.pi * spot)


def levenberg_marquardt(residual, start, iterations=100, step=1e-6):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    values = np.asarray(start, dtype=float)
    error = residual(values)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.column_stack([(residual(values + delta) - error) / step for delta in np.eye(len(values)) * step])
        normal = jacobian.T @ jacobian
        trial = values - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ error)
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            values, error, damping = trial, trial_error, damping / 3
        else:
            damping *= 10
    return values, error


def fit_output(frequency, zout, band=RESPONSE_BAND_HZ, spot=SPOT_HZ):
    """Output resistance, inductance and the resistance across it, held closest at the spot."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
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
    """Frequencies where the response first rises through and last falls through 3 dB below its peak."""
    edge = np.max(magnitude_db) - 3
    above = np.flatnonzero(magnitude_db >= edge)
    if len(above) == 0 or above[0] == 0 or above[-1] == len(frequency) - 1:
        raise MeasureError("the response has no 3 dB edge inside the sweep on one side")
    return frequency[above[0]], frequency[above[-1]]


def fit_response(frequency, gain_values, band=RESPONSE_BAND_HZ):
    """Gain, the two band edges and the pole above the band that best match a response in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(gain_values))
    f_low, f_high = band_edges(frequency, magnitude_db)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"only {np.count_nonzero(inside)} points between {band[0] / 1e6:g} and {band[1] / 1e6:g} MHz")
    points = frequency[inside]
    target = magnitude_db[inside]
    weight = np.where((points >= IN_BAND_HZ[0]) & (points <= IN_BAND_HZ[1]), 1.0, OUT_OF_BAND_WEIGHT)

    # Fit the logarithms of gain and poles, from the 3 dB edges and a second pole well above
    def residual(logs):
        gain, f_low, f_high, f_high2 = np.exp(logs)
        trial = Parameters(gain=gain, f_low=f_low, f_high=f_high, f_high2=f_high2)
        return weight * (20 * np.log10(np.abs(open_gain(trial, points))) - target)

    start = np.log([10 ** (np.max(magnitude_db) / 20), f_low, f_high, 4 * f_high])
    logs, error = levenberg_marquardt(residual, start, iterations=200)
    gain, f_low, f_high, f_high2 = np.exp(logs)
    if f_high2 < f_high:
        f_high, f_high2 = f_high2, f_high
    rms = math.sqrt(np.mean((error / weight) ** 2))
    return float(gain), float(f_low), float(f_high), float(f_high2), rms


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

    # Hold the spot, and fit the other two terms, each at least zero, to the relative error at each slope
    best = None
    for slope in NOISE_SLOPES:
        shapes = np.column_stack([(spot / points) ** slope - 1, output_shape])
        for kept in ([0, 1], [0], [1]):
            terms = np.zeros(2)
            solution, *_ = np.linalg.lstsq(shapes[:, kept] * weight[:, None], (excess - spot_excess) * weight, rcond=None)
            if np.all(solution >= 0):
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


def two_tone_iip3(parameters, pin_dbm=TWO_TONE_DBM, frequency=TONES_HZ[0]):
    """IIP3 of the model's two limits at one level, with tones a thirtieth apart as at 300 and 310 MHz."""
    angle = (np.arange(PERIOD_POINTS * 4) + 0.5) * 2 * math.pi / (PERIOD_POINTS * 4)
    pin = emf_amplitude(pin_dbm) * abs(complex(source_division(parameters, frequency)))
    vin = pin * (np.cos(30 * angle) + np.cos(31 * angle))
    vout = limit_output(parameters, abs(complex(open_gain(parameters, frequency))) * compress_input(parameters, vin))
    fund, im3 = (abs(2 * np.mean(vout * np.exp(-1j * harmonic * angle))) for harmonic in (30, 29))
    if im3 <= 1e-12 * fund:
        return math.inf
    return pin_dbm + 20 * math.log10(fund / im3) / 2


def refit_g3(parameters, iip3, pin_dbm=TWO_TONE_DBM):
    """The input's cubic term that, with the output limit, gives the measured IIP3; zero where the limit alone is lower."""
    if two_tone_iip3(replace(parameters, g3=0.0), pin_dbm) <= iip3:
        return 0.0
    low, high = 4 * min(parameters.g3, -1e-6), 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if two_tone_iip3(replace(parameters, g3=middle), pin_dbm) < iip3 else (low, middle)
    return (low + high) / 2


def fit_g3(parameters, iip3, frequency=TONES_HZ[0]):
    """Third-order coefficient of the pin voltage, compressive, from the IIP3 in dBm."""
    emf_amplitude_squared = 8 * SOURCE_OHM * 1e-3 * 10 ** (iip3 / 10)
    pin_amplitude_squared = emf_amplitude_squared * abs(complex(source_division(parameters, frequency))) ** 2
    return -4 / (3 * pin_amplitude_squared)


def fit_limit(parameters, levels):
    """Output limit and sharpness that give the load amplitudes of two levels, from (pin_dbm, amplitude)."""
    (mild_dbm, mild), (deep_dbm, deep) = sorted(levels)
    if mild_dbm == deep_dbm or min(mild, deep) <= 0:
        raise MeasureError(f"two distinct levels with a tone are needed, got {levels}")
    unlimited = output_amplitude(replace(parameters, vout_max=1e6), deep_dbm)
    if deep >= unlimited:
        raise MeasureError(f"the load holds {deep:.3g} V at {deep_dbm:g} dBm, no less than the input's own compression gives")

    # Find the limit that meets the deep level at each sharpness, by bisection in log
    best = None
    for sharpness in SHARPNESSES:
        low, high = math.log(1e-3), math.log(1e3)
        for _ in range(60):
            middle = (low + high) / 2
            trial = replace(parameters, vout_max=math.exp(middle), sharpness=float(sharpness))
            low, high = (middle, high) if output_amplitude(trial, deep_dbm) < deep else (low, middle)
        trial = replace(parameters, vout_max=math.exp((low + high) / 2), sharpness=float(sharpness))
        miss = abs(math.log(output_amplitude(trial, mild_dbm) / mild))
        if best is None or miss < best[0]:
            best = (miss, trial.vout_max, trial.sharpness)
    return best[1], best[2]


def tone_amplitude(record, frequency=COMPRESSION_HZ, window=COMPRESSION_WINDOW):
    """Amplitude of vout at one frequency over whole periods at the record's end."""
    time = check_time(record)
    start, stop = end_window(time, frequency, window)
    amplitude = fit_sine(time, record.real("vout"), frequency, start, stop)[0]
    if amplitude < LEAST_AMPLITUDE:
        raise MeasureError(f"{record.path}: vout holds no {frequency / 1e6:g} MHz tone ({amplitude:.3g} V)")
    return amplitude


def compression_file(pin_dbm):
    return f"block_compression_{'m' if pin_dbm < 0 else 'p'}{abs(pin_dbm):g}.txt"


def p1db_dbm(parameters, frequency=COMPRESSION_HZ):
    """Available power at which the load amplitude over the small-signal one has fallen 1 dB."""
    small = output_amplitude(parameters, -60, frequency) / emf_amplitude(-60)
    low, high = -60.0, 30.0
    if output_amplitude(parameters, high, frequency) / emf_amplitude(high) > small * 10 ** (-1 / 20):
        return math.inf
    for _ in range(60):
        middle = (low + high) / 2
        drop = output_amplitude(parameters, middle, frequency) / emf_amplitude(middle) / small
        low, high = (middle, high) if drop > 10 ** (-1 / 20) else (low, middle)
    return (low + high) / 2


@dataclass
class Fit:
    parameters: Parameters
    gain_db: float
    nf_db: float
    iip3_dbm: float
    response_rms_db: float


def fit_folder(folder):
    """Every parameter from the block records of one corner."""
    folder = Path(folder)
    spot = read_record(folder / "block_spot.txt", required=("zin", "loaded", "zout"))
    sweep = read_record(folder / "block_ac.txt", required=("open", "zout"))
    noise = read_record(folder / "block_noise.txt", required=("nf_db",))
    tones = read_record(folder / "block_twotone.txt", required=("vout",))
    levels = [(pin, tone_amplitude(read_record(folder / compression_file(pin), required=("vout",))))
              for pin in COMPRESSION_DBM]

    zin = at_spot(spot.scale, spot.complex("zin"))
    rin, cin = fit_input(zin)
    frequency = np.append(sweep.scale, spot.scale)
    order = np.argsort(frequency)
    rout, lout, rout_high = fit_output(frequency[order], np.append(sweep.complex("zout"), spot.complex("zout"))[order])
    gain, f_low, f_high, f_high2, rms = fit_response(sweep.scale, sweep.complex("open"))
    parameters = Parameters(rin=rin, cin=cin, gain=gain, f_low=f_low, f_high=f_high, f_high2=f_high2, rout=rout,
                            lout=lout, rout_high=rout_high)
    parameters.vn, parameters.f_noise, parameters.noise_slope, parameters.vno, nf = fit_noise(
        parameters, noise.scale, noise.real("nf_db"))
    level = measure_level(check_time(tones), tones.real("vout"), TWO_TONE_DBM, TONES_HZ, TWO_TONE_WINDOW)
    # Fit the cubic alone, then the output limit and the cubic in turn, because each moves the other
    parameters.g3 = fit_g3(parameters, level.iip3_dbm)
    for _ in range(LIMIT_PASSES):
        parameters.vout_max, parameters.sharpness = fit_limit(parameters, levels)
        parameters.g3 = refit_g3(parameters, level.iip3_dbm)
    loaded = 20 * math.log10(abs(at_spot(spot.scale, spot.complex("loaded"))))
    return Fit(parameters, loaded, nf, level.iip3_dbm, rms)


def model_card(parameters, name="lna_fit"):
    values = " ".join(f"{key}={value:.6e}" for key, value in asdict(parameters).items())
    return f".model {name} lna {values}\n"


def print_fit(fit):
    parameters = fit.parameters
    figure("rin_ohm", parameters.rin)
    figure("cin_ff", parameters.cin * 1e15)
    figure("open_gain_db", 20 * math.log10(parameters.gain))
    figure("f_low_mhz", parameters.f_low / 1e6)
    figure("f_high_mhz", parameters.f_high / 1e6)
    figure("f_high2_mhz", parameters.f_high2 / 1e6)
    figure("g3", parameters.g3)
    figure("vout_max_v", parameters.vout_max)
    figure("sharpness", parameters.sharpness)
    figure("model_p1db_dbm", p1db_dbm(parameters))
    figure("vn_nv", parameters.vn * 1e9)
    figure("f_noise_mhz", parameters.f_noise / 1e6)
    figure("noise_slope", parameters.noise_slope)
    figure("vno_nv", parameters.vno * 1e9)
    figure("rout_ohm", parameters.rout)
    figure("lout_nh", parameters.lout * 1e9)
    figure("rout_high_ohm", parameters.rout_high)
    figure("response_rms_db", fit.response_rms_db)


def main():
    parser = argparse.ArgumentParser(description="Fit the LNA model to one corner's block records")
    parser.add_argument("folder", help="folder with block_spot.txt, block_ac.txt, block_noise.txt and block_twotone.txt")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    progress(f"fit: reading block records in {folder}")
    fit = fit_folder(folder)
    (folder / "model_card.spice").write_text(model_card(fit.parameters))
    (folder / "model_params.json").write_text(json.dumps(asdict(fit.parameters), indent=2) + "\n")
    progress(f"fit: wrote {folder / 'model_card.spice'}")
    print_fit(fit)


if __name__ == "__main__":
    run_post(main)
