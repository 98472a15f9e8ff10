"""Noise split from an ngspice .noise summary"""

import math
import re
from pathlib import Path

from measure.netlist import subcircuit
from measure.records import MeasureError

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
    ("r3", r".*xcore\.xr3[pn]\d*"),
    ("rb2", r".*xcore\.xrb2[pn]\d*"),
    ("bias", r".*(xbias|xreplica)\..*|.*xcore\.x(mb|rbd).*"),
    ("buffer", r".*xbuffer\..*"),
]

REFERENCE_KELVIN = 290.0

DEVICE_TOTAL = re.compile(r"onoise\.m\.(?P<path>.+)\.m[a-z0-9_]+")
RESISTOR_PART = re.compile(r"onoise_r\.(?P<path>.+)\.(rbody|rhead)")
PLAIN_RESISTOR = re.compile(r"onoise_(?P<path>r\w+)")
NESTED_RESISTOR = re.compile(r"onoise_r\.(?P<path>.+\.r\w+)")


def read_summary(path):
    """Name and density (V/rtHz) of every onoise vector in a one-row wrdata file, and the source's temperature in K."""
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
RESISTOR_GROUPS = [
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
        if "nfet" in model:
            groups[name] = GATE_GROUPS.get(words[2], "other")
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
    return split, 10 * math.log10((total - source + source_290) / source_290)
