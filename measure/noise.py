"""Noise split from an ngspice .noise summary"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.netlist import subcircuit
from measure.records import MeasureError, read_record

# Contributors grouped by instance path, first match wins
GROUPS = [
    ("source", r"rs[pn]"),
    ("m1c", r".*xcore\.xm1c[pn]\d*"),
    ("m1", r".*xcore\.xm1[pn]\d*"),
    ("rl", r".*xcore\.xrl[pn]\d*"),
    ("m2", r".*xcore\.x(m2|r2)[pn]\d*"),
    ("m3", r".*xcore\.x(m3|r3d)[pn]\d*"),
    ("rg", r".*xcore\.xrg[pn]\d*"),
    ("gate", r".*xcore\.rgate\d+"),
    ("bus", r".*xcore\.rbus\d+"),
    ("r3", r".*xcore\.xr3[pn]\d*"),
    ("rb2", r".*xcore\.xrb2[pn]\d*"),
    ("bias", r".*(xbias|xreplica)\..*|.*xcore\.x(mb|rbd).*"),
    ("buffer", r".*xbuffer\..*"),
    ("step", r".*xcore\.x(inv[12][pn]|sg[12]|ssh|sout|rsh[pn]\d*|rout[pn])"),
]

REFERENCE_KELVIN = 290.0

# The noise deck's runs: a split at each spot, the 500 MHz one under its first name, and a sweep across the band
SPOTS = (
    ("", "noise_split.txt", 500e6),
    ("_100mhz", "noise_split_100mhz.txt", 100e6),
    ("_1ghz", "noise_split_1ghz.txt", 1e9),
)
BAND_FILE = "noise_band.txt"
BAND_HZ = (100e6, 1e9)
BAND_COLUMNS = ("onoise_spectrum", "onoise_rsp", "onoise_rsn", "source_kelvin")

# Relative slack on a frequency that wrdata prints to nine digits
FREQUENCY_SLACK = 1e-6
# The sweep's ends and the spot runs at the same frequencies are one simulation, so they agree to this
END_SLACK_DB = 0.01

DEVICE_TOTAL = re.compile(r"onoise\.m\.(?P<path>.+)\.m[a-z0-9_]+")
RESISTOR_PART = re.compile(r"onoise_r\.(?P<path>.+)\.(rbody|rhead)")
PLAIN_RESISTOR = re.compile(r"onoise_(?P<path>r\w+)")
NESTED_RESISTOR = re.compile(r"onoise_r\.(?P<path>.+\.r\w+)")


def read_summary(path, frequency=None):
    """Name and density (V/rtHz) of every onoise vector in a one-row wrdata file, and the source's temperature in K.

    With frequency (Hz), the row must be at that frequency.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row of a single-frequency .noise, found {len(lines)} lines")
    header, row = lines
    if len(header) != len(row):
        raise MeasureError(f"{path}: {len(row)} values where the header names {len(header)} columns")
    values = {}
    if frequency is not None:
        check_frequency(path, header, row, frequency)
    for name, text in zip(header, row):
        if not name.startswith("onoise") and name != "source_kelvin":
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: '{text}' under {name} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: {name} = {text} is not a noise density")
        values[name] = value
    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no onoise_spectrum (was the noise analysis run with a points-per-summary of 1?)")
    if not values.get("source_kelvin"):
        raise MeasureError(f"{path}: no source_kelvin, so the source's noise can't be referred to 290 K")
    return values


def check_frequency(path, header, row, frequency):
    """The row's frequency column must hold this frequency."""
    if "frequency" not in header:
        raise MeasureError(f"{path}: no frequency column, so the run's frequency is unknown")
    text = row[header.index("frequency")]
    try:
        found = float(text)
    except ValueError:
        raise MeasureError(f"{path}: frequency '{text}' is not a number") from None
    if not abs(found - frequency) <= FREQUENCY_SLACK * frequency:
        raise MeasureError(f"{path}: run at {found:.6g} Hz where {frequency:.6g} Hz was expected")


