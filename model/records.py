#!/usr/bin/env python3
"""LNA model records"""

import argparse
import csv
import math
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import figure, progress, run_post  # noqa: E402
from measure.decks import command_deck, run_ngspice, set_parameters  # noqa: E402
from measure.compression import find_p1db, source_gain_db  # noqa: E402
from measure.records import MeasureError, check_time, parse_number, read_record  # noqa: E402
from measure.sine import LEAST_AMPLITUDE, end_window, fit_sine  # noqa: E402
from measure.spectrum import measure_level  # noqa: E402
from model.fit import (  # noqa: E402
    COMPRESSION_HZ,
    HIGH_GAIN,
    LOW_GAIN,
    MODES,
    SOURCE_OHM,
    TWO_TONE_WINDOW,
    card_parameters,
    fitted_points,
)

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_low")
CARDS_COMMAND = "signoff sim signoff/lna.toml model --samples 0 --out build/records_work/signoff"
BENCH = ROOT / "build" / "records_work" / "signoff" / "spec" / "model"
OUT = ROOT / "runs" / "model"
WORK = ROOT / "build" / "records_work"

IN_BAND_HZ = (100e6, 1e9)
TONE_DBM = HIGH_GAIN.two_tone_dbm
MODE_CHOICES = {"high": (HIGH_GAIN,), "low": (LOW_GAIN,), "both": MODES}
SPACING_HZ = 10e6
PAIRS_HZ = tuple(step * 100e6 for step in range(1, 11))
COMPRESSION_WINDOW = 40e-9
MODEL_LEVELS_DBM = tuple(range(-40, 6))
TRANSISTOR_LEVELS_DBM = (-40, -20, -16, -14, -12, -10, -8, -6, -4, -2, 0)
SPOT_FREQUENCIES_HZ = (100e6, 1e9, 2e9)
SPOT_PAIR_HZ = 900e6

SWEEP_FIELDS = ["frequency_mhz", "gain_db", "s11_db", "nf_db", "status"]
PAIR_FIELDS = ["f1_mhz", "f2_mhz", "pin_dbm", "fund_dbv", "im3_dbv", "floor_dbv", "iip3_dbm", "status"]
LEVEL_FIELDS = ["point", "pin_dbm", "vin_mv", "vout_mv", "gain_db", "source_gain_db", "status"]


# Corners and cards
def read_card(path):
    """A fitted card with both modes' parameters, as one line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    text = path.read_text()
    try:
        card_parameters(text)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    lines = [line.strip().lstrip("+").strip() for line in text.splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    return " ".join(lines)


@dataclass
class Corner:
    name: str
    folder: Path
    card: str

    def cells(self, on_model):
        if on_model:
            return [self.folder / "model_card.spice", ROOT / "model" / "lna_top_model.spice"]
        return [self.folder / "cells.spice", ROOT / "circuits" / "lna_top.spice"]

    def osdi(self, on_model):
        return self.folder / "lna.osdi" if on_model else None


def load_corner(bench, name):
    folder = Path(bench) / name
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no model bench folder; run '{CARDS_COMMAND}' first")
    for needed in ("header.spice", "cells.spice", "lna.osdi"):
        if not (folder / needed).is_file():
            raise MeasureError(f"{folder / needed}: missing file")
    return Corner(name, folder, read_card(folder / "model_card.spice"))


# Decks
def simulate(corner, deck_name, folder, on_model, values, timeout):
    """Run one deck at one point; return why it failed, or None."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("record_*.txt"):
        stale.unlink()
    kind = "model" if on_model else "transistors"
    deck = folder / deck_name
    try:
        text = command_deck(ROOT / "model" / deck_name, f"LNA {kind} at {corner.name}: {deck_name}",
                            corner.folder / "header.spice", corner.cells(on_model), corner.osdi(on_model))
        deck.write_text(set_parameters(text, values))
        progress(f"records: running ngspice on {relative(deck)}")
        run_ngspice(deck, folder, timeout)
    except MeasureError as error:
        return str(error)
    except subprocess.TimeoutExpired:
        return f"ngspice ran past {timeout:g} s on {deck}"
    return None


# Sweep of gain, S11 and noise figure
@dataclass
class Sweep:
    frequency: np.ndarray
    gain_db: np.ndarray
    s11_db: np.ndarray
    nf_db: np.ndarray


