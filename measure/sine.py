"""Sine fit and transient gain"""

import math

import numpy as np

from measure.records import MeasureError, grid_count, resample

# Smallest tone amplitude that counts as present, in V
LEAST_AMPLITUDE = 1e-6


def end_window(time, frequency, window):
    """Whole periods of frequency that fit in window, ending at the record's end."""
    periods = math.floor(window * frequency + 1e-9)
    if periods < 1:
        raise MeasureError(f"a {window * 1e9:g} ns window holds no whole period of {frequency / 1e6:g} MHz")
    stop = float(time[-1])
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(f"the record spans {(time[-1] - time[0]) * 1e9:.3g} ns, shorter than {periods} periods")
    return start, stop


def fit_sine(time, values, frequency, start, stop):
    """Least-squares cosine, sine and offset over [start, stop); returns amplitude, phase and offset."""
    grid, sampled = resample(time, values, start, stop, grid_count(time, start, stop))
    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones_like(grid)))
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return math.hypot(cosine, sine), math.atan2(-sine, cosine), float(offset)


def tone_gain_db(time, vin, vout, frequency, window, tone_start):
    """Gain from vin to vout at frequency, fitted over whole periods at the record's end."""
    start, stop = end_window(time, frequency, window)
    if start < tone_start:
        raise MeasureError(
            f"the gain window starts at {start * 1e6:.4g} us, before the tone starts at {tone_start * 1e6:.4g} us"
        )

    # Fit both ends
    amplitude_in = fit_sine(time, vin, frequency, start, stop)[0]
    amplitude_out = fit_sine(time, vout, frequency, start, stop)[0]
    for name, amplitude in (("vin", amplitude_in), ("vout", amplitude_out)):
        if amplitude < LEAST_AMPLITUDE:
            raise MeasureError(f"{name} holds no {frequency / 1e6:g} MHz tone ({amplitude:.3g} V)")
    return 20 * math.log10(amplitude_out / amplitude_in)
