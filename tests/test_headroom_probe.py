"""Headroom probes against the devices' own operating points"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "benches" / "headroom_probe.spice"
STUB = ROOT / "tests" / "cases" / "measure" / "headroom_stub.spice"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Each probe against the stub device whose terminals it copies
DEVICES = {
    "m1_sat": "xdut.xopen.xcore.xm1",
    "m1c_sat": "xdut.xopen.xcore.xm1c",
    "m2_sat": "xdut.xopen.xcore.xm2",
    "m3_sat": "xdut.xopen.xcore.xm3",
}


def own_margin(device):
    model = f"@m.{device}.msky130_fd_pr__nfet_01v8"
    return f"{model}[vds] - {model}[vdsat]"


def run(folder, stub_text, kit):
    checks = "\n".join(f"let {name}_own = {own_margin(device)}" for name, device in DEVICES.items())
    prints = " ".join(f"{name}_own" for name in DEVICES)
    deck = folder / "probe.sp"
    deck.write_text(
        f"Headroom probes on a stub\n.lib {kit / LIBRARY} tt\n{stub_text}\n.include {PROBE}\n"
        f".control\n{checks}\nprint {prints}\n.endc\n.end\n"
    )
    print(f"headroom probe: running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    return done, found


@pytest.fixture
def kit():
    import os

    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LIBRARY).is_file():
        pytest.fail("PDK_ROOT does not hold the SKY130 kit, so the probes can't be checked")
    return Path(root)


def test_probes_equal_the_devices(tmp_path, kit):
    done, found = run(tmp_path, STUB.read_text(), kit)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    for name in DEVICES:
        assert found[name] == pytest.approx(found[f"{name}_own"], abs=2e-3), name
    # M1, M1c and M3 are saturated and M2 is in triode, so the signs tell them apart
    assert found["m1_sat"] > 0.1
    assert found["m1c_sat"] > 0.1
    assert found["m3_sat"] > 0.1
    assert found["m2_sat"] < -0.05


def test_a_renamed_node_fails(tmp_path, kit):
    # An extraction that lost the name g3p leaves the probe's copy floating, and the run must not give figures
    done, found = run(tmp_path, STUB.read_text().replace("g3p", "g3x"), kit)
    assert "m3_sat" not in found
    assert re.search(r"(?i)error", done.stdout + done.stderr)
