"""Single-tone compression"""

import math

import numpy as np

from measure.records import MeasureError
from measure.sine import LEAST_AMPLITUDE, fit_sine

SOURCE_OHM = 100
# The fixture's two 1 nF capacitors in series, in the source of every bench
FIXTURE_FARAD = 0.5e-9

# Log-interpolate the compression only from a level that has clearly started to compress
LEAST_LOG_DROP_DB = 0.1


def emf_amplitude(pin_dbm, source_ohm=SOURCE_OHM):
    """Differential open-circuit amplitude of the source for an available power in dBm."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10))


def source_gain_db(pin_dbm, vout):
    """Load amplitude over half the source's open-circuit amplitude, which a change of the match also moves."""
    return 20 * math.log10(vout / (emf_amplitude(pin_dbm) / 2))


def find_p1db(levels):
    """Input level where the gain has fallen 1 dB below its value at the lowest level, from (pin_dbm, gain_db) pairs."""
    levels = sorted(levels)
    pins = np.array([level[0] for level in levels], dtype=float)
    gains = np.array([level[1] for level in levels], dtype=float)
    if len(levels) < 2 or len(set(pins)) != len(pins):
        raise MeasureError(f"at least two distinct levels are needed, got {list(pins)}")
    drop = gains[0] - gains
    beyond = np.flatnonzero(drop >= 1)
    if len(beyond) == 0:
        worst = int(np.argmax(drop))
        raise MeasureError(
            f"no 1 dB point inside the sweep: the gain falls at most {drop[worst]:.3f} dB (at {pins[worst]:g} dBm) "
            f"from {pins[0]:g} to {pins[-1]:g} dBm"
        )
    upper = int(beyond[0])
    lower = upper - 1

    # A weak cubic's compression grows as the input power, so its logarithm is straight in dBm
    if drop[lower] >= LEAST_LOG_DROP_DB:
        compression = np.log(1 - 10 ** (-drop[[lower, upper]] / 20))
        target = math.log(1 - 10 ** (-1 / 20))
        fraction = (target - compression[0]) / (compression[1] - compression[0])
    else:
        fraction = (1 - drop[lower]) / (drop[upper] - drop[lower])
    return float(pins[lower] + fraction * (pins[upper] - pins[lower]))


# Largest change of a level's gain between the last two windows of its hold, in dB
SETTLED_DB = 0.05


class Step:
    """One level of a staircase: its available power, its load amplitude and how far its gain still moved."""

    def __init__(self, pin_dbm, vout, drift_db, stop):
        self.pin_dbm = pin_dbm
        self.vout = vout
        self.drift_db = drift_db
        self.stop = stop

    @property
    def source_gain_db(self):
        return source_gain_db(self.pin_dbm, self.vout)


def hold_ends(count, first_hold, hold):
    """End of each level's hold: the first level lasts first_hold, every later one hold."""
    return [first_hold + index * hold for index in range(count)]


def staircase(time, level, vout, levels_dbm, first_hold, hold, frequency, window):
    """Load amplitude of each level of a stepped tone, fitted over whole periods at the end of its hold.

    level is the source's recorded amplitude per side, which must match each level's available power.
    """
    periods = math.floor(window * frequency + 1e-9)
    if periods < 1:
        raise MeasureError(f"a {window * 1e9:g} ns window holds no whole period of {frequency / 1e6:g} MHz")
    span = periods / frequency
    ends = hold_ends(len(levels_dbm), first_hold, hold)
    if 2 * span > min([first_hold, hold]):
        raise MeasureError(f"two {span * 1e9:g} ns windows do not fit in a {min(first_hold, hold) * 1e9:g} ns hold")
    if ends[-1] > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the record ends at {time[-1] * 1e9:g} ns, before the last hold ends at {ends[-1] * 1e9:g} ns")
    # A record that runs on past the last hold holds levels that the schedule leaves out
    if time[-1] > ends[-1] + span:
        raise MeasureError(f"the record runs to {time[-1] * 1e9:g} ns, past the last hold's end at {ends[-1] * 1e9:g} ns")

    steps = []
    for pin_dbm, stop in zip(levels_dbm, ends):
        # Check that the source holds this level
        expected = emf_amplitude(pin_dbm) / 2
        held = window_value(time, level, stop - span, stop)
        if abs(held / expected - 1) > 1e-3:
            raise MeasureError(
                f"the source holds {held * 1e3:.4g} mV a side before {stop * 1e9:g} ns, "
                f"not the {expected * 1e3:.4g} mV of {pin_dbm:g} dBm"
            )

        # Fit the last two windows
        last = fit_sine(time, vout, frequency, stop - span, stop)[0]
        before = fit_sine(time, vout, frequency, stop - 2 * span, stop - span)[0]
        if last < LEAST_AMPLITUDE or before < LEAST_AMPLITUDE:
            raise MeasureError(f"the output holds no {frequency / 1e6:g} MHz tone at {pin_dbm:g} dBm")
        steps.append(Step(pin_dbm, last, 20 * math.log10(last / before), stop))
    return steps


def window_value(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start * 1e9:g} to {stop * 1e9:g} ns")
    return float(np.mean(values[inside]))


def settled_p1db(steps):
    """1 dB point of a staircase whose every level has settled."""
    for step in steps:
        if abs(step.drift_db) > SETTLED_DB:
            raise MeasureError(
                f"the gain at {step.pin_dbm:g} dBm still moved {step.drift_db:+.3f} dB over the last window "
                f"of its hold, more than {SETTLED_DB} dB"
            )
    return find_p1db([(step.pin_dbm, step.source_gain_db) for step in steps])


def input_reflection(time, source, pins, frequency, start, stop, fixture_farad=FIXTURE_FARAD, source_ohm=SOURCE_OHM):
    """Pin amplitude over the source's open-circuit amplitude, and S11 in dB of the pins' impedance at the tone.

    source is the differential open-circuit voltage and pins the differential pin voltage; the source drives
    the pins through source_ohm and the fixture's capacitance.
    """
    emf = fit_sine(time, source, frequency, start, stop)
    pin = fit_sine(time, pins, frequency, start, stop)
    if emf[0] < LEAST_AMPLITUDE or pin[0] < LEAST_AMPLITUDE:
        raise MeasureError(f"the source or the pins hold no {frequency / 1e6:g} MHz tone")
    ratio = pin[0] / emf[0] * np.exp(1j * (pin[1] - emf[1]))
    if abs(1 - ratio) < 1e-9:
        raise MeasureError("the pins carry the whole source voltage, so their impedance is open")
    source_impedance = source_ohm + 1 / (2j * math.pi * frequency * fixture_farad)
    impedance = source_impedance * ratio / (1 - ratio)
    reflection = (impedance - source_ohm) / (impedance + source_ohm)
    return abs(ratio), 20 * math.log10(abs(reflection))
