"""Kick decay time"""

import numpy as np

from measure.records import MeasureError, window_mean


def decay_time(time, vout, kick_end, threshold=1e-3, tail=2e-9):
    """Time after kick_end at which |vout - final| last exceeds threshold, final being the mean of the tail."""
    stop = float(time[-1])
    if kick_end >= stop - tail:
        raise MeasureError(
            f"the record ends at {stop * 1e9:.4g} ns, too soon after the kick's end at {kick_end * 1e9:.4g} ns"
        )
    final = window_mean(time, vout, stop - tail, stop)
    deviation = np.abs(vout - final)
    if not np.any(deviation > threshold):
        raise MeasureError(
            f"vout never moves {threshold * 1e3:g} mV from its final {final * 1e3:.4g} mV, so the kick did not land"
        )

    # Cut the record after the kick
    after = time > kick_end
    window_time = np.concatenate(([kick_end], time[after]))
    window_deviation = np.concatenate(([abs(np.interp(kick_end, time, vout) - final)], deviation[after]))
    outside = window_deviation > threshold
    if not outside.any():
        return 0.0

    # Interpolate the last exit from the threshold
    last = int(np.nonzero(outside)[0][-1])
    if last == len(window_time) - 1:
        raise MeasureError(f"|vout - final| still exceeds {threshold * 1e3:g} mV at the record's end")
    fraction = (window_deviation[last] - threshold) / (window_deviation[last] - window_deviation[last + 1])
    exit_time = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    if exit_time > stop - tail:
        raise MeasureError(
            f"the last excursion ends at {exit_time * 1e9:.4g} ns, inside the final {tail * 1e9:g} ns, so vout has not settled"
        )
    return float(exit_time - kick_end)