def s11_db(zin):
    return 20 * np.log10(np.abs((zin - SOURCE_OHM) / (zin + SOURCE_OHM)))


def measure_sweep(folder):
    folder = Path(folder)
    ac = read_record(folder / "record_ac.txt", required=("gain", "zin"))
    noise = read_record(folder / "record_noise.txt", required=("nf_db",))
    if len(ac) != len(noise) or not np.allclose(ac.scale, noise.scale, rtol=1e-6, atol=0):
        raise MeasureError(f"{folder}: the ac and noise records are not on the same frequencies")
    return Sweep(ac.scale, 20 * np.log10(np.abs(ac.complex("gain"))), s11_db(ac.complex("zin")), noise.real("nf_db"))


def sweep_rows(sweep, error=None):
    if error:
        return [{"status": f"failed: {error}"}]
    return [
        {"frequency_mhz": f"{frequency / 1e6:.6g}", "gain_db": f"{gain:.4f}", "s11_db": f"{s11:.4f}",
         "nf_db": f"{nf:.4f}", "status": "ok"}
        for frequency, gain, s11, nf in zip(sweep.frequency, sweep.gain_db, sweep.s11_db, sweep.nf_db)
    ]


def in_band(frequency):
    return (frequency >= IN_BAND_HZ[0] * (1 - 1e-9)) & (frequency <= IN_BAND_HZ[1] * (1 + 1e-9))


# Two-tone pairs
def measure_pair(folder, low, pin_dbm=TONE_DBM):
    record = read_record(Path(folder) / "record_twotone.txt", required=("vout",))
    return measure_level(check_time(record), record.real("vout"), pin_dbm, (low, low + SPACING_HZ), TWO_TONE_WINDOW)


def pair_row(low, folder, error=None, pin_dbm=TONE_DBM):
    row = {"f1_mhz": f"{low / 1e6:g}", "f2_mhz": f"{(low + SPACING_HZ) / 1e6:g}", "pin_dbm": f"{pin_dbm:g}"}
    try:
        if error:
            raise MeasureError(error)
        level = measure_pair(folder, low, pin_dbm)
    except MeasureError as failure:
        return {**row, "status": f"failed: {failure}"}
    return {**row, "fund_dbv": f"{level.fund_db:.4f}", "im3_dbv": f"{level.im3_db:.4f}",
            "floor_dbv": f"{level.floor_db:.2f}", "iip3_dbm": f"{level.iip3_dbm:.4f}", "status": "ok"}


# Compression
@dataclass
class Compression:
    pin_dbm: float
    vin: float
    vout: float

    @property
    def gain_db(self):
        """From the pins to the mixer load, as in the sweep."""
        return 20 * math.log10(self.vout / self.vin)

    @property
    def source_gain_db(self):
        """Load voltage over half the source's open-circuit voltage, which a change of the match also moves."""
        return source_gain_db(self.pin_dbm, self.vout)


def measure_compression(folder, pin_dbm):
    record = read_record(Path(folder) / "record_compression.txt", required=("vin", "vout"))
    time = check_time(record)
    start, stop = end_window(time, COMPRESSION_HZ, COMPRESSION_WINDOW)
    vin = fit_sine(time, record.real("vin"), COMPRESSION_HZ, start, stop)[0]
    vout = fit_sine(time, record.real("vout"), COMPRESSION_HZ, start, stop)[0]
    for name, amplitude in (("vin", vin), ("vout", vout)):
        if amplitude < LEAST_AMPLITUDE:
            raise MeasureError(f"{record.path}: {name} holds no {COMPRESSION_HZ / 1e6:g} MHz tone ({amplitude:.3g} V)")
    return Compression(pin_dbm, vin, vout)


def level_row(pin_dbm, folder, error=None):
    row = {"point": "level", "pin_dbm": f"{pin_dbm:g}"}
    try:
        if error:
            raise MeasureError(error)
        level = measure_compression(folder, pin_dbm)
    except MeasureError as failure:
        return {**row, "status": f"failed: {failure}"}, None
    row.update({"vin_mv": f"{level.vin * 1e3:.5g}", "vout_mv": f"{level.vout * 1e3:.5g}",
                "gain_db": f"{level.gain_db:.4f}", "source_gain_db": f"{level.source_gain_db:.4f}", "status": "ok"})
    return row, level


