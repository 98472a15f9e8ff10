#!/usr/bin/env python3
"""Corner headers for hand runs of the block testbenches"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def section(library, name):
    """The model lines of one section of the kit's library, with its calls written out."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise SystemExit(f"error: {library} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(library, corner):
    text = "\n".join(section(library, corner["process"]))
    passive = corner.get("res", "typ")
    # The kit pairs its passive corners with typical transistors only, so the passive files are swapped in
    if passive != "typ":
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return f"{text}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"


def library_path():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("error: PDK_ROOT is not set")
    return Path(kit) / "sky130A/libs.tech/combined/sky130.lib.spice"


def main():
    parser = argparse.ArgumentParser(description="Write one model header per corner of the locked limits")
    parser.add_argument("--limits", default=str(ROOT / "signoff/lna.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "build/corners"))
    arguments = parser.parse_args()

    library = library_path()
    corners = tomllib.loads(Path(arguments.limits).read_text())["corner"]

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = out / f"{corner['name']}.spice"
        path.write_text(header(library, corner))
        print(f"corner headers: wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
