#!/usr/bin/env python3
# Channel noise fit

import argparse
import concurrent.futures
import math
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from design import gmid, tables  # noqa: E402

BOLTZMANN = 1.380649e-23
TEMPERATURE_K = 273.15 + gmid.TEMPERATURE

GM_ID_TARGETS = (6.0, 8.0, 10.0, 12.0, 14.0)
VDS = 0.5
WIDTH = 8

# Read the spot value on a 100 MHz grid from 200 MHz to 1 GHz
BAND_START = 200e6
BAND_STOP = 1e9
BAND_POINTS = 9
SPOT = 500e6

# Short nfets at high current keep a flicker corner of a few hundred MHz, so the
# flicker term is read apart and subtracted, and only the white rest must be flat.
MAX_SPREAD_DB = 0.1
MAX_GM_ID_ERROR = 0.03

OUTPUT_COLUMNS = ("device", "length", "gm_id", "gamma", "alpha", "gamma_over_alpha",
                  "vgs", "id", "gm", "gd0", "s_id", "s_id_total", "flicker_corner",
                  "spread_db")


def noise_parameters(s_id, gm, gd0, temperature=TEMPERATURE_K):
    """Return (gamma, alpha, gamma_over_alpha) from the drain noise S_id in A^2/Hz.

    gamma_over_alpha = S_id / (4kT gm), alpha = gm / gd0, gamma = S_id / (4kT gd0).
    """
    for name, value in (("S_id", s_id), ("gm", gm), ("gd0", gd0), ("temperature", temperature)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")

    four_kt = 4 * BOLTZMANN * temperature
    gamma_over_alpha = s_id / (four_kt * gm)
    alpha = gm / gd0
    return gamma_over_alpha * alpha, alpha, gamma_over_alpha


def flicker_vector(device):
    """Return the name of the inner device's flicker contribution in the noise plot."""
    return f"onoise.m.xm.m{gmid.subcircuit(device)}.1overf"


def white_noise(frequency, total, flicker, spot=SPOT):
    """Split the drain noise into its white part and the flicker corner.

    total and flicker are noise densities in A/sqrt(Hz). Returns the white S_id
    at the spot frequency, the total S_id there, the flicker corner in Hz and
    the spread of the white part across the band in dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    total = np.asarray(total, dtype=float) ** 2
    flicker = np.asarray(flicker, dtype=float) ** 2
    white = total - flicker
    if np.any(white <= 0) or np.any(flicker < 0):
        raise ValueError("flicker noise exceeds the total noise")

    spot_index = np.flatnonzero(np.isclose(frequency, spot, rtol=1e-9))
    if spot_index.size != 1:
        raise ValueError(f"no {spot / 1e6:g} MHz point in the noise sweep")
    spot_index = spot_index[0]

    # Extrapolate the flicker slope to where it meets the white level
    corner = 0.0
    if np.all(flicker > 0):
        slope = np.polyfit(np.log(frequency), np.log(flicker), 1)[0]
        if slope >= 0:
            raise ValueError("flicker noise does not fall with frequency")
        corner = spot * (flicker[spot_index] / white[spot_index]) ** (-1 / slope)

    spread_db = 10 * np.log10(white.max() / white.min())
    return white[spot_index], total[spot_index], corner, spread_db


def noise_deck(device, length, vgs_values):
    """Return a deck that measures S_id, gm and gd0 at each Vgs."""
    if device.startswith("nfet"):
        rail = 0.0
        sources = "vgs g rail dc 0 ac 1\nvds supply rail dc 0"
    else:
        rail = gmid.SUPPLY
        sources = "vgs rail g dc 0 ac 1\nvds rail supply dc 0"

    operating = " ".join(gmid.instance_vector(device, name) for name in ("gm", "id", "gds"))
    lines = [
        f"* {device} L={length:g} channel noise",
        f".lib {gmid.LIBRARY} {gmid.CORNER}",
        f".temp {gmid.TEMPERATURE:g}",
        ".option sparse",
        f"vrail rail 0 dc {rail:g}",
        sources,
        "* read the drain noise current as a voltage across 1 ohm",
        "vsense supply d dc 0",
        "hsense sense 0 vsense 1",
        f"xm d g rail rail {gmid.subcircuit(device)} w={WIDTH:g} l={length:g} nf=1 "
        + gmid.junction_geometry(WIDTH),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, vgs in enumerate(vgs_values):
        lines += [
            f"alter vgs dc={vgs:.6f}",
            f"alter vds dc={VDS:g}",
            "op",
            f"wrdata saturated{index}.txt {operating} v(d) v(g)",
            f"noise v(sense) vgs lin {BAND_POINTS} {BAND_START:g} {BAND_STOP:g} 1",
            f"setplot noise{2 * index + 1}",
            f"wrdata noise{index}.txt onoise_spectrum {flicker_vector(device)}",
            "alter vds dc=0",
            "op",
            f"wrdata linear{index}.txt {operating} v(d) v(g)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_bias(point, device, vgs, vds, label):
    """Raise unless the operating point holds the intended terminal voltages."""
    rail = 0.0 if device.startswith("nfet") else gmid.SUPPLY
    gate = abs(point["v(g)"][0] - rail)
    drain = abs(point["v(d)"][0] - rail)
    if abs(gate - vgs) > 1e-6 or abs(drain - vds) > 1e-6:
        raise ValueError(f"{label}: bias is Vgs={gate:.4f} V Vds={drain:.4f} V, "
                         f"expected {vgs:.4f} V and {vds:.4f} V")


def fit_length(device, length, folder):
    """Run the noise deck of one device and length, and return one row per gm/ID."""
    start = time.monotonic()
    vgs_values = [tables.at_gm_id(device, length, target, "vgs", vds=VDS, width=WIDTH,
                                  folder=folder) for target in GM_ID_TARGETS]
    operating = [gmid.instance_vector(device, name) for name in ("gm", "id", "gds")]
    names = operating + ["v(d)", "v(g)"]

    rows = []
    with tempfile.TemporaryDirectory(prefix=f"noise_{device}_") as scratch:
        gmid.run_ngspice(noise_deck(device, length, vgs_values), scratch)
        scratch = Path(scratch)

        for index, (target, vgs) in enumerate(zip(GM_ID_TARGETS, vgs_values)):
            label = f"{device} L={length:g} um gm/ID={target:g}"

            # Read the saturated point
            saturated = gmid.read_wrdata(scratch / f"saturated{index}.txt", names, rows=1)
            check_bias(saturated, device, vgs, VDS, label)
            gm = saturated[operating[0]][0]
            current = abs(saturated[operating[1]][0])
            gm_id = gm / current
            if abs(gm_id - target) > MAX_GM_ID_ERROR * target:
                raise ValueError(f"{label}: biased at gm/ID={gm_id:.2f} /V")

            # Read the noise spectrum
            spectrum = gmid.read_wrdata(scratch / f"noise{index}.txt",
                                        ["onoise_spectrum", flicker_vector(device)],
                                        rows=BAND_POINTS)
            try:
                s_id, s_id_total, corner, spread_db = white_noise(
                    spectrum["scale"], spectrum["onoise_spectrum"],
                    spectrum[flicker_vector(device)])
            except ValueError as error:
                raise ValueError(f"{label}: {error}") from None
            if spread_db > MAX_SPREAD_DB:
                raise ValueError(f"{label}: white S_id varies by {spread_db:.2f} dB from "
                                 f"{BAND_START / 1e6:g} MHz to {BAND_STOP / 1e9:g} GHz")

            # Read gd0 at zero drain voltage
            linear = gmid.read_wrdata(scratch / f"linear{index}.txt", names, rows=1)
            check_bias(linear, device, vgs, 0.0, label)
            gd0 = linear[operating[2]][0]

            gamma, alpha, gamma_over_alpha = noise_parameters(s_id, gm, gd0)
            rows.append({
                "device": device, "length": length, "gm_id": gm_id, "gamma": gamma,
                "alpha": alpha, "gamma_over_alpha": gamma_over_alpha, "vgs": vgs,
                "id": current, "gm": gm, "gd0": gd0, "s_id": s_id, "s_id_total": s_id_total,
                "flicker_corner": corner, "spread_db": spread_db,
            })
    return rows, time.monotonic() - start


def write_fit(path, rows):
    lines = [",".join(OUTPUT_COLUMNS)]
    for row in rows:
        fields = []
        for name in OUTPUT_COLUMNS:
            value = row[name]
            fields.append(value if isinstance(value, str) else f"{value:.6g}")
        lines.append(",".join(fields))
    scratch = path.with_suffix(".tmp")
    scratch.write_text("\n".join(lines) + "\n")
    scratch.replace(path)


def print_summary(rows):
    print(f"{'device':<10} {'L/um':>5} {'gm/ID':>6} {'gamma':>6} {'alpha':>6} "
          f"{'g/a':>6} {'fc/MHz':>7}")
    for row in rows:
        print(f"{row['device']:<10} {row['length']:>5g} {row['gm_id']:>6.2f} "
              f"{row['gamma']:>6.3f} {row['alpha']:>6.3f} {row['gamma_over_alpha']:>6.3f} "
              f"{row['flicker_corner'] / 1e6:>7.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit gamma and alpha of nfet_01v8 and pfet_01v8.")
    parser.add_argument("--out", type=Path, default=tables.TABLE_FOLDER,
                        help="folder that holds the gm/ID tables and receives noise_fit.csv")
    arguments = parser.parse_args(argv)

    # Check that every table is there before running anything
    jobs = [(device, length) for device in gmid.DEVICES for length in gmid.LENGTHS]
    for device, length in jobs:
        path = tables.table_path(device, length, WIDTH, arguments.out)
        if not path.is_file():
            print(f"error: {path} is missing: run `make tables` to build it", file=sys.stderr)
            return 1

    # Run the noise decks two at a time
    start = time.monotonic()
    results = {}
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=gmid.MAX_JOBS) as pool:
        futures = {pool.submit(fit_length, device, length, arguments.out): (device, length)
                   for device, length in jobs}
        for future in concurrent.futures.as_completed(futures):
            device, length = futures[future]
            label = f"{device} L={length:g} um"
            try:
                rows, seconds = future.result()
            except Exception as error:
                failures += 1
                print(f"{label} ... FAILED: {error}", flush=True)
                continue
            results[(device, length)] = rows
            print(f"{label} ... done, {seconds:.1f} s", flush=True)

    if failures:
        print(f"{failures} of {len(jobs)} noise fits failed, noise_fit.csv not written",
              file=sys.stderr)
        return 1

    rows = [row for job in jobs for row in results[job]]
    path = arguments.out / tables.NOISE_FILE
    write_fit(path, rows)
    print_summary(rows)
    print(f"{len(rows)} points written to {path} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