def p1db_row(levels):
    try:
        p1db = find_p1db([(level.pin_dbm, level.source_gain_db) for level in levels])
    except MeasureError as failure:
        return {"point": "p1db", "status": f"failed: {failure}"}, None
    return {"point": "p1db", "pin_dbm": f"{p1db:.3f}", "status": "ok"}, p1db


def level_folder(work, pin_dbm):
    return Path(work) / f"level_{'m' if pin_dbm < 0 else 'p'}{abs(pin_dbm):g}"


def compression_rows(corner, mode, work, on_model, levels_dbm, timeout):
    """Rows of every level and the 1 dB point, simulated one level at a time."""
    rows = []
    measured = []
    for pin_dbm in levels_dbm:
        folder = level_folder(work, pin_dbm)
        error = simulate(corner, "record_compression.sp", folder, on_model,
                         {"lg": mode.lg, "ptone": pin_dbm, "ftone": COMPRESSION_HZ}, timeout)
        row, level = level_row(pin_dbm, folder, error)
        rows.append(row)
        if level:
            measured.append(level)
            progress(f"records: {corner.name} {mode.name} {pin_dbm:g} dBm: gain {level.gain_db:.3f} dB, "
                     f"from the source {level.source_gain_db:.3f} dB")
    row, p1db = p1db_row(measured)
    rows.append(row)
    return rows, p1db


