#!/usr/bin/env python3
"""Datasheet plots of the LNA"""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import progress, run_post  # noqa: E402
from measure.records import MeasureError, check_time, read_record  # noqa: E402
from measure.spectrum import two_tone  # noqa: E402
from measure.startup import read_operating_point, rising_crossing, start_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/lna.limits.toml"
SIMULATE = "signoff sim signoff/lna.toml {bench} --samples 0"
PLOTS = ("response", "noise", "twotone", "startup")

# Two-tone bench: levels per tone, tones and the analysis window of its post step
TWOTONE_LEVELS = (-35, -30, -25)
TWOTONE_TONES = (300e6, 310e6)
TWOTONE_WINDOW = 200e-9

# Whole bench: ramps and the tone start of its post step
RAMPS_US = (1, 50)
TONE_START = 53e-6

SIZE = (6, 4)
DPI = 90
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green", "ss_hot_low": "tab:orange"}


@dataclass
class Specification:
    corners: list
    rows: dict

    def bound(self, row, side):
        if row not in self.rows or side not in self.rows[row]:
            raise MeasureError(f"{LIMITS}: row '{row}' has no '{side}' bound")
        return float(self.rows[row][side])

    @property
    def band(self):
        return self.bound("band_low", "max") * 1e6, self.bound("band_high", "min") * 1e6


@dataclass
class Sweep:
    frequency: np.ndarray
    values: dict


@dataclass
class Intercept:
    levels: list
    fund_offset: float
    im3_offset: float

    @property
    def iip3_dbm(self):
        return (self.fund_offset - self.im3_offset) / 2

    @property
    def oip3_db(self):
        return self.iip3_dbm + self.fund_offset


@dataclass
class Ramp:
    time: np.ndarray
    vdd: np.ndarray
    icore: np.ndarray
    start: float


def read_specification(path=LIMITS):
    """Corners and rows of the locked specification."""
    data = tomllib.loads(Path(path).read_text())
    return Specification([corner["name"] for corner in data["corner"]], {row["name"]: row for row in data["spec"]})


# Readers


def run_folders(folder, corners, bench):
    """Each corner's run folder, all of which must exist."""
    folder = Path(folder)
    folders = {}
    for corner in corners:
        path = folder / corner
        if not path.is_dir():
            raise MeasureError(f"{path}: no run folder; run '{SIMULATE.format(bench=bench)}' first")
        folders[corner] = path
    return folders


def netlist(folder, corners, bench):
    """'extracted core' or 'schematic core', from the cells that signoff wrote into each run."""
    found = set()
    for folder in run_folders(folder, corners, bench).values():
        path = folder / "cells.spice"
        if not path.is_file():
            raise MeasureError(f"{path}: missing file, so the run's netlist is unknown")
        found.add("extracted core" if "* lna_core, extracted" in path.read_text() else "schematic core")
    if len(found) != 1:
        raise MeasureError(f"the corners ran on different netlists: {', '.join(sorted(found))}")
    return found.pop()


def frequency_scale(record, low, high):
    """The record's frequency scale, which must rise and span [low, high]."""
    frequency = record.scale
    if record.scale_name.lower() != "frequency":
        raise MeasureError(f"{record.path}: the scale is '{record.scale_name}', not frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{record.path}: the frequency does not rise at every row")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(
            f"{record.path}: the sweep runs {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz "
            f"and does not span {low / 1e6:g} to {high / 1e6:g} MHz"
        )
    return frequency


def read_response(folder, corners, band):
    """Gain and S11 in dB at every corner, from the ac bench's ac_sweep.txt."""
    sweeps = {}
    for corner, run in run_folders(folder, corners, "ac").items():
        path = run / "ac_sweep.txt"
        progress(f"plots: reading {path}")
        record = read_record(path, required=("gain", "s11"))
        frequency = frequency_scale(record, *band)
        sweeps[corner] = Sweep(frequency, {"gain": record.real("gain"), "s11": record.real("s11")})
    return sweeps


