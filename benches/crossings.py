#!/usr/bin/env python3
"""Shortest benches at the crossings of the specification's ranges"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from corner_headers import header, library_path  # noqa: E402

# Process, supply, temperature and passives the sign-off corners leave out
CROSSINGS = [
    {"name": "ss_cold_low", "process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_hot_high", "process": "ff", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"},
    {"name": "ff_hot_high_1v89", "process": "ff", "vdd": 1.89, "temp": 85, "res": "high", "cap": "high"},
    {"name": "tt_cold_high", "process": "tt", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]
LNA_BENCHES = ["ac", "noise", "noise_gate", "loop", "kick", "sparams", "twotone"]
BLOCK_BENCHES = ["cgm_bias_op.sp", "cgm_bias_start.sp", "gate_replica_op.sp", "lna_core_ac.sp", "sf_buffer_ac.sp"]
ROW = re.compile(r"^row (?P<row>\S+), (?P<verdict>met|missed)[^:]*: (?P<value>\S+)", re.M)
FIGURE = re.compile(r"^(?P<name>[a-z_0-9]+)\s+=\s+(?P<value>\S+)\s*$", re.M)


def progress(message):
    print(message, file=sys.stderr, flush=True)


def corner_table(corner):
    lines = ["[[corner]]"]
    for key, value in corner.items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines)


def write_configuration(folder):
    """A configuration with the project's rows and benches at the crossings alone."""
    limits = (ROOT / "signoff" / "lna.limits.toml").read_text()
    limits = re.sub(r"(?ms)^\[\[corner\]\].*?(?=^\[|^#|\Z)", "", limits)
    project = (ROOT / "signoff" / "lna.toml").read_text()
    project = re.sub(r"(?m)^include = .*$", "", project)
    project = re.sub(r"(?ms)^\[\[fault\]\].*?(?=^\[|^#|\Z)", "", project)
    crossings = "\n\n".join(corner_table(corner) for corner in CROSSINGS)
    path = folder / "crossings.toml"
    path.write_text(f"# Written by benches/crossings.py\n{limits}\n{crossings}\n\n{project}")
    return path


def run_lna_bench(configuration, bench, corner):
    command = ["signoff", "sim", str(configuration.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    rows = [(match["row"], match["verdict"], match["value"]) for match in ROW.finditer(done.stdout)]
    if not rows:
        raise SystemExit(f"error: {' '.join(command)} gave no rows:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return rows


def run_block_bench(bench, corner, headers):
    text = (ROOT / "benches" / "blocks" / bench).read_text()
    text = re.sub(r"(?m)^\.lib .*$", f".include {headers / (corner + '.spice')}", text)
    done = subprocess.run(["ngspice", "-b"], input=text, cwd=ROOT / "benches" / "blocks", capture_output=True,
                          text=True, timeout=900)
    figures = [(match["name"], match["value"]) for match in FIGURE.finditer(done.stdout)]
    if not figures or re.search(r"(?im)^error", done.stdout + done.stderr):
        raise SystemExit(f"error: {bench} at {corner} failed:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossings and write a table")
    parser.add_argument("--out", default=str(ROOT / "runs" / "crossings.md"))
    arguments = parser.parse_args()
    folder = ROOT / "build" / "crossings"
    headers = folder / "headers"
    headers.mkdir(parents=True, exist_ok=True)

    # Write the corner headers and the configuration
    library = library_path()
    for corner in CROSSINGS:
        (headers / f"{corner['name']}.spice").write_text(header(library, corner))
    configuration = write_configuration(folder)
    progress(f"crossings: wrote {configuration} and headers in {headers}")

    # Run the LNA's benches, whose rows the configuration judges
    rows = {}
    for corner in CROSSINGS:
        for bench in LNA_BENCHES:
            progress(f"crossings: {bench} at {corner['name']}")
            for row, verdict, value in run_lna_bench(configuration, bench, corner["name"]):
                rows.setdefault(row, {}).setdefault(corner["name"], []).append((verdict, value))

    # Run the block testbenches
    blocks = {}
    for corner in CROSSINGS:
        for bench in BLOCK_BENCHES:
            progress(f"crossings: {bench} at {corner['name']}")
            for name, value in run_block_bench(bench, corner["name"], headers):
                blocks.setdefault((bench, name), {})[corner["name"]] = value

    # Write the table
    names = [corner["name"] for corner in CROSSINGS]
    lines = [
        "# Crossings",
        "",
        "Written by `make crossings` (`python3 benches/crossings.py`) with the netlists of `signoff/lna.toml`,",
        "so the core is extracted from its layout. A row's cell gives each printed value, and a value that",
        "misses its row is marked MISSED.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c['res']} |" for c in CROSSINGS]
    lines += ["", "## Rows", "", "| Row | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for row, cells in rows.items():
        text = []
        for name in names:
            values = cells.get(name, [])
            text.append(", ".join(value + (" MISSED" if verdict == "missed" else "") for verdict, value in values) or "not run")
        lines.append(f"| {row} | " + " | ".join(text) + " |")
    lines += ["", "## Block testbenches", "", "| Bench | Figure | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for (bench, name), cells in blocks.items():
        lines.append(f"| {bench} | {name} | " + " | ".join(cells.get(corner, "") for corner in names) + " |")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    missed = sorted({row for row, cells in rows.items() for values in cells.values() for verdict, _ in values if verdict == "missed"})
    progress(f"crossings: wrote {out}; rows missed at a crossing: {', '.join(missed) or 'none'}")


if __name__ == "__main__":
    main()
