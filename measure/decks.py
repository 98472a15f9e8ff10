"""Decks for command benches"""

import os
import re
import subprocess
from pathlib import Path

from measure.records import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench from signoff")
    return value


def command_deck(template, title, header, cells, osdi=None):
    """A deck from a bench that includes lna_cells.spice, with signoff's header and these cell files in its place."""
    template = Path(template)
    lines = template.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{template}: empty deck")
    body = []
    if osdi:
        body += [".control", f"pre_osdi {osdi}", ".endc"]
    body.append(f".include {header}")
    found = False
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)", line)
        if include and include[1] == "lna_cells.spice":
            body += [f".include {path}" for path in cells]
            found = True
        elif include and not Path(include[1]).is_absolute():
            body.append(f".include {template.parent / include[1]}")
        elif not re.match(r"\.param\s+vdd\s*=", line):
            body.append(line)
    if not found:
        raise MeasureError(f"{template}: no '.include lna_cells.spice' line to feed the cells through")
    return title + "\n" + "\n".join(body) + "\n"


def set_parameters(text, values):
    """Replace the value of each named '.param' line of a deck, which must hold exactly one."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.IGNORECASE | re.MULTILINE)
        text, count = pattern.subn(f".param {name}={value:.10g}", text)
        if count != 1:
            raise MeasureError(f"the deck has {count} '.param {name}=' lines, one was expected")
    return text


def run_ngspice(deck, folder, timeout):
    """Run one deck in batch mode, failing on a non-zero exit or an error line."""
    deck = Path(deck)
    log = folder / (deck.stem + ".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {deck}; see {log}")
    return log
