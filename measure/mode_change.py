"""Gain settling after a mode change"""

import math

import numpy as np

from measure.records import MeasureError
from measure.sine import LEAST_AMPLITUDE, fit_sine


def period_amplitudes(time, values, frequency, start, stop):
    """Amplitude of the tone over each whole period from start, and each period's end."""
    period = 1 / frequency
    count = math.floor((stop - start) * frequency + 1e-9)
    if count < 1:
        raise MeasureError(f"{(stop - start) * 1e9:.4g} ns hold no whole period of {frequency / 1e6:g} MHz")
    if start < time[0] or start + count * period > time[-1] + 1e-15:
        raise MeasureError(f"the record spans {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                           f"not {start * 1e9:.4g} to {(start + count * period) * 1e9:.4g} ns")
    ends = start + period * np.arange(1, count + 1)
    amplitudes = np.array([fit_sine(time, values, frequency, end - period, end)[0] for end in ends])
    if np.any(amplitudes < LEAST_AMPLITUDE):
        raise MeasureError(f"the output holds no {frequency / 1e6:g} MHz tone in some period")
    return ends, amplitudes


def settling_time(time, values, frequency, toggle, stop, tolerance_db=0.5, final_window=100e-9, least_step_db=1.0,
                  most_drift_db=0.1):
    """Time from toggle to the end of the last period whose amplitude lies more than tolerance_db from
    its final value, the mean over final_window before stop; the amplitude before the toggle is the
    mean over final_window before it, and the two must differ by least_step_db. The final window's
    first and last tenths must agree within most_drift_db, or the final value is undecided."""
    if toggle - final_window < time[0]:
        raise MeasureError(f"the record starts {(toggle - time[0]) * 1e9:.4g} ns before the toggle, "
                           f"less than the {final_window * 1e9:g} ns window")
    _, before = period_amplitudes(time, values, frequency, toggle - final_window, toggle)
    ends, amplitudes = period_amplitudes(time, values, frequency, toggle, stop)
    settled = amplitudes[ends > stop - final_window - 1e-15]
    tenth = max(len(settled) // 10, 1)
    drift_db = 20 * math.log10(np.mean(settled[-tenth:]) / np.mean(settled[:tenth]))
    if abs(drift_db) > most_drift_db:
        raise MeasureError(f"the gain still moves {drift_db:+.3g} dB across the final {final_window * 1e9:g} ns")
    final = np.mean(settled)
    step_db = 20 * math.log10(final / np.mean(before))
    if abs(step_db) < least_step_db:
        raise MeasureError(f"the gain moved {step_db:+.3g} dB across the toggle, so the mode did not change")

    # Find the last period outside the band
    away = np.abs(20 * np.log10(amplitudes / final)) > tolerance_db
    if not away.any():
        return 0.0, step_db
    last = int(np.nonzero(away)[0][-1])
    if ends[last] > stop - final_window:
        raise MeasureError(f"the gain is still {tolerance_db:g} dB from its final value at "
                           f"{ends[last] * 1e9:.4g} ns, inside the final window")
    return float(ends[last] - toggle), step_db
