"""Two-tone intermodulation"""

import math
from dataclasses import dataclass

import numpy as np

from measure.records import MeasureError, cubic_nodes, grid_count, largest_step, resample_cubic

# Keep IM3 at least 1e-5 of the fundamental, because wrdata prints nine significant digits
# and a time near 1 us is then off by up to 5e-15 s, a phase error of 1e-5 rad at 320 MHz.
ROUNDING_FLOOR = 1e-5


def dbc(amplitude, carrier):
    return 20 * math.log10(max(amplitude, 1e-300) / carrier)


@dataclass
class Level:
    pin_dbm: float
    fund_db: float
    im3_db: float
    floor_db: float

    @property
    def iip3_dbm(self):
        return self.pin_dbm + (self.fund_db - self.im3_db) / 2


@dataclass
class TwoTone:
    levels: list
    fund_slopes: list
    im3_slopes: list


def tone_amplitudes(time, values, frequencies, start, stop):
    """Amplitudes of the given tones by a rectangular DFT over [start, stop)."""
    for frequency in frequencies:
        periods = frequency * (stop - start)
        if abs(periods - round(periods)) > 1e-6:
            raise MeasureError(f"the window holds {periods:.4f} periods of {frequency / 1e6:g} MHz, not a whole number")

    # Resample finely
    count = grid_count(time, start, stop)
    if count < 8 * max(frequencies) * (stop - start):
        raise MeasureError(f"{count} samples are too few for {max(frequencies) / 1e6:g} MHz")
    grid, sampled = resample_cubic(time, values, start, stop, count)

    # Project onto each tone
    amplitudes = []
    for frequency in frequencies:
        phasor = np.exp(-2j * math.pi * frequency * (grid - start))
        amplitudes.append(2 * abs(np.dot(sampled, phasor)) / count)
    return amplitudes


def interpolation_floor(fund_low, fund_high, high, step):
    """Bound on the DFT of the cubic interpolation error, in the fundamentals' units."""
    # The cubic misses by f''''/24 times the product of the distances to its four points, at most h^4
    # in an end step and 9/16 h^4 inside; the two tones set f'''', and a DFT is at most twice a peak.
    phase_step = 2 * math.pi * high * step
    return (fund_low + fund_high) * phase_step**4 / 12  # h^4/12 (F1 + F2) (2 pi f2)^4


def measure_level(time, vout, pin_dbm, tones, window):
    """Fundamental and IM3 in dB of amplitude at one input level."""
    low, high = sorted(tones)
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise MeasureError(
            f"record at {pin_dbm:g} dBm spans {(time[-1] - time[0]) * 1e9:.1f} ns, shorter than the {window * 1e9:g} ns window"
        )

    # Take the four tones
    fund_low, fund_high, im3_low, im3_high = tone_amplitudes(
        time, vout, [low, high, 2 * low - high, 2 * high - low], start, stop
    )
    fund = min(fund_low, fund_high)
    im3 = max(im3_low, im3_high)
    if fund <= 0:
        raise MeasureError(f"no fundamental at {pin_dbm:g} dBm")

    # Check IM3 against both floors
    nodes, _ = cubic_nodes(time, vout, start, stop)
    step = largest_step(nodes, start, stop)
    interpolation = interpolation_floor(fund_low, fund_high, high, step)
    rounding = ROUNDING_FLOOR * max(fund_low, fund_high)
    floor = max(interpolation, rounding)
    if im3 <= floor:
        raise MeasureError(
            f"IM3 at {pin_dbm:g} dBm is {dbc(im3, fund):.1f} dBc, not above the numerical floor of "
            f"{dbc(floor, fund):.1f} dBc (interpolation {dbc(interpolation, fund):.1f} dBc at a largest step of "
            f"{step * 1e12:.2f} ps, rounding {dbc(rounding, fund):.1f} dBc)"
        )
    return Level(pin_dbm, 20 * math.log10(fund), 20 * math.log10(im3), 20 * math.log10(floor))


def two_tone(records, tones, window):
    """IIP3 at each level and the slopes of each step, from (pin_dbm, time, vout) in any order."""
    if len(tones) != 2 or tones[0] == tones[1]:
        raise MeasureError(f"two distinct tones are needed, got {tones}")
    records = sorted(records, key=lambda entry: entry[0])
    pins = [entry[0] for entry in records]
    if len(records) < 2 or len(set(pins)) != len(pins):
        raise MeasureError(f"at least two distinct input levels are needed, got {pins}")

    levels = [measure_level(time, vout, pin, tones, window) for pin, time, vout in records]

    # Take slopes step by step
    fund_slopes = []
    im3_slopes = []
    for lower, upper in zip(levels, levels[1:]):
        rise = upper.pin_dbm - lower.pin_dbm
        fund_slopes.append((upper.fund_db - lower.fund_db) / rise)
        im3_slopes.append((upper.im3_db - lower.im3_db) / rise)
    return TwoTone(levels, fund_slopes, im3_slopes)
