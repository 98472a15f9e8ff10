#!/usr/bin/env python3
"""Datasheet plots of the LNA"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.records import read_record  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def response(ac_folder, output):
    """Gain and S11 against frequency at every corner found."""
    figure, (gain_axis, s11_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        path = ac_folder / corner / "ac_sweep.txt"
        if not path.is_file():
            raise SystemExit(f"error: {path} is missing; run make plots, which simulates it first")
        record = read_record(path, required=("gain", "s11"))
        frequency = record.scale / 1e6
        gain_axis.semilogx(frequency, record.real("gain"), label=corner)
        s11_axis.semilogx(frequency, record.real("s11"), label=corner)

    # Mark the band and the limits
    for axis in (gain_axis, s11_axis):
        axis.axvspan(100, 1000, color="0.92")
        axis.grid(True, which="both", color="0.85", linewidth=0.5)
    gain_axis.axhline(13, color="k", linestyle="--", linewidth=0.8)
    s11_axis.axhline(-9, color="k", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("Gain (dB)")
    gain_axis.set_ylim(0, 25)
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_ylim(-35, 0)
    s11_axis.set_xlabel("Frequency (MHz)")
    s11_axis.set_xlim(1, 10000)
    gain_axis.legend(loc="lower center", ncol=4, fontsize=8)
    figure.suptitle("Pins to mixer load, schematic, signoff sim ac", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the ac bench's records")
    parser.add_argument("--ac", default=str(ROOT / "build/signoff/lna.sim.ac/spec/ac"), help="folder of the ac runs")
    parser.add_argument("--out", default=str(ROOT / "doc/img/response.png"))
    arguments = parser.parse_args()
    response(Path(arguments.ac), Path(arguments.out))


if __name__ == "__main__":
    main()
