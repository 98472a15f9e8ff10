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
from measure.decks import command_deck, environment, run_ngspice  # noqa: E402
from measure.records import check_time, read_record  # noqa: E402
from measure.spectrum import measure_level  # noqa: E402
from model.fit import (  # noqa: E402
    COMPRESSION_DBM,
    TONES_HZ,
    TWO_TONE_DBM,
    TWO_TONE_WINDOW,
    at_spot,
    compression_file,
    fit_folder,
    model_card,
    print_fit,
    spot_noise_figure,
    tone_amplitude,
)

BLOCKS = ("block_ac.sp", "block_noise.sp", "block_twotone.sp", "block_compression.sp")


def compile_model(folder, timeout):
    target = folder / "lna.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=timeout)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on model/lna.va; see {folder / 'openvaf.log'}")
    return target


def simulate(folder, title, header, cells, timeout, osdi=None):
    """Run every block deck in one folder."""
    folder.mkdir(exist_ok=True)
    for name in BLOCKS:
        deck = folder / name
        deck.write_text(command_deck(ROOT / "model" / name, f"{title}: {name}", header, cells, osdi))
        progress(f"model: running ngspice on {deck}")
        run_ngspice(deck, folder, timeout)


def spot_figures(folder):
    """Loaded gain, noise figure, IIP3 and the deepest level's load amplitude that a folder's records give."""
    spot = read_record(folder / "block_spot.txt", required=("loaded",))
    noise = read_record(folder / "block_noise.txt", required=("nf_db",))
    tones = read_record(folder / "block_twotone.txt", required=("vout",))
    deep = read_record(folder / compression_file(COMPRESSION_DBM[-1]), required=("vout",))
    gain_db = 20 * math.log10(abs(at_spot(spot.scale, spot.complex("loaded"))))
    level = measure_level(check_time(tones), tones.real("vout"), TWO_TONE_DBM, TONES_HZ, TWO_TONE_WINDOW)
    return gain_db, spot_noise_figure(noise.scale, noise.real("nf_db")), level.iip3_dbm, tone_amplitude(deep)


def main():
    parser = argparse.ArgumentParser(description="Fit the LNA model at one corner and compare it with the transistors")
    parser.add_argument("--timeout", type=float, default=600)
    arguments = parser.parse_args()
    header = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))

    # Compile the model first, so that a broken model stops the bench early
    osdi = compile_model(folder, arguments.timeout)

    # Simulate the transistors and fit
    simulate(folder, "LNA transistors", header, [netlist, ROOT / "circuits" / "lna_top.spice"], arguments.timeout)
    fit = fit_folder(folder)
    card = folder / "model_card.spice"
    card.write_text(model_card(fit.parameters))
    progress(f"model: wrote {card}")

    # Run the same decks on the model
    model_folder = folder / "model"
    simulate(model_folder, "LNA model", header, [card, ROOT / "model" / "lna_top_model.spice"], arguments.timeout, osdi)
    model_gain_db, model_nf, model_iip3, model_deep = spot_figures(model_folder)
    _, _, _, deep = spot_figures(folder)

    print_fit(fit)
    figure("gain_db", fit.gain_db)
    figure("model_gain_db", model_gain_db)
    figure("nf_db", fit.nf_db)
    figure("model_nf_db", model_nf)
    figure("iip3_dbm", fit.iip3_dbm)
    figure("model_iip3_dbm", model_iip3)
    figure("vout_deep_v", deep)
    figure("model_vout_deep_v", model_deep)
    figure("gain_error_db", abs(model_gain_db - fit.gain_db))


if __name__ == "__main__":
    run_post(main)
