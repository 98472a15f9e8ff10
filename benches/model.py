#!/usr/bin/env python3
"""Model fit and agreement"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, figure, progress, run_post  # noqa: E402
from measure.compression import input_reflection, source_gain_db  # noqa: E402
from measure.decks import command_deck, environment, run_ngspice, set_parameters  # noqa: E402
from measure.records import check_time, read_record  # noqa: E402
from measure.sine import end_window  # noqa: E402
from measure.spectrum import measure_level  # noqa: E402
from model.fit import (  # noqa: E402
    COMPRESSION_HZ,
    COMPRESSION_WINDOW,
    HELD_OUT_HZ,
    HELD_OUT_TONES_HZ,
    HIGH_GAIN,
    LOW_GAIN,
    MODES,
    SOURCE_OHM,
    TONES_HZ,
    TWO_TONE_WINDOW,
    at_spot,
    compression_file,
    compression_levels,
    fit_folder,
    fit_small_signal,
    model_card,
    parallel_input,
    print_fit,
    spot_noise_figure,
    tone_amplitude,
)

SMALL_SIGNAL_BLOCKS = ("block_ac.sp", "block_noise.sp")
BLOCKS = SMALL_SIGNAL_BLOCKS + ("block_twotone.sp", "block_compression.sp")


def compile_model(folder, timeout):
    target = folder / "lna.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=timeout)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on model/lna.va; see {folder / 'openvaf.log'}")
    return target


def deck_values(name, mode):
    """The parameters of one block deck that set the mode and its levels."""
    values = {"lg": mode.lg}
    if name == "block_twotone.sp":
        values["ptone"] = mode.two_tone_dbm
    if name == "block_compression.sp":
        values.update(compression_levels(mode))
    return values


def simulate(folder, title, header, cells, blocks, mode, timeout, osdi=None):
    """Run block decks of one mode in one folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in blocks:
        deck = folder / name
        text = command_deck(ROOT / "model" / name, f"{title}, {mode.name}: {name}", header, cells, osdi)
        deck.write_text(set_parameters(text, deck_values(name, mode)))
        progress(f"model: running ngspice on {deck}")
        run_ngspice(deck, folder, timeout)


def label(frequency):
    return f"{frequency / 1e9:g}ghz" if frequency >= 1e9 else f"{frequency / 1e6:g}mhz"


def s11_db(zin):
    return 20 * math.log10(abs((zin - SOURCE_OHM) / (zin + SOURCE_OHM)))


def small_signal_figures(folder, model_folder, figure):
    """Gain from the source and S11 at the held-out frequencies, and the model's parallel input resistance."""
    transistors = read_record(folder / "block_ac.txt", required=("zin", "through"))
    model = read_record(model_folder / "block_ac.txt", required=("zin", "through"))
    for frequency in HELD_OUT_HZ:
        name = label(frequency)
        gains = [20 * math.log10(abs(at_spot(record.scale, record.complex("through"), frequency)))
                 for record in (transistors, model)]
        s11s = [s11_db(at_spot(record.scale, record.complex("zin"), frequency)) for record in (transistors, model)]
        figure(f"source_gain_{name}_db", gains[0])
        figure(f"model_source_gain_{name}_db", gains[1])
        figure(f"source_gain_error_{name}_db", abs(gains[1] - gains[0]))
        figure(f"s11_{name}_db", s11s[0])
        figure(f"model_s11_{name}_db", s11s[1])
        figure(f"s11_error_{name}_db", abs(s11s[1] - s11s[0]))
    spot = read_record(model_folder / "block_spot.txt", required=("zin",))
    figure("rin_500mhz_ohm", parallel_input(at_spot(spot.scale, spot.complex("zin")))[0])


def tone_level(folder, run):
    """Pin ratio, S11 and load amplitude of one single-tone record, over whole periods at its end."""
    record = read_record(folder / compression_file(run), required=("vsource", "vin", "vout"))
    time = check_time(record)
    start, stop = end_window(time, COMPRESSION_HZ, COMPRESSION_WINDOW)
    ratio, s11 = input_reflection(time, record.real("vsource"), record.real("vin"), COMPRESSION_HZ, start, stop)
    return ratio, s11, tone_amplitude(record)


