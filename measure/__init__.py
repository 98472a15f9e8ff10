"""LNA bench measurements"""

import os
import sys
from pathlib import Path

from measure.records import MeasureError, read_record


def add_run_directory(parser):
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")


def run_directory(parser, arguments):
    """The run folder from --dir or SIGNOFF_DIR, or a usage error."""
    if not arguments.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    folder = Path(arguments.dir)
    if not folder.is_dir():
        parser.error(f"run folder {folder} does not exist")
    return folder


def progress(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def parse_list(text):
    """Comma-separated numbers."""
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise MeasureError(f"'{text}' is not a comma-separated list of numbers") from None


def gain_mode():
    """The gain mode that the sign-off's lg parameter sets for this run, high when it sets none."""
    value = os.environ.get("SIGNOFF_LG", "0")
    try:
        return "low" if float(value) > 0.5 else "high"
    except ValueError:
        raise MeasureError(f"SIGNOFF_LG is '{value}', not a number") from None


def run_post(main):
    """Run a post step, turning a MeasureError into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        progress(f"error: {error}")
        sys.exit(1)


__all__ = [
    "MeasureError",
    "add_run_directory",
    "figure",
    "gain_mode",
    "parse_list",
    "progress",
    "read_record",
    "run_directory",
    "run_post",
]
