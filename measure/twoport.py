"""Mixed-mode S-parameters and Rollett stability"""

from dataclasses import dataclass

import numpy as np

from measure.records import MeasureError, read_record

# Give K as 1e6 with the sign of its numerator where S12 S21 is zero, because K is unbounded
# there and the table needs a finite figure far beyond any limit.
UNBOUNDED_K = 1e6

# Differential pairs (1,2) and (3,4), rows ordered d1, d2, c1, c2
MIXED_MODE = np.array(
    [
        [1, -1, 0, 0],
        [0, 0, 1, -1],
        [1, 1, 0, 0],
        [0, 0, 1, 1],
    ]
) / np.sqrt(2)


@dataclass
class Stability:
    k_min: float
    k_min_frequency: float
    delta_max: float


def read_sparameters(path, ports=4):
    """Frequency and S matrices (frequency, row, column) from the vectors S_i_j of an .sp run."""
    names = [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    record = read_record(path, required=names)
    if record.scale_name.lower() != "frequency":
        raise MeasureError(f"{record.path}: the scale is '{record.scale_name}', not frequency")
    matrix = np.empty((len(record), ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            matrix[:, row, column] = record.complex(f"S_{row + 1}_{column + 1}")
    return record.scale, matrix


def differential(matrix):
    """Differential-mode block Sdd of four-port matrices with pairs (1,2) and (3,4)."""
    mixed = MIXED_MODE @ matrix @ MIXED_MODE.T
    return mixed[:, :2, :2]


def rollett(sdd):
    """Rollett K and |Delta| of two-port matrices."""
    s11, s12, s21, s22 = sdd[:, 0, 0], sdd[:, 0, 1], sdd[:, 1, 0], sdd[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2
    denominator = 2 * np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(denominator > 0, numerator / denominator, np.copysign(UNBOUNDED_K, numerator))
    return np.clip(k, -UNBOUNDED_K, UNBOUNDED_K), delta


def check_forward(frequency, sdd, at_frequency, least_gain_db=0.0):
    """Fail unless |Sdd21| at at_frequency reaches least_gain_db and |Sdd12|, as swapped or mispaired ports would not."""
    index = int(np.argmin(np.abs(frequency - at_frequency)))
    forward = abs(sdd[index, 1, 0])
    reverse = abs(sdd[index, 0, 1])
    where = f"at {frequency[index] / 1e6:.4g} MHz"
    ports = "ports 1 and 2 must be the inputs (inp, inn) and ports 3 and 4 the outputs (outp, outn)"
    if forward < 10 ** (least_gain_db / 20):
        gain_db = 20 * np.log10(max(forward, 1e-300))
        raise MeasureError(f"{where} |Sdd21| is {gain_db:.2f} dB, below {least_gain_db:g} dB; {ports}")

    # Allow 1 % for a reciprocal network, whose two directions are equal
    if reverse > 1.01 * forward:
        raise MeasureError(f"{where} |Sdd12| = {reverse:.4g} exceeds |Sdd21| = {forward:.4g}; {ports}")


def stability(frequency, sdd):
    """Least K with its frequency, and largest |Delta|."""
    k, delta = rollett(sdd)
    worst = int(np.argmin(k))
    return Stability(float(k[worst]), float(frequency[worst]), float(delta.max()))


# Differential reference impedance of the mixed-mode S-parameters, two 50 Ohm ports in series
DIFFERENTIAL_OHM = 100


def pad_capacitance_budget(frequency, sdd11, limit_db, band, largest=10e-12):
    """Largest capacitance from each input pin to ground at which the differential S11 stays at or under
    limit_db across band; zero where the bare input already misses it."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {band[0] / 1e6:g} to {band[1] / 1e6:g} MHz")
    reflection = np.asarray(sdd11)[inside]
    admittance = (1 - reflection) / (1 + reflection) / DIFFERENTIAL_OHM
    omega = 2 * np.pi * frequency[inside]

    def worst_db(capacitance):
        # Each pin's capacitance to ground is half of it across the differential port
        loaded = admittance + 1j * omega * capacitance / 2
        reflection = np.abs((1 - DIFFERENTIAL_OHM * loaded) / (1 + DIFFERENTIAL_OHM * loaded))
        return float(np.max(20 * np.log10(np.maximum(reflection, 1e-300))))

    if worst_db(0.0) > limit_db:
        return 0.0
    if worst_db(largest) <= limit_db:
        raise MeasureError(f"S11 stays under {limit_db:g} dB even with {largest * 1e12:g} pF a pin")
    low, high = 0.0, largest
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if worst_db(middle) <= limit_db else (low, middle)
    return low