# Tables
def write_csv(path, comments, fields, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    progress(f"records: wrote {relative(path)}")


def read_csv(path, fields):
    """The card line and the rows of a record CSV written by write_csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    cards = [line.partition(":")[2].strip() for line in comments if line.startswith("card:")]
    if len(cards) != 1:
        raise MeasureError(f"{path}: {len(cards)} '# card:' lines where one was expected")
    if not body:
        raise MeasureError(f"{path}: no header of columns")
    reader = csv.DictReader(body)
    if reader.fieldnames != fields:
        raise MeasureError(f"{path}: columns {reader.fieldnames}, expected {fields}")
    rows = list(reader)
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise MeasureError(f"{path}: data row {number - 1} does not hold {len(fields)} columns")
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    return cards[0], rows


def number(row, name, path):
    return parse_number(row[name], f"{path}, column {name}")


def failed(rows):
    return [row for row in rows if row["status"] != "ok"]


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def command_line():
    script = relative(sys.argv[0])
    return shlex.join(["python3", str(script), *sys.argv[1:]])


def comments(title, corner, *notes, mode=HIGH_GAIN):
    return [title, f"mode: {mode.name}, lg={mode.lg}", *fitted_points(mode), f"command: {command_line()}",
            f"card: {corner.card}", f"card file: {relative(corner.folder / 'model_card.spice')}", *notes]


def record_path(out, kind, corner_name, mode):
    """A record's CSV: high gain under its kind's own name, low gain with the lg_ prefix."""
    return Path(out) / f"{mode.prefix}{kind}_{corner_name}.csv"


# Records on the model
def corner_records(corner, mode, out, work, timeout):
    """Write the three records of one corner in one mode; return the number of failed rows."""
    work = Path(work) / "model" / corner.name / mode.folder
    name = f"{corner.name}.{mode.prefix}"

    # Sweep gain, S11 and noise figure
    folder = work / "sweep"
    error = simulate(corner, "record_sweep.sp", folder, True, {"lg": mode.lg}, timeout)
    sweep = None
    if not error:
        try:
            sweep = measure_sweep(folder)
        except MeasureError as failure:
            error = str(failure)
    rows = sweep_rows(sweep, error)
    write_csv(record_path(out, "sweep", corner.name, mode),
              comments(f"LNA model: gain, S11 and noise figure at {corner.name} in {mode.name}",
                       corner, "gain from the pins to the mixer load; S11 against 100 Ohm differential; "
                       "noise figure against 290 K", mode=mode), SWEEP_FIELDS, rows)
    failures = len(failed(rows))
    if sweep is not None:
        band = in_band(sweep.frequency)
        figure(f"{name}gain_min_db", float(np.min(sweep.gain_db[band])))
        figure(f"{name}gain_max_db", float(np.max(sweep.gain_db[band])))
        figure(f"{name}s11_worst_db", float(np.max(sweep.s11_db[band])))
        figure(f"{name}nf_max_db", float(np.max(sweep.nf_db[band])))

    # Step the tone pair
    rows = []
    for low in PAIRS_HZ:
        folder = work / f"pair_{low / 1e6:g}"
        error = simulate(corner, "record_twotone.sp", folder, True,
                         {"lg": mode.lg, "ptone": mode.two_tone_dbm, "ftone": low}, timeout)
        row = pair_row(low, folder, error, mode.two_tone_dbm)
        rows.append(row)
        result = f"IIP3 {row['iip3_dbm']} dBm" if row["status"] == "ok" else row["status"]
        progress(f"records: {corner.name} {mode.name} {low / 1e6:g} MHz pair: {result}")
    write_csv(record_path(out, "iip3", corner.name, mode),
              comments(f"LNA model: IIP3 with the tone pair stepped at {corner.name} in {mode.name}", corner,
                       f"tones f1 and f1 + {SPACING_HZ / 1e6:g} MHz at {mode.two_tone_dbm:g} dBm available power "
                       "per tone; IIP3 = pin + (fund - im3) / 2", mode=mode), PAIR_FIELDS, rows)
    failures += len(failed(rows))
    iip3 = [(float(row["iip3_dbm"]), row["f1_mhz"]) for row in rows if row["status"] == "ok"]
    if iip3:
        least, where = min(iip3)
        figure(f"{name}iip3_least_dbm", least)
        progress(f"records: {corner.name} {mode.name} least IIP3 at the {where} MHz pair")

    # Step the single tone for the 1 dB point
    rows, p1db = compression_rows(corner, mode, work, True, MODEL_LEVELS_DBM, timeout)
    write_csv(record_path(out, "p1db", corner.name, mode),
              comments(f"LNA model: 1 dB compression at {COMPRESSION_HZ / 1e6:g} MHz at {corner.name} in {mode.name}",
                       corner, "pin is available power; gain is from the pins to the mixer load; source gain is the "
                       "load voltage over half the source's open-circuit voltage, and the 1 dB point is found on it",
                       mode=mode), LEVEL_FIELDS, rows)
    failures += len(failed(rows))
    if p1db is not None:
        figure(f"{name}p1db_dbm", p1db)
    return failures


def records(arguments):
    names = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    corners = [load_corner(arguments.bench, name) for name in names]
    failures = 0
    for corner in corners:
        for mode in MODE_CHOICES[arguments.mode]:
            progress(f"records: {corner.name} in {mode.name} with {corner.card}")
            failures += corner_records(corner, mode, Path(arguments.out), Path(arguments.work), arguments.timeout)
    return failures


# Spot checks against the transistors
def at_frequency(frequency, values, spot):
    """A value at spot, interpolated in log frequency inside the record."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= spot <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the record from {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz misses "
                           f"{spot / 1e6:g} MHz")
    return float(np.interp(math.log(spot), np.log(frequency), np.asarray(values, dtype=float)))


def model_sweep(path):
    card, rows = read_csv(path, SWEEP_FIELDS)
    if failed(rows):
        raise MeasureError(f"{path}: the sweep failed: {failed(rows)[0]['status']}")
    table = np.array([[number(row, name, path) for name in SWEEP_FIELDS[:-1]] for row in rows])
    return card, Sweep(table[:, 0] * 1e6, table[:, 1], table[:, 2], table[:, 3])


def transistor_sweep(folder):
    """Gain, S11 and noise figure from the transistors' block records of the model bench."""
    folder = Path(folder)
    ac = read_record(folder / "block_ac.txt", required=("zin", "loaded"))
    noise = read_record(folder / "block_noise.txt", required=("nf_db",))
    return ((ac.scale, 20 * np.log10(np.abs(ac.complex("loaded")))), (ac.scale, s11_db(ac.complex("zin"))),
            (noise.scale, noise.real("nf_db")))


def model_row(path, fields, key, value):
    """The ok row of a model record whose column key reads value."""
    card, rows = read_csv(path, fields)
    for row in rows:
        if row[key] == value:
            if row["status"] != "ok":
                raise MeasureError(f"{path}: the {key} {value} row failed: {row['status']}")
            return card, row
    raise MeasureError(f"{path}: no row with {key} {value}")