def noise_figure_db(total, source, kelvin):
    """Noise figure against 290 K from the output noise powers of the whole and of the source at kelvin.

    The source's part is scaled from its temperature to 290 K; works on numbers and on arrays.
    """
    total, source, kelvin = (np.asarray(value, dtype=float) for value in (total, source, kelvin))
    if np.any(source <= 0) or np.any(kelvin <= 0):
        raise MeasureError("no noise from the source resistors, or no source temperature, so there is no reference")
    if np.any(total < source * (1 - 1e-9)):
        raise MeasureError("the output noise is below the source's own, which no circuit gives")
    source_290 = source * REFERENCE_KELVIN / kelvin
    return 10 * np.log10((total - source + source_290) / source_290)


def contributors(values):
    """Noise power of each instance, from device totals and resistor parts; sub-generators are not counted twice."""
    powers = {}
    for name, value in values.items():
        for pattern in (DEVICE_TOTAL, RESISTOR_PART, PLAIN_RESISTOR, NESTED_RESISTOR):
            match = pattern.fullmatch(name)
            if match and not re.search(r"_(thermal|1overf)$", name):
                path = match["path"]
                powers[path] = powers.get(path, 0.0) + value**2
                break
    return powers


# Nets that name a group in an extracted core, whose devices are renumbered
GATE_GROUPS = {"g1p": "m1", "g1n": "m1", "vcas": "m1c", "g2p": "m2", "g2n": "m2", "g3p": "m3", "g3n": "m3"}
# The gain step's switches are named by their gate nets and its shunt strips by their switch-side nets
STEP_GATES = ("low_gain", "lgb", "lgi")
RESISTOR_GROUPS = [
    ("step", ("shp", "shn", "ocp", "ocn")),
    ("rl", ("coutp", "coutn")), ("m2", ("s2p", "s2n")), ("m3", ("s3p", "s3n")),
    ("rg", ("g1p", "g1n", "rgp", "rgn")), ("r3", ("g3p", "g3n", "r3p", "r3n")),
    ("rb2", ("g2p", "g2n", "rb2p*", "rb2n*")),
]
CORE_INSTANCE = re.compile(r".*xcore\.(?P<instance>x\d+)(\..*)?")


def core_groups(text, cell="lna_core"):
    """Group of every device of an extracted core, from its model and its nets."""
    lines, start, end = subcircuit(text, cell)
    groups = {}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        name = words[0].lower()
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), "")
        if "fet" in model:
            groups[name] = "step" if words[2] in STEP_GATES else GATE_GROUPS.get(words[2], "other")
        elif "res_high_po" in model:
            nets = words[1:3]
            groups[name] = next((group for group, names in RESISTOR_GROUPS
                                 if any(net == pattern or (pattern.endswith("*") and net.startswith(pattern[:-1]))
                                        for net in nets for pattern in names)), "other")
    return groups


def shares(values, core=None):
    """Each group's output noise over that of the source resistors at 290 K; also the noise figure against 290 K.

    core maps the instances of an extracted core to their groups (see core_groups).
    """
    powers = contributors(values)
    grouped = {name: 0.0 for name, _ in GROUPS}
    grouped["other"] = 0.0
    for path, power in powers.items():
        group = next((name for name, pattern in GROUPS if re.fullmatch(pattern, path)), None)
        if group is None:
            match = CORE_INSTANCE.fullmatch(path)
            group = (core or {}).get(match["instance"], "other") if match else "other"
        grouped[group] += power
    source = grouped.pop("source")
    if source <= 0:
        raise MeasureError("no noise from the source resistors rsp and rsn, so there is no reference")
    total = values["onoise_spectrum"] ** 2
    accounted = source + sum(grouped.values())
    if abs(accounted - total) > 0.01 * total:
        raise MeasureError(f"the contributions add up to {accounted:.4g} V^2/Hz, not the total {total:.4g} V^2/Hz")

    # Scale the source's noise from the circuit's temperature to 290 K
    source_290 = source * REFERENCE_KELVIN / values["source_kelvin"]
    split = {name: power / source_290 for name, power in grouped.items()}
    return split, float(noise_figure_db(total, source, values["source_kelvin"]))


