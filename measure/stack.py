"""Least margin of the input stack above saturation"""

import numpy as np

from measure.records import MeasureError

# Each device of the stack and the probe columns of its two sides
DEVICES = {
    "m1": ("m1p", "m1n"),
    "m1c": ("m1cp", "m1cn"),
    "m2": ("m2p", "m2n"),
    "m3": ("m3p", "m3n"),
}


def least_margins(record, start, stop):
    """Least drain-source voltage above saturation of each device over [start, stop], both sides."""
    time = record.scale
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(
            f"{record.path}: fewer than two points from {start * 1e9:g} to {stop * 1e9:g} ns "
            f"(the record runs {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)"
        )

    margins = {}
    for device, columns in DEVICES.items():
        least = []
        for column in columns:
            values = record.real(column)[inside]
            # A vector that was not saved is read back as its last value, the same at every point
            if np.ptp(values) == 0:
                raise MeasureError(f"{record.path}: '{column}' holds one value over the window, so it was not recorded")
            least.append(float(np.min(values)))
        margins[device] = min(least)
    return margins
