"""Kick decay time"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.decay import decay_time  # noqa: E402
from measure.records import MeasureError, write_record  # noqa: E402
from poststep import run_post_step  # noqa: E402

SCRIPT = ROOT / "benches" / "kick_post.py"
NS = 1e-9
KICK_END = 1 * NS
FINAL = 2e-3
KICK = 10e-3


def ringing(constant, frequency=1e9, stop=40 * NS, step=10e-12):
    """A 10 mV kick that rings down with the given envelope time constant from the kick's end."""
    time = np.arange(0, stop + step / 2, step)
    after = time - KICK_END
    envelope = KICK * np.exp(-np.clip(after, 0, None) / constant)
    vout = FINAL + np.where(after < 0, KICK * time / KICK_END, envelope * np.cos(2 * math.pi * frequency * after))
    return time, vout


def envelope_time(constant):
    """Time after the kick's end at which the envelope falls to 1 mV."""
    return constant * math.log(KICK / 1e-3)


def constant_for(peak):
    """Time constant whose envelope falls to 1 mV 0.04 ns after the given peak of 1 GHz ringing."""
    return (peak * 0.5 * NS + 0.04 * NS) / math.log(KICK / 1e-3)


def test_ringing_decays_at_the_envelope_time():
    # Put a peak of |cos| just before the envelope time, so the last excursion is within 0.04 ns of it
    for constant in (constant_for(5), constant_for(9), constant_for(14)):
        time, vout = ringing(constant)
        decay = decay_time(time, vout, KICK_END)
        print(f"time constant {constant / NS:.2f} ns: decay {decay / NS:.3f} ns, envelope {envelope_time(constant) / NS:.3f} ns")
        assert decay == pytest.approx(envelope_time(constant), abs=0.1 * NS)


def test_quiet_after_the_kick_gives_zero():
    time = np.arange(0, 20 * NS, 10e-12)
    vout = FINAL + KICK * np.clip(1 - np.abs(time - 0.5 * NS) / (0.4 * NS), 0, None)
    assert decay_time(time, vout, KICK_END) == 0.0


def test_growing_oscillation_fails():
    time, vout = ringing(-20 * NS)
    with pytest.raises(MeasureError, match="record's end|not settled"):
        decay_time(time, vout, KICK_END)


def test_late_excursion_is_undecided():
    time, vout = ringing(1 * NS)
    vout = vout + np.where((time > 38.6 * NS) & (time < 38.7 * NS), 5e-3, 0)
    with pytest.raises(MeasureError, match="not settled"):
        decay_time(time, vout, KICK_END)


def test_kick_that_did_not_land_fails():
    time, vout = ringing(2 * NS)
    small = FINAL + 0.05 * (vout - FINAL)
    with pytest.raises(MeasureError, match="did not land"):
        decay_time(time, small, KICK_END)


def run_script(folder, *options):
    return run_post_step(SCRIPT, folder, *options)


@pytest.mark.parametrize("constants", [(constant_for(9), constant_for(13)), (constant_for(13), constant_for(9))])
def test_script_prints_both_files(tmp_path, constants):
    for name, constant in zip(("kick_source.txt", "kick_open.txt"), constants):
        time, vout = ringing(constant, stop=30 * NS, step=20e-12)
        write_record(tmp_path / name, "time", time, {"vout": vout})

    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("decay_ns")]
    assert values == pytest.approx([envelope_time(constant) / NS for constant in constants], abs=0.1)


def test_script_fails_on_missing_file(tmp_path):
    time, vout = ringing(2 * NS)
    write_record(tmp_path / "kick_source.txt", "time", time, {"vout": vout})
    result = run_script(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "kick_open.txt: missing file" in result.stderr
    assert "decay_ns" not in result.stdout