def read_band(path):
    """Frequency (Hz) and noise figure against 290 K (dB) at each point of a .noise sweep's wrdata file."""
    record = read_record(path, required=BAND_COLUMNS)
    if record.scale_name.lower() != "frequency":
        raise MeasureError(f"{path}: the first column is '{record.scale_name}', not frequency")
    columns = {name: record.real(name) for name in BAND_COLUMNS}
    for name, values in columns.items():
        if np.any(values < 0):
            row = int(np.argmax(values < 0)) + 1
            raise MeasureError(f"{path}: {name} is negative at data row {row}")
    source = columns["onoise_rsp"] ** 2 + columns["onoise_rsn"] ** 2
    try:
        nf_db = noise_figure_db(columns["onoise_spectrum"] ** 2, source, columns["source_kelvin"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return record.scale, nf_db


def band_worst(frequency, nf_db, band=BAND_HZ):
    """Highest noise figure (dB) and its frequency (Hz) over a sweep that runs from the band's low end to its high end."""
    frequency = np.asarray(frequency, dtype=float)
    nf_db = np.asarray(nf_db, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(nf_db):
        raise MeasureError(f"a band needs two or more points with a figure each, not {len(frequency)} and {len(nf_db)}")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep's frequencies do not rise")
    low, high = band
    for end, found in ((low, frequency[0]), (high, frequency[-1])):
        if not abs(found - end) <= FREQUENCY_SLACK * end:
            raise MeasureError(f"the sweep runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                               f"not from {low:.6g} to {high:.6g} Hz with both ends")
    index = int(np.argmax(nf_db))
    return float(nf_db[index]), float(frequency[index])


@dataclass
class NoiseRun:
    """The noise deck's results: each spot's split and noise figure by its suffix, and the band's worst."""

    spots: dict
    band_db: float
    band_hz: float


def read_run(folder, core=None):
    """Read the spot splits and the band sweep that the noise deck writes in a run folder."""
    folder = Path(folder)
    spots = {suffix: shares(read_summary(folder / name, frequency), core) for suffix, name, frequency in SPOTS}
    frequency, nf_db = read_band(folder / BAND_FILE)
    band_db, band_hz = band_worst(frequency, nf_db)

    # The sweep's first and last points repeat the spot runs at 100 MHz and 1 GHz
    for index, (suffix, name, _) in ((0, SPOTS[1]), (-1, SPOTS[2])):
        spot_db = spots[suffix][1]
        if abs(nf_db[index] - spot_db) > END_SLACK_DB:
            raise MeasureError(f"{folder / BAND_FILE}: {nf_db[index]:.4f} dB at {frequency[index]:.6g} Hz, "
                               f"where {name} gives {spot_db:.4f} dB")
    return NoiseRun(spots, band_db, band_hz)


def run_figures(run, prefix, name_500=None):
    """Figures to print as (name, value): the noise figures, then each spot's shares, largest first.

    The noise figures are PREFIX_db (or name_500) at 500 MHz, PREFIX_100mhz_db, PREFIX_1ghz_db, and
    PREFIX_band_db with PREFIX_band_mhz, the band's worst and where it is. The 500 MHz shares are
    share_GROUP and the others share_GROUP_100mhz and share_GROUP_1ghz.
    """
    figures = [(name_500 or f"{prefix}_db", run.spots[""][1])]
    figures += [(f"{prefix}{suffix}_db", run.spots[suffix][1]) for suffix, _, _ in SPOTS[1:]]
    figures += [(f"{prefix}_band_db", run.band_db), (f"{prefix}_band_mhz", run.band_hz / 1e6)]
    for suffix, _, _ in SPOTS:
        split = run.spots[suffix][0]
        figures += [(f"share_{name}{suffix}", share) for name, share in sorted(split.items(), key=lambda item: -item[1])]
    return figures
