"""Bias start-up and idle power"""

import numpy as np

from measure.records import MeasureError, read_record, window_mean


def read_operating_point(path, vdd_name="vdd", idd_name="idd"):
    """Supply voltage and current from a one-row operating point record."""
    record = read_record(path, required=(vdd_name, idd_name))
    if len(record) != 1:
        raise MeasureError(f"{record.path}: {len(record)} rows where an operating point has one")
    return float(record.real(vdd_name)[0]), float(record.real(idd_name)[0])


def rising_crossing(time, values, level):
    """First time at which values reach level, interpolated between samples."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"the supply never reaches {level:.4g} V (peak {values.max():.4g} V)")
    index = int(above[0])
    if index == 0:
        raise MeasureError(f"the supply starts at {values[0]:.4g} V, already above {level:.4g} V, so the record holds no ramp")
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def start_time(time, vdd, idd, final_vdd, running, stop, band=0.05):
    """Time after vdd crosses 90 % of final_vdd at which idd last enters running +- band."""
    cross = rising_crossing(time, vdd, 0.9 * final_vdd)
    if stop <= cross:
        raise MeasureError(f"the search ends at {stop * 1e6:.4g} us, before the supply crossing at {cross * 1e6:.4g} us")
    if stop > time[-1]:
        raise MeasureError(f"the search ends at {stop * 1e6:.4g} us, after the record's end at {time[-1] * 1e6:.4g} us")

    # Cut the search window
    inner = (time > cross) & (time < stop)
    window_time = np.concatenate(([cross], time[inner], [stop]))
    window_idd = np.concatenate(([np.interp(cross, time, idd)], idd[inner], [np.interp(stop, time, idd)]))

    # Find the last excursion
    low = running * (1 - band)
    high = running * (1 + band)
    outside = (window_idd < low) | (window_idd > high)
    if outside[-1]:
        raise MeasureError(
            f"idd is {window_idd[-1] * 1e3:.4g} mA at {stop * 1e6:.4g} us, outside {low * 1e3:.4g} to {high * 1e3:.4g} mA, "
            "so the bias never started"
        )
    if not outside.any():
        return 0.0

    # Interpolate the entry into the band
    last = int(np.nonzero(outside)[0][-1])
    edge = low if window_idd[last] < low else high
    fraction = (edge - window_idd[last]) / (window_idd[last + 1] - window_idd[last])
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(entry - cross)


def mean_power(time, vdd, idd, start, stop):
    """Mean of vdd * idd over [start, stop) in W."""
    return window_mean(time, vdd * idd, start, stop)


def check_running(operating_point, min_running, source="the operating point"):
    """Refuse an operating point whose current is too low to be a started bias."""
    running = operating_point[1]
    if running <= min_running:
        raise MeasureError(
            f"{source} draws {running * 1e3:.4g} mA, not above {min_running * 1e3:.4g} mA, "
            "so it can't set the band for a started bias"
        )


def startup_figures(time, vdd, idd, operating_point, tone_start, min_running, band=0.05, supply_current=None):
    """Start-up time of idd and idle power of one ramp, in s and W; the power uses supply_current where idd is a part of it."""
    final_vdd, running = operating_point
    check_running(operating_point, min_running)

    # Check the supply against the operating point
    settled_vdd = float(np.interp(tone_start, time, vdd))
    if abs(settled_vdd - final_vdd) > 0.01 * final_vdd:
        raise MeasureError(
            f"vdd is {settled_vdd:.4g} V at the tone start but {final_vdd:.4g} V in the operating point"
        )

    start = start_time(time, vdd, idd, final_vdd, running, tone_start, band)
    power = mean_power(time, vdd, idd if supply_current is None else supply_current, tone_start - 1e-6, tone_start)
    return start, power
