# Device table loader

import math
import sys
from pathlib import Path

import numpy as np

TABLE_FOLDER = Path(__file__).resolve().parents[1] / "build" / "tables"
NOISE_FILE = "noise_fit.csv"

DEVICES = ("nfet_01v8", "pfet_01v8")

TABLE_COLUMNS = ("vds", "vgs", "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb",
                 "cdd", "vth", "vdsat", "gm_id", "ft", "gm_gds", "id_w")

NOISE_COLUMNS = ("device", "length", "gm_id", "gamma", "alpha", "gamma_over_alpha")

PER_WIDTH = ("cgg", "cgs", "cgd", "cdb", "cdd")


def device_name(device):
    """Return the short device name, accepting the full kit name as well."""
    name = device.removeprefix("sky130_fd_pr__")
    if name not in DEVICES:
        raise ValueError(f"unknown device '{device}', expected one of {', '.join(DEVICES)}")
    return name


def table_path(device, length, width=8, folder=None):
    folder = Path(folder) if folder is not None else TABLE_FOLDER
    return folder / f"{device_name(device)}_w{width:g}_l{length:g}.csv"


def read_csv(path, columns, text_columns=()):
    """Read a CSV with a header line and return {column: array} for the named columns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `make tables` to build it")

    lines = path.read_text().splitlines()
    if not any(line.strip() for line in lines):
        raise ValueError(f"{path} is empty: run `make tables` to rebuild it")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: header lacks {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        rows.append(fields)
    if not rows:
        raise ValueError(f"{path} holds no data rows")

    data = {}
    for name in columns:
        index = header.index(name)
        if name in text_columns:
            data[name] = np.array([row[index] for row in rows])
            continue
        try:
            values = np.array([float(row[index]) for row in rows])
        except ValueError:
            bad = next(number for number, row in enumerate(rows, start=2)
                       if not _is_number(row[index]))
            raise ValueError(f"{path}:{bad}: column {name} is not a number") from None
        if not np.all(np.isfinite(values)):
            bad = int(np.argmin(np.isfinite(values))) + 2
            raise ValueError(f"{path}:{bad}: column {name} is not finite")
        data[name] = values
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def table(device, length, width=8, vds=0.5, folder=None):
    """Return the columns of one device table at one |Vds|, sorted by |Vgs|.

    Voltages and currents are magnitudes in SI units, id_w is in A/um, and the
    *_w capacitances are in F/um.
    """
    path = table_path(device, length, width, folder)
    data = read_csv(path, TABLE_COLUMNS)

    # Select one drain voltage
    chosen = np.abs(data["vds"] - vds) < 1e-6
    if not np.any(chosen):
        found = ", ".join(f"{value:g}" for value in np.unique(data["vds"]))
        raise ValueError(f"{path} has no rows at Vds={vds:g} V (found {found})")
    order = np.argsort(data["vgs"][chosen])
    columns = {name: values[chosen][order] for name, values in data.items()}
    if np.any(np.diff(columns["vgs"]) <= 0):
        raise ValueError(f"{path}: repeated Vgs values at Vds={vds:g} V")

    # Add the per-width and ratio columns
    for name in PER_WIDTH:
        columns[f"{name}_w"] = columns[name] / width
    with np.errstate(divide="ignore", invalid="ignore"):
        columns["gds_gm"] = columns["gds"] / columns["gm"]
    return columns


def strong_inversion_branch(gm_id):
    """Return the indices of the branch where gm/ID falls monotonically with Vgs.

    The branch is traced down from the highest Vgs and stops at the gm/ID peak,
    so the noisy low-current end of the sweep is never reached.
    """
    gm_id = np.asarray(gm_id, dtype=float)
    last = len(gm_id) - 1
    if last < 1 or not (np.isfinite(gm_id[last]) and gm_id[last] > 0):
        raise ValueError("gm/ID has no usable strong-inversion end")
    first = last
    while first > 0 and np.isfinite(gm_id[first - 1]) and gm_id[first - 1] > gm_id[first]:
        first -= 1
    if first == last:
        raise ValueError("gm/ID does not fall with Vgs at the top of the sweep")
    return np.arange(first, last + 1)


def at_gm_id(device, length, gm_id, column, vds=0.5, width=8, folder=None):
    """Interpolate one column at a gm/ID on the moderate and strong inversion branch."""
    columns = table(device, length, width, vds, folder)
    if column not in columns:
        raise KeyError(f"no column '{column}', expected one of {', '.join(sorted(columns))}")

    branch = strong_inversion_branch(columns["gm_id"])
    x = columns["gm_id"][branch][::-1]
    y = columns[column][branch][::-1]
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID={gm_id:g} is outside {x[0]:.2f} to {x[-1]:.2f} /V for "
                         f"{device_name(device)} L={length:g} um at Vds={vds:g} V")
    return float(np.interp(gm_id, x, y))


def noise(device, length, gm_id, folder=None):
    """Return (gamma, alpha) at a gm/ID, interpolated from the noise fit."""
    folder = Path(folder) if folder is not None else TABLE_FOLDER
    path = folder / NOISE_FILE
    data = read_csv(path, NOISE_COLUMNS, text_columns=("device",))

    name = device_name(device)
    chosen = (data["device"] == name) & (np.abs(data["length"] - length) < 1e-9)
    if np.count_nonzero(chosen) < 2:
        raise ValueError(f"{path} has fewer than two points for {name} L={length:g} um")

    order = np.argsort(data["gm_id"][chosen])
    x = data["gm_id"][chosen][order]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{path}: repeated gm/ID for {name} L={length:g} um")
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID={gm_id:g} is outside the fitted {x[0]:.2f} to {x[-1]:.2f} /V "
                         f"for {name} L={length:g} um")

    gamma = float(np.interp(gm_id, x, data["gamma"][chosen][order]))
    alpha = float(np.interp(gm_id, x, data["alpha"][chosen][order]))
    if not (math.isfinite(gamma) and math.isfinite(alpha)):
        raise ValueError(f"{path}: non-finite noise fit for {name} L={length:g} um")
    return gamma, alpha


def print_summary(lengths, gm_ids=(8, 10, 12, 15), vds=0.5, width=8, folder=None):
    """Print the main design columns of every device and length at a few gm/ID."""
    print(f"{'device':<10} {'L/um':>5} {'gm/ID':>5} {'uA/um':>7} {'fT/GHz':>7} "
          f"{'cgg':>6} {'cgs':>6} {'cgd':>6} {'gm/gds':>7} {'Vgs/V':>6}   (caps in fF/um)")
    for device in DEVICES:
        for length in lengths:
            for gm_id in gm_ids:
                def value(column):
                    return at_gm_id(device, length, gm_id, column, vds, width, folder)

                print(f"{device:<10} {length:>5g} {gm_id:>5g} {value('id_w') * 1e6:>7.2f} "
                      f"{value('ft') / 1e9:>7.2f} {value('cgg_w') * 1e15:>6.3f} "
                      f"{value('cgs_w') * 1e15:>6.3f} {value('cgd_w') * 1e15:>6.3f} "
                      f"{value('gm_gds'):>7.1f} {value('vgs'):>6.3f}")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from design import gmid

    try:
        print_summary(gmid.LENGTHS)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