def large_signal_figures(folder, model_folder, mode, figure):
    """Pins and load at each single-tone level, and IIP3 at the held-out tones."""
    levels = compression_levels(mode)
    for run, pin_dbm in levels[2:] + levels[:2]:
        name = f"m{abs(pin_dbm):g}" if pin_dbm < 0 else f"p{pin_dbm:g}"
        ratio, s11, load = tone_level(folder, run)
        model_ratio, model_s11, model_load = tone_level(model_folder, run)
        figure(f"pin_ratio_{name}", ratio)
        figure(f"model_pin_ratio_{name}", model_ratio)
        figure(f"s11_{name}_db", s11)
        figure(f"model_s11_{name}_db", model_s11)
        figure(f"source_gain_{name}_db", source_gain_db(pin_dbm, load))
        figure(f"model_source_gain_{name}_db", source_gain_db(pin_dbm, model_load))
        if run == "held":
            figure("held_out_gain_error_db", abs(20 * math.log10(model_load / load)))
            figure("held_out_pin_error_db", abs(20 * math.log10(model_ratio / ratio)))
        if run == "deep":
            figure("pin_error_db", abs(20 * math.log10(model_ratio / ratio)))

    iip3 = []
    for source in (folder, model_folder):
        record = read_record(source / "block_twotone_900.txt", required=("vout",))
        iip3.append(measure_level(check_time(record), record.real("vout"), mode.two_tone_dbm, HELD_OUT_TONES_HZ,
                                  TWO_TONE_WINDOW).iip3_dbm)
    figure("iip3_900mhz_dbm", iip3[0])
    figure("model_iip3_900mhz_dbm", iip3[1])
    figure("iip3_900mhz_error_db", abs(iip3[1] - iip3[0]))


def spot_figures(folder, mode):
    """Loaded gain, noise figure and IIP3 that a folder's records give."""
    spot = read_record(folder / "block_spot.txt", required=("loaded",))
    noise = read_record(folder / "block_noise.txt", required=("nf_db",))
    tones = read_record(folder / "block_twotone.txt", required=("vout",))
    gain_db = 20 * math.log10(abs(at_spot(spot.scale, spot.complex("loaded"))))
    level = measure_level(check_time(tones), tones.real("vout"), mode.two_tone_dbm, TONES_HZ, TWO_TONE_WINDOW)
    return gain_db, spot_noise_figure(noise.scale, noise.real("nf_db")), level.iip3_dbm


def prefixed(prefix):
    """figure() with its names under a mode's prefix."""
    return lambda name, value: figure(prefix + name, value)


def main():
    parser = argparse.ArgumentParser(description="Fit the LNA model in both gain modes at one corner and compare it "
                                     "with the transistors")
    parser.add_argument("--small-signal", action="store_true",
                        help="fit and compare the linear part alone, from the AC and noise records")
    parser.add_argument("--timeout", type=float, default=600)
    arguments = parser.parse_args()
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    blocks = SMALL_SIGNAL_BLOCKS if arguments.small_signal else BLOCKS

    # Compile the model first, so that a broken model stops the bench early
    osdi = compile_model(folder, arguments.timeout)

    # Simulate the transistors and fit each mode
    fits = {}
    for mode in MODES:
        mode_folder = folder / mode.folder
        simulate(mode_folder, "LNA transistors", header, [netlist, ROOT / "circuits" / "lna_top.spice"], blocks, mode,
                 arguments.timeout)
        fits[mode] = fit_small_signal(mode_folder) if arguments.small_signal else fit_folder(mode_folder, mode)
    card = folder / "model_card.spice"
    card.write_text(model_card(fits[HIGH_GAIN].parameters, fits[LOW_GAIN].parameters))
    progress(f"model: wrote {card}")

    # Run the same decks on the model, the card picking each mode's parameters
    for mode in MODES:
        simulate(folder / mode.folder / "model", "LNA model", header, [card, ROOT / "model" / "lna_top_model.spice"],
                 blocks, mode, arguments.timeout, osdi)

    # Print the high-gain figures under their own names and the low-gain ones under lg_
    for mode in MODES:
        fit = fits[mode]
        mode_folder = folder / mode.folder
        model_folder = mode_folder / "model"
        mode_figure = prefixed(mode.prefix)
        print_fit(fit, large_signal=not arguments.small_signal, prefix=mode.prefix)
        if arguments.small_signal:
            small_signal_figures(mode_folder, model_folder, mode_figure)
            continue
        model_gain_db, model_nf, model_iip3 = spot_figures(model_folder, mode)
        mode_figure("gain_db", fit.gain_db)
        mode_figure("model_gain_db", model_gain_db)
        mode_figure("nf_db", fit.nf_db)
        mode_figure("model_nf_db", model_nf)
        mode_figure("iip3_dbm", fit.iip3_dbm)
        mode_figure("model_iip3_dbm", model_iip3)
        large_signal_figures(mode_folder, model_folder, mode, mode_figure)
        mode_figure("gain_error_db", abs(model_gain_db - fit.gain_db))


if __name__ == "__main__":
    run_post(main)
