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
from measure.decks import command_deck, environment, run_ngspice  # noqa: E402
from measure.records import check_time, read_record  # noqa: E402
from measure.sine import end_window  # noqa: E402
from measure.spectrum import measure_level  # noqa: E402
from model.fit import (  # noqa: E402
    COMPRESSION_DBM,
    COMPRESSION_HZ,
    COMPRESSION_WINDOW,
    HELD_OUT_DBM,
    HELD_OUT_HZ,
    HELD_OUT_TONES_HZ,
    SOURCE_OHM,
    TONES_HZ,
    TWO_TONE_DBM,
    TWO_TONE_WINDOW,
    at_spot,
    compression_file,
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


def simulate(folder, title, header, cells, blocks, timeout, osdi=None):
    """Run block decks in one folder."""
    folder.mkdir(exist_ok=True)
    for name in blocks:
        deck = folder / name
        deck.write_text(command_deck(ROOT / "model" / name, f"{title}: {name}", header, cells, osdi))
        progress(f"model: running ngspice on {deck}")
        run_ngspice(deck, folder, timeout)


def label(frequency):
    return f"{frequency / 1e9:g}ghz" if frequency >= 1e9 else f"{frequency / 1e6:g}mhz"


def s11_db(zin):
    return 20 * math.log10(abs((zin - SOURCE_OHM) / (zin + SOURCE_OHM)))


def small_signal_figures(folder, model_folder):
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


def tone_level(folder, pin_dbm):
    """Pin ratio, S11 and load amplitude of one single-tone record, over whole periods at its end."""
    record = read_record(folder / compression_file(pin_dbm), required=("vsource", "vin", "vout"))
    time = check_time(record)
    start, stop = end_window(time, COMPRESSION_HZ, COMPRESSION_WINDOW)
    ratio, s11 = input_reflection(time, record.real("vsource"), record.real("vin"), COMPRESSION_HZ, start, stop)
    return ratio, s11, tone_amplitude(record)


def large_signal_figures(folder, model_folder):
    """Pins and load at each single-tone level, and IIP3 at the held-out tones."""
    for pin_dbm in (HELD_OUT_DBM,) + tuple(COMPRESSION_DBM):
        name = f"m{abs(pin_dbm):g}" if pin_dbm < 0 else f"p{pin_dbm:g}"
        ratio, s11, load = tone_level(folder, pin_dbm)
        model_ratio, model_s11, model_load = tone_level(model_folder, pin_dbm)
        figure(f"pin_ratio_{name}", ratio)
        figure(f"model_pin_ratio_{name}", model_ratio)
        figure(f"s11_{name}_db", s11)
        figure(f"model_s11_{name}_db", model_s11)
        figure(f"source_gain_{name}_db", source_gain_db(pin_dbm, load))
        figure(f"model_source_gain_{name}_db", source_gain_db(pin_dbm, model_load))
        if pin_dbm == HELD_OUT_DBM:
            figure("held_out_gain_error_db", abs(20 * math.log10(model_load / load)))
            figure("held_out_pin_error_db", abs(20 * math.log10(model_ratio / ratio)))
        if pin_dbm == COMPRESSION_DBM[-1]:
            figure("pin_error_db", abs(20 * math.log10(model_ratio / ratio)))

    iip3 = []
    for run in (folder, model_folder):
        record = read_record(run / "block_twotone_900.txt", required=("vout",))
        iip3.append(measure_level(check_time(record), record.real("vout"), TWO_TONE_DBM, HELD_OUT_TONES_HZ,
                                  TWO_TONE_WINDOW).iip3_dbm)
    figure("iip3_900mhz_dbm", iip3[0])
    figure("model_iip3_900mhz_dbm", iip3[1])
    figure("iip3_900mhz_error_db", abs(iip3[1] - iip3[0]))


def spot_figures(folder):
    """Loaded gain, noise figure and IIP3 that a folder's records give."""
    spot = read_record(folder / "block_spot.txt", required=("loaded",))
    noise = read_record(folder / "block_noise.txt", required=("nf_db",))
    tones = read_record(folder / "block_twotone.txt", required=("vout",))
    gain_db = 20 * math.log10(abs(at_spot(spot.scale, spot.complex("loaded"))))
    level = measure_level(check_time(tones), tones.real("vout"), TWO_TONE_DBM, TONES_HZ, TWO_TONE_WINDOW)
    return gain_db, spot_noise_figure(noise.scale, noise.real("nf_db")), level.iip3_dbm


def main():
    parser = argparse.ArgumentParser(description="Fit the LNA model at one corner and compare it with the transistors")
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

    # Simulate the transistors and fit
    simulate(folder, "LNA transistors", header, [netlist, ROOT / "circuits" / "lna_top.spice"], blocks,
             arguments.timeout)
    fit = fit_small_signal(folder) if arguments.small_signal else fit_folder(folder)
    card = folder / "model_card.spice"
    card.write_text(model_card(fit.parameters))
    progress(f"model: wrote {card}")

    # Run the same decks on the model
    model_folder = folder / "model"
    simulate(model_folder, "LNA model", header, [card, ROOT / "model" / "lna_top_model.spice"], blocks,
             arguments.timeout, osdi)
    print_fit(fit, large_signal=not arguments.small_signal)
    if arguments.small_signal:
        small_signal_figures(folder, model_folder)
        return

    model_gain_db, model_nf, model_iip3 = spot_figures(model_folder)
    figure("gain_db", fit.gain_db)
    figure("model_gain_db", model_gain_db)
    figure("nf_db", fit.nf_db)
    figure("model_nf_db", model_nf)
    figure("iip3_dbm", fit.iip3_dbm)
    figure("model_iip3_dbm", model_iip3)
    large_signal_figures(folder, model_folder)
    figure("gain_error_db", abs(model_gain_db - fit.gain_db))


if __name__ == "__main__":
    run_post(main)
