#!/usr/bin/env python3
# gm/ID tables for the core devices

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
MODEL_FILE = PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_fet.spice"
CORNER = "tt"
TEMPERATURE = 27.0

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.16, 0.2, 0.35, 0.7, 1.5, 3.0)
WIDTHS = (8, 2)
VDS_VALUES = (0.2, 0.5, 0.9)
VGS_STOP = 1.8
VGS_STEP = 0.01
SUPPLY = 1.8

# Keep a drawn length at least this far from a bin edge
BIN_MARGIN = 0.005

MAX_JOBS = 2
RUN_TIMEOUT = 600

TABLE_FOLDER = Path(__file__).resolve().parents[1] / "build" / "tables"

OP_NAMES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cbd",
            "capbd", "cgso", "cgdo", "cgbo", "vth", "vdsat")

COLUMNS = ("vds", "vgs", "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb",
           "cdd", "vth", "vdsat", "gm_id", "ft", "gm_gds", "id_w")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

FAILURE_PATTERN = re.compile(r"error|fail|abort|singular|too small|not available|no such",
                             re.IGNORECASE)


def subcircuit(device):
    return f"sky130_fd_pr__{device}"


def instance_vector(device, name, instance="xm"):
    return f"@m.{instance}.m{subcircuit(device)}[{name}]"


def junction_geometry(width):
    """Return ad, as, pd, ps for one finger of the given width in um."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def table_name(device, width, length):
    return f"{device}_w{width:g}_l{length:g}.csv"


# Model bins

def model_bins(device, model_text):
    """Return the (lmin, lmax, wmin, wmax) bins in um of a kit device's model cards."""
    subckt = re.search(rf"^\.subckt\s+{subcircuit(device)}\s.*?^\.ends", model_text,
                       re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if subckt is None:
        raise ValueError(f"no subcircuit {subcircuit(device)} in the model file")

    # Find the model name on the inner M line
    inner = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", subckt.group(0),
                      re.MULTILINE | re.IGNORECASE)
    if inner is None:
        raise ValueError(f"no transistor line inside {subcircuit(device)}")
    model = inner.group(1)

    bins = []
    number = r"([-+0-9.eE]+)"
    for card in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s.*?(?=^\.model|^\.ends|\Z)",
                            subckt.group(0), re.MULTILINE | re.DOTALL | re.IGNORECASE):
        text = card.group(0)
        limits = []
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*{number}", text, re.IGNORECASE)
            if found is None:
                raise ValueError(f"model card of {model} lacks {key}")
            limits.append(float(found.group(1)) * 1e6)
        bins.append(tuple(limits))

    if not bins:
        raise ValueError(f"no binned model cards named {model}.N")
    return sorted(set(bins))


def length_bins(bins, width):
    """Return the length bins that hold the given width, in um."""
    return sorted((lmin, lmax) for lmin, lmax, wmin, wmax in bins if wmin <= width < wmax)


def check_inside_bins(bins, width, length, margin=BIN_MARGIN):
    """Raise unless the drawn size sits inside one bin and clear of its edges."""
    for lmin, lmax in length_bins(bins, width):
        if lmin + margin <= length <= lmax - margin:
            return lmin, lmax
    raise ValueError(f"W={width:g} um L={length:g} um is on or outside a model bin edge")


# Deck

