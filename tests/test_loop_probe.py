"""Loop probe tests on loops with a known gain"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "benches" / "loop_probe.spice"

# Transconductance, output load, feedback-input load, expected differential loop gain
CASES = [
    (-1e-3, 1e3, 1e3, 0.5),
    (1e-3, 1e3, 1e3, -0.5),
    (-2e-3, 2e3, 500.0, 0.8),
    (-2e-3, 500.0, 2e3, 0.8),
]


def known_loop(transconductance, output_load, input_load):
    """Each output driven by its own side's feedback input; a crosswise route and the probe close the loop."""
    return f"""Known differential loop
gp 0 coutp fbp 0 {transconductance:g}
gn 0 coutn fbn 0 {transconductance:g}
routp coutp 0 {output_load:g}
routn coutn 0 {output_load:g}
rinp fbp 0 {input_load:g}
rinn fbn 0 {input_load:g}
vroutep coutn routep 0
vrouten coutp routen 0
.include {PROBE}
.end
"""


def run_probe(folder, deck):
    path = folder / "known_loop.sp"
    path.write_text(deck)
    print(f"loop probe: running ngspice on {path}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"(?m)^loop_gain\s*=\s*(\S+)", done.stdout)
    if done.returncode != 0 or not match:
        raise AssertionError(f"ngspice gave no loop_gain:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return float(match[1])


@pytest.mark.parametrize("transconductance, output_load, input_load, expected", CASES)
def test_known_loop_gain(tmp_path, transconductance, output_load, input_load, expected):
    # The loop gain is -gm times both loads in parallel: a probe that dropped the input load would read 2 or 4
    assert run_probe(tmp_path, known_loop(transconductance, output_load, input_load)) == pytest.approx(expected, rel=0.01)


def test_deck_without_probe_gives_no_figure(tmp_path):
    deck = known_loop(-1e-3, 1e3, 1e3).replace(f".include {PROBE}\n", "")
    with pytest.raises(AssertionError, match="no loop_gain"):
        run_probe(tmp_path, deck)