@dataclass
class Spot:
    record: str
    point: str
    unit: str
    model: float
    transistors: float = None
    failure: str = None
    command: str = ""

    def cells(self):
        model = f"{self.model:.3f} {self.unit}"
        if self.failure:
            return [self.record, self.point, model, f"failed: {self.failure}", "", self.command]
        return [self.record, self.point, model, f"{self.transistors:.3f} {self.unit}",
                f"{self.model - self.transistors:+.3f} dB", self.command]


def check_card(path, card, corner):
    if card != corner.card:
        raise MeasureError(f"{path} was made with another card than {corner.folder / 'model_card.spice'}; "
                           "run 'python3 model/records.py model' again first")


def corner_spots(arguments, name, mode):
    """One spot of each record at one corner in one mode, model against transistors."""
    corner = load_corner(arguments.bench, name)
    out = Path(arguments.out)
    work = Path(arguments.work) / "transistors" / corner.name / mode.folder
    bench_command = CARDS_COMMAND if Path(arguments.bench).resolve() == BENCH else "signoff sim signoff/lna.toml model"
    spot_command = f"`{command_line()}`"
    table = []

    # Compare the sweep with the block records
    sweep_path = record_path(out, "sweep", name, mode)
    card, sweep = model_sweep(sweep_path)
    check_card(sweep_path, card, corner)
    progress(f"records: reading block records in {relative(corner.folder / mode.folder)}")
    blocks = transistor_sweep(corner.folder / mode.folder)
    model_curves = (sweep.gain_db, sweep.s11_db, sweep.nf_db)
    for (record, unit), curve, (frequency, values) in zip((("Gain", "dB"), ("S11", "dB"), ("Noise figure", "dB")),
                                                          model_curves, blocks):
        source = "block_noise.txt" if record == "Noise figure" else "block_ac.txt"
        for spot in SPOT_FREQUENCIES_HZ:
            table.append(Spot(record, f"{spot / 1e6:g} MHz", unit, at_frequency(sweep.frequency, curve, spot),
                              at_frequency(frequency, values, spot), command=f"`{bench_command}` ({source})"))

    # Run one tone pair on the transistors
    iip3_path = record_path(out, "iip3", name, mode)
    card, row = model_row(iip3_path, PAIR_FIELDS, "f1_mhz", f"{SPOT_PAIR_HZ / 1e6:g}")
    check_card(iip3_path, card, corner)
    folder = work / f"pair_{SPOT_PAIR_HZ / 1e6:g}"
    error = simulate(corner, "record_twotone.sp", folder, False,
                     {"lg": mode.lg, "ptone": mode.two_tone_dbm, "ftone": SPOT_PAIR_HZ}, arguments.timeout)
    transistor_row = pair_row(SPOT_PAIR_HZ, folder, error, mode.two_tone_dbm)
    spot = Spot("IIP3", f"{SPOT_PAIR_HZ / 1e6:g} and {(SPOT_PAIR_HZ + SPACING_HZ) / 1e6:g} MHz", "dBm",
                number(row, "iip3_dbm", iip3_path), command=spot_command)
    if transistor_row["status"] == "ok":
        spot.transistors = float(transistor_row["iip3_dbm"])
    else:
        spot.failure = transistor_row["status"].removeprefix("failed: ")
    table.append(spot)

    # Step the transistors' level at 500 MHz
    p1db_path = record_path(out, "p1db", name, mode)
    card, row = model_row(p1db_path, LEVEL_FIELDS, "point", "p1db")
    check_card(p1db_path, card, corner)
    levels = [float(level) for level in arguments.levels_dbm.split(",")]
    rows, p1db = compression_rows(corner, mode, work, False, levels, arguments.timeout)
    write_csv(record_path(out, "spots_p1db", name, mode),
              comments(f"LNA transistors: 1 dB compression at 500 MHz at {name} in {mode.name}, for the spot check",
                       corner, "the card is the model's, for reference; these levels ran on the transistors",
                       mode=mode), LEVEL_FIELDS, rows)
    spot = Spot("P1dB", f"{COMPRESSION_HZ / 1e6:g} MHz", "dBm", number(row, "pin_dbm", p1db_path),
                command=spot_command)
    if p1db is None:
        spot.failure = rows[-1]["status"].removeprefix("failed: ")
    else:
        spot.transistors = p1db
    table.append(spot)
    for spot in table:
        if not spot.failure:
            figure(f"{name}.{mode.prefix}{spot.record.lower().replace(' ', '_')}_{spot.point.split()[0]}_difference_db",
                   spot.model - spot.transistors)
    return corner, mode, table, sum(1 for spot in table if spot.failure) + len(failed(rows[:-1]))