def read_noise(folder, corners, band):
    """Noise figure against 290 K inside the band at every corner, from the model bench's block_noise.txt."""
    low, high = band
    sweeps = {}
    for corner, run in run_folders(folder, corners, "model").items():
        path = run / "high_gain" / "block_noise.txt"
        progress(f"plots: reading {path}")
        record = read_record(path, required=("nf_db",))
        frequency = frequency_scale(record, low, high)

        # Refuse a figure below 0 dB, which no noisy two-port gives
        nf_db = record.real("nf_db")
        if np.any(nf_db < 0):
            row = int(np.argmax(nf_db < 0)) + 1
            raise MeasureError(f"{path}: data row {row} gives a noise figure of {nf_db[row - 1]:.4g} dB, below 0 dB")

        # Keep the band only
        inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
        sweeps[corner] = Sweep(frequency[inside], {"nf_db": nf_db[inside]})
    return sweeps


def fit_intercept(levels):
    """Lines of slope 1 and 3 through the fundamental and IM3 levels, fitted by least squares."""
    pins = np.array([level.pin_dbm for level in levels])
    fund = np.array([level.fund_db for level in levels])
    im3 = np.array([level.im3_db for level in levels])
    return Intercept(levels, float(np.mean(fund - pins)), float(np.mean(im3 - 3 * pins)))


def twotone_file(index):
    return f"twotone_{index}.txt"


def read_twotone(folder, corners, levels=TWOTONE_LEVELS, tones=TWOTONE_TONES, window=TWOTONE_WINDOW):
    """Fundamental and IM3 levels and their intercept at every corner, from the twotone bench's records."""
    intercepts = {}
    for corner, run in run_folders(folder, corners, "twotone").items():
        records = []
        # Measure every level over the post step's window
        for index, level in enumerate(levels):
            path = run / twotone_file(index)
            progress(f"plots: reading {path}")
            record = read_record(path, required=("vout",))
            records.append((level, check_time(record), record.real("vout")))
        result = two_tone(records, tones, window)
        intercepts[corner] = fit_intercept(result.levels)
    return intercepts


def read_startup(folder, corners, ramps=RAMPS_US, tone_start=TONE_START):
    """Supply and core current of every ramp at every corner, timed from the supply's 90 % crossing."""
    found = {}
    for corner, run in run_folders(folder, corners, "whole").items():
        for ramp in ramps:
            # Read the final supply and running current, then the ramp
            path = run / f"whole_op{ramp:g}.txt"
            progress(f"plots: reading {path}")
            final_vdd, running = read_operating_point(path, idd_name="icore")
            path = run / f"whole_ramp{ramp:g}.txt"
            progress(f"plots: reading {path}")
            record = read_record(path, required=("vdd", "icore"))
            time = check_time(record)
            vdd = record.real("vdd")
            icore = record.real("icore")

            # Time from the crossing and stop at the tone
            cross = rising_crossing(time, vdd, 0.9 * final_vdd)
            start = start_time(time, vdd, icore, final_vdd, running, tone_start)
            before = time <= tone_start
            found[corner, ramp] = Ramp(time[before] - cross, vdd[before], icore[before], start)
    return found


# Plots


def title(figure, bench, label):
    figure.suptitle(f"{bench} bench, {label}: {SIMULATE.format(bench=bench)}", fontsize=8)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    progress(f"plots: wrote {output}")


def span(values, step, least=None, most=None):
    """Axis limits on multiples of step around every value, widened to least and most."""
    low = np.floor(min(np.min(value) for value in values) / step) * step
    high = np.ceil(max(np.max(value) for value in values) / step) * step
    if least is not None:
        low = min(low, np.floor(least / step) * step)
    if most is not None:
        high = max(high, np.ceil(most / step) * step)
    return low, high


def shade_band(axis, band):
    axis.axvspan(band[0] / 1e6, band[1] / 1e6, color="0.92", zorder=0)
    axis.grid(True, which="both", color="0.85", linewidth=0.5)


