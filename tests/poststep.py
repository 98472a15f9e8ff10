"""Post steps run from the tests"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post_step(script, folder, *options):
    """Run a post step on a run folder, as the sign-off tool does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(script), *options], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def figures(stdout):
    """Every value printed under each name, in order."""
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name.strip(), []).append(float(value))
    return found