def spots(arguments):
    names = [name for name in arguments.corners.split(",") if name]
    points = [(name, mode) for name in names for mode in MODE_CHOICES[arguments.mode]]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(lambda point: corner_spots(arguments, *point), points))
    write_spots(Path(arguments.out) / "spots.md", results)
    return sum(result[3] for result in results)


def write_spots(path, results):
    first = record_path(Path(path).parent, "sweep", results[0][0].name, results[0][1])
    model_command = next(line.partition(":")[2].strip() for line in first.read_text().splitlines()
                         if line.startswith("# command:"))
    lines = [
        "# Model spot checks",
        "",
        "Each record of the Verilog-A model is checked once against the transistors at each corner, with the core "
        "extracted from its layout. The model values are read from `sweep_CORNER.csv`, `iip3_CORNER.csv` and "
        f"`p1db_CORNER.csv` in high gain and from the same names with the prefix `lg_` in low gain, which "
        f"`{model_command}` wrote. The transistor values for gain, S11 and noise figure are read from the block "
        f"records in `{relative(results[0][0].folder.parent)}/CORNER/MODE`, and those for IIP3 and P1dB come from "
        "new transients through the same decks. A difference is the model minus the transistors. Values at 2 GHz "
        "are interpolated in log frequency between the nearest points of each record.",
        "",
    ]
    for corner, mode, table, _ in results:
        lines += [
            f"## {corner.name}, {mode.name}",
            "",
            *(f"- {line}" for line in fitted_points(mode)),
            "",
            f"The card is `{corner.card}`.",
            "",
            "| Record | Point | Model | Transistors | Difference | Command |",
            "|---|---|---|---|---|---|",
        ]
        lines += ["| " + " | ".join(spot.cells()) + " |" for spot in table]
        lines.append("")
    lines += [
        "Gain is from the pins to the mixer load, S11 is against 100 Ohm differential and the noise figure is "
        f"against 290 K. IIP3 uses {HIGH_GAIN.two_tone_dbm:g} dBm available power per tone in high gain and "
        f"{LOW_GAIN.two_tone_dbm:g} dBm in low gain. P1dB is the available power at which the load voltage over half "
        "the source's open-circuit voltage has fallen 1 dB, and the transistors' levels are in "
        "`spots_p1db_CORNER.csv` and `lg_spots_p1db_CORNER.csv`.",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    progress(f"records: wrote {relative(path)}")


def main():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--bench", default=str(BENCH),
                        help=f"model bench folders, one per corner, from '{CARDS_COMMAND}'")
    common.add_argument("--out", default=str(OUT), help="folder for the CSVs and spots.md")
    common.add_argument("--work", default=str(WORK), help="scratch folder for decks and records")
    common.add_argument("--timeout", type=float, default=600, help="seconds for one ngspice run")
    common.add_argument("--mode", choices=sorted(MODE_CHOICES), default="both", help="gain mode of the records")
    parser = argparse.ArgumentParser(description="Long records of the LNA model, and spot checks on the transistors")
    actions = parser.add_subparsers(dest="action", required=True)
    model = actions.add_parser("model", parents=[common], help="every record on the model at every corner")
    model.add_argument("--corners", default=",".join(CORNERS))
    check = actions.add_parser("spots", parents=[common], help="one spot of each record on the transistors at each corner")
    check.add_argument("--corners", default=",".join(CORNERS))
    check.add_argument("--jobs", type=int, default=len(CORNERS), help="corners run at once, one ngspice each")
    check.add_argument("--levels-dbm", default=",".join(f"{level:g}" for level in TRANSISTOR_LEVELS_DBM),
                       help="available powers of the transistors' compression levels")
    arguments = parser.parse_args()

    failures = records(arguments) if arguments.action == "model" else spots(arguments)
    if failures:
        progress(f"records: {failures} points failed; their rows give the reasons")
        sys.exit(1)


if __name__ == "__main__":
    run_post(main)