def sweep_deck(device, width, length, vds_values=VDS_VALUES):
    """Return the ngspice deck that sweeps |Vgs| at each |Vds| and writes one file per |Vds|."""
    if device.startswith("nfet"):
        rail = 0.0
        sources = "vgs g rail dc 0\nvds d rail dc 0"
    else:
        rail = SUPPLY
        sources = "vgs rail g dc 0\nvds rail d dc 0"

    vectors = " ".join(instance_vector(device, name) for name in OP_NAMES)
    lines = [
        f"* {device} W={width:g} L={length:g} gm/ID sweep",
        f".lib {LIBRARY} {CORNER}",
        f".temp {TEMPERATURE:g}",
        ".option sparse",
        f"vrail rail 0 dc {rail:g}",
        sources,
        f"xm d g rail rail {subcircuit(device)} w={width:g} l={length:g} nf=1 "
        + junction_geometry(width),
        ".control",
        f"save {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, vds in enumerate(vds_values):
        lines += [
            f"alter vds dc={vds:g}",
            f"dc vgs 0 {VGS_STOP:g} {VGS_STEP:g}",
            f"wrdata sweep{index}.txt {vectors}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, folder, timeout=RUN_TIMEOUT):
    """Run one deck in batch mode on one thread and return its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)

    # Reject any run that reports trouble, even with exit code 0
    problems = [line for line in log.splitlines() if FAILURE_PATTERN.search(line)]
    if result.returncode != 0 or problems:
        tail = "\n".join((problems or log.splitlines())[-15:])
        raise RuntimeError(f"ngspice failed (exit {result.returncode}) in {folder}:\n{tail}")
    return log


# Results

def read_wrdata(path, names, rows=None):
    """Read a wrdata file written with one scale and return {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written by ngspice")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")

    width = len(names) + 1
    header = lines[0].split()
    if len(header) != width:
        raise ValueError(f"{path}: header has {len(header)} fields, expected {width}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None

    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if rows is not None and len(data) != rows:
        raise ValueError(f"{path}: {len(data)} rows, expected {rows}")

    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


def table_columns(op, vds, width):
    """Turn operating-point values of one sweep into table columns with positive caps."""
    vgs = op["scale"]
    current = np.abs(op["id"])
    gm = op["gm"]

    # Add the overlap caps, because the BSIM4 intrinsic values leave them out
    cgg = op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"]
    cgs = -op["cgs"] + op["cgso"]
    cgd = -op["cgd"] + op["cgdo"]
    cdb = op["capbd"] - op["cbd"]
    cdd = op["cdd"] + op["cgdo"] + op["capbd"]

    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = gm / current
        ft = gm / (2 * math.pi * cgg)
        gm_gds = gm / op["gds"]

    return {
        "vds": np.full_like(vgs, vds), "vgs": vgs, "id": current, "gm": gm,
        "gds": op["gds"], "gmb": op["gmbs"], "cgg": cgg, "cgs": cgs, "cgd": cgd,
        "cdb": cdb, "cdd": cdd, "vth": np.abs(op["vth"]), "vdsat": np.abs(op["vdsat"]),
        "gm_id": gm_id, "ft": ft, "gm_gds": gm_gds, "id_w": current / width,
    }


def write_table(path, blocks):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(COLUMNS)]
    for block in blocks:
        for name in COLUMNS:
            if not np.all(np.isfinite(block[name])):
                raise ValueError(f"{path.name}: non-finite {name}")

        for row in zip(*(block[name] for name in COLUMNS)):
            lines.append(",".join(f"{value:.6e}" for value in row))

    # Write beside the target, then rename, so a reader never sees half a table
    scratch = path.with_suffix(".tmp")
    scratch.write_text("\n".join(lines) + "\n")
    scratch.replace(path)


def build_table(device, width, length, out):
    start = time.monotonic()
    points = int(round(VGS_STOP / VGS_STEP)) + 1
    with tempfile.TemporaryDirectory(prefix=f"gmid_{device}_") as folder:
        run_ngspice(sweep_deck(device, width, length), folder)

        blocks = []
        for index, vds in enumerate(VDS_VALUES):
            op = read_wrdata(Path(folder) / f"sweep{index}.txt", OP_NAMES, rows=points)
            if not np.allclose(op["scale"], np.arange(points) * VGS_STEP, atol=1e-9):
                raise ValueError(f"{device} L={length:g}: unexpected Vgs points at Vds={vds:g}")
            blocks.append(table_columns(op, vds, width))

    path = Path(out) / table_name(device, width, length)
    write_table(path, blocks)
    return path, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables of nfet_01v8 and pfet_01v8.")
    parser.add_argument("--out", type=Path, default=TABLE_FOLDER, help="folder for the CSV tables")
    arguments = parser.parse_args(argv)

    # Check every size against the kit's bins
    model_text = MODEL_FILE.read_text()
    jobs = []
    for device in DEVICES:
        bins = model_bins(device, model_text)
        for width in WIDTHS:
            edges = sorted({edge for pair in length_bins(bins, width) for edge in pair})
            print(f"{device} W={width:g} um length bin edges (um): "
                  + " ".join(f"{edge:g}" for edge in edges), flush=True)
            for length in LENGTHS:
                check_inside_bins(bins, width, length)
                jobs.append((device, width, length))

    # Run the sweeps two at a time
    start = time.monotonic()
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {pool.submit(build_table, *job, arguments.out): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            device, width, length = futures[future]
            label = f"{device} W={width:g} um L={length:g} um"
            try:
                path, seconds = future.result()
            except Exception as error:
                failures += 1
                print(f"{label} ... FAILED: {error}", flush=True)
                continue
            print(f"{label} ... done, {seconds:.1f} s ({path.name})", flush=True)

    print(f"{len(jobs) - failures} of {len(jobs)} tables written to {arguments.out} "
          f"in {time.monotonic() - start:.1f} s", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