def draw_response(sweeps, label, specification, output):
    gain_limit = specification.bound("gain", "min")
    s11_limit = specification.bound("s11", "max")
    figure, (gain_axis, s11_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, sweep in sweeps.items():
        frequency = sweep.frequency / 1e6
        gain_axis.semilogx(frequency, sweep.values["gain"], color=COLOURS.get(corner), label=corner)
        s11_axis.semilogx(frequency, sweep.values["s11"], color=COLOURS.get(corner), label=corner)

    # Mark the band and the limits
    for axis in (gain_axis, s11_axis):
        shade_band(axis, specification.band)
    gain_axis.axhline(gain_limit, color="k", linestyle="--", linewidth=0.8, label=f"limit {gain_limit:g} dB")
    s11_axis.axhline(s11_limit, color="k", linestyle="--", linewidth=0.8, label=f"limit {s11_limit:g} dB")

    gain_axis.set_ylim(*span([sweep.values["gain"] for sweep in sweeps.values()], 5, gain_limit))
    s11_axis.set_ylim(*span([sweep.values["s11"] for sweep in sweeps.values()], 5, most=0))
    frequencies = [sweep.frequency / 1e6 for sweep in sweeps.values()]
    s11_axis.set_xlim(min(map(np.min, frequencies)), max(map(np.max, frequencies)))
    gain_axis.set_ylabel("Gain (dB)")
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_xlabel("Frequency (MHz)")
    gain_axis.legend(loc="lower left", ncol=3, fontsize=7)
    s11_axis.legend(handles=s11_axis.get_lines()[-1:], loc="upper left", fontsize=7)
    title(figure, "ac", label)
    save(figure, output)


def draw_noise(sweeps, label, specification, output):
    limit = specification.bound("nf", "max")
    low, high = specification.band
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, sweep in sweeps.items():
        axis.semilogx(sweep.frequency / 1e6, sweep.values["nf_db"], color=COLOURS.get(corner), label=corner)
    axis.axhline(limit, color="k", linestyle="--", linewidth=0.8, label=f"limit at 500 MHz, {limit:g} dB")

    axis.set_xlim(low / 1e6, high / 1e6)
    axis.set_xticks([100, 200, 300, 500, 700, 1000])
    axis.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_ylim(*span([sweep.values["nf_db"] for sweep in sweeps.values()], 1, 0, limit + 0.5))
    axis.grid(True, which="both", color="0.85", linewidth=0.5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Noise figure against 290 K (dB)")
    axis.legend(loc="lower right", ncol=3, fontsize=7)
    title(figure, "model", f"transistor runs, {label}")
    save(figure, output)


def draw_twotone(intercepts, label, specification, output):
    limit = specification.bound("iip3", "min")
    figure, axis = plt.subplots(figsize=SIZE)
    pins = [level.pin_dbm for intercept in intercepts.values() for level in intercept.levels]
    left = min(min(pins), limit) - 5
    right = max(max(intercept.iip3_dbm for intercept in intercepts.values()), max(pins)) + 5
    sweep = np.array([left, right])
    for corner, intercept in intercepts.items():
        colour = COLOURS.get(corner)
        measured = [level.pin_dbm for level in intercept.levels]

        # Draw the levels and their lines
        axis.plot(measured, [level.fund_db for level in intercept.levels], "o", color=colour, markersize=4)
        axis.plot(measured, [level.im3_db for level in intercept.levels], "s", color=colour, markersize=4)
        axis.plot(sweep, sweep + intercept.fund_offset, color=colour, linewidth=0.9,
                  label=f"{corner}, IIP3 {intercept.iip3_dbm:.1f} dBm")
        axis.plot(sweep, 3 * sweep + intercept.im3_offset, color=colour, linewidth=0.9, linestyle="--")
        axis.plot(intercept.iip3_dbm, intercept.oip3_db, "x", color=colour, markersize=8, markeredgewidth=1.5)

    axis.axvline(limit, color="k", linestyle=":", linewidth=0.8, label=f"IIP3 limit {limit:g} dBm")
    tops = [intercept.oip3_db for intercept in intercepts.values()]
    bottoms = [level.im3_db for intercept in intercepts.values() for level in intercept.levels]
    axis.set_xlim(left, right)
    axis.set_ylim(np.floor(min(bottoms) / 10) * 10 - 10, np.ceil(max(tops) / 10) * 10 + 10)
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.set_xlabel("Input power per tone (dBm)")
    axis.set_ylabel("Output tone amplitude (dBV)")
    axis.text(0.98, 0.03, "dots, solid: weaker fundamental\nsquares, dashed: stronger IM3 product",
              transform=axis.transAxes, ha="right", va="bottom", fontsize=7)
    axis.legend(loc="upper left", fontsize=7)
    title(figure, "twotone", label)
    save(figure, output)


def draw_startup(ramps, label, specification, output):
    limit = specification.bound("startup", "max")
    shown = sorted({ramp for _, ramp in ramps})
    figure, axes = plt.subplots(2, len(shown), figsize=SIZE, sharey="row", height_ratios=(2, 1), squeeze=False)
    for column, ramp in enumerate(shown):
        current_axis, supply_axis = axes[0, column], axes[1, column]
        for (corner, each), found in ramps.items():
            if each != ramp:
                continue
            colour = COLOURS.get(corner)
            time = found.time * 1e6
            current_axis.plot(time, found.icore * 1e3, color=colour, linewidth=0.9,
                              label=f"{corner}, {found.start * 1e6:.2f} us")
            supply_axis.plot(time, found.vdd, color=colour, linewidth=0.9)

        # Mark the crossing and the limit
        for axis in (current_axis, supply_axis):
            axis.axvline(0, color="0.4", linewidth=0.6)
            axis.axvline(limit, color="k", linestyle=":", linewidth=0.8)
            axis.grid(True, color="0.85", linewidth=0.5)
            axis.set_xlim(-1.1 * 0.9 * ramp, limit + 1 + 0.02 * ramp)
        current_axis.sharex(supply_axis)
        current_axis.tick_params(labelbottom=False)
        current_axis.set_title(f"{ramp:g} us supply ramp", fontsize=8)
        place = "upper right" if column == 0 else "upper left"
        current_axis.legend(loc=place, fontsize=6, title="corner, start-up", title_fontsize=6)
        supply_axis.set_xlabel("Time from the 90 % supply crossing (us)", fontsize=7)

    currents = [found.icore * 1e3 for found in ramps.values()]
    axes[0, 0].set_ylim(*span(currents, 1, 0))
    axes[1, 0].set_ylim(0, np.ceil(max(np.max(found.vdd) for found in ramps.values()) * 5) / 5 + 0.2)
    axes[0, 0].set_ylabel("Core current (mA)")
    axes[1, 0].set_ylabel("Supply (V)")
    axes[0, 0].text(limit, 0.03, f" {limit:g} us limit", transform=axes[0, 0].get_xaxis_transform(), fontsize=6)
    title(figure, "whole", label)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the benches' records")
    runs = ROOT / "build/signoff"
    parser.add_argument("--ac", default=str(runs / "lna.sim.ac/spec/ac"), help="folder of the ac runs")
    parser.add_argument("--model", default=str(runs / "lna.sim.model/spec/model"), help="folder of the model runs")
    parser.add_argument("--twotone", default=str(runs / "lna.sim.twotone/spec/twotone"), help="folder of the twotone runs")
    parser.add_argument("--whole", default=str(runs / "lna.sim.whole/spec/whole"), help="folder of the whole runs")
    parser.add_argument("--out", default=str(ROOT / "doc/img"), help="folder for the PNGs")
    parser.add_argument("--only", choices=PLOTS, help="draw this plot alone")
    arguments = parser.parse_args()
    specification = read_specification()
    corners = specification.corners
    band = specification.band

    # Read every record before drawing, so that a bad one leaves no plot behind
    jobs = []
    chosen = [arguments.only] if arguments.only else PLOTS
    if "response" in chosen:
        data = read_response(arguments.ac, corners, band)
        jobs.append((draw_response, data, netlist(arguments.ac, corners, "ac"), "response.png"))
    if "noise" in chosen:
        data = read_noise(arguments.model, corners, band)
        jobs.append((draw_noise, data, netlist(arguments.model, corners, "model"), "noise.png"))
    if "twotone" in chosen:
        data = read_twotone(arguments.twotone, corners)
        jobs.append((draw_twotone, data, netlist(arguments.twotone, corners, "twotone"), "twotone.png"))
    if "startup" in chosen:
        data = read_startup(arguments.whole, corners)
        jobs.append((draw_startup, data, netlist(arguments.whole, corners, "whole"), "startup.png"))

    # Draw
    output = Path(arguments.out)
    output.mkdir(parents=True, exist_ok=True)
    for draw, data, label, name in jobs:
        draw(data, label, specification, output / name)


if __name__ == "__main__":
    run_post(main)
