"""Stack probes against the devices' own operating points"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PROBES = ROOT / "benches" / "stack_probes.spice"
STUB = ROOT / "tests" / "cases" / "measure" / "stack_stub.spice"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Each probe against the stub device whose terminals it copies
DEVICES = {
    "m1p": ("xqm1p", "xdut.xopen.xcore.xm1p"),
    "m1n": ("xqm1n", "xdut.xopen.xcore.xm1n"),
    "m1cp": ("xqm1cp", "xdut.xopen.xcore.xm1cp"),
    "m1cn": ("xqm1cn", "xdut.xopen.xcore.xm1cn"),
    "m2p": ("xqm2p", "xdut.xopen.xcore.xm2p"),
    "m2n": ("xqm2n", "xdut.xopen.xcore.xm2n"),
    "m3p": ("xqm3p", "xdut.xopen.xcore.xm3p"),
    "m3n": ("xqm3n", "xdut.xopen.xcore.xm3n"),
}
SATURATED = ["m1p", "m1cp", "m3p", "m1cn", "m2n"]
TRIODE = ["m2p", "m1n", "m3n"]


def margin(device):
    model = f"@m.{device}.msky130_fd_pr__nfet_01v8"
    return f"{model}[vds] - {model}[vdsat]"


def run(folder, name, kit, probes):
    """Run an operating point of the stub, with or without the probes, and return every printed value."""
    lines = []
    if probes:
        for column, (probe, device) in DEVICES.items():
            lines.append(f"let {column}_probe = {margin(probe)}")
            lines.append(f"let {column}_own = {margin(device)}")
    include = f".include {PROBES}\n" if probes else ""
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"Stack probes on a stub\n.lib {kit / LIBRARY} tt\n.include {STUB}\n{include}.op\n"
        ".control\nset num_threads=1\nset numdgt=12\nrun\n" + "\n".join(lines) + "\nprint all\n.endc\n.end\n"
    )

    # Print all so that every source's branch current comes back at twelve digits
    print(f"stack probes: running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    for key, value in re.findall(r"(?m)^(\S+)\s*=\s*(\S+)\s*$", done.stdout):
        found[key.lower()] = float(value)
    return found


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LIBRARY).is_file():
        pytest.fail("PDK_ROOT does not hold the SKY130 kit, so the stack probes can't be checked")
    return Path(root)


@pytest.fixture(scope="module")
def with_probes(kit, tmp_path_factory):
    return run(tmp_path_factory.mktemp("stack_probes"), "with_probes", kit, probes=True)


@pytest.fixture(scope="module")
def without_probes(kit, tmp_path_factory):
    return run(tmp_path_factory.mktemp("stack_probes"), "without_probes", kit, probes=False)


def test_probes_equal_the_devices(with_probes):
    for column in DEVICES:
        probe = with_probes[f"{column}_probe"]
        own = with_probes[f"{column}_own"]
        print(f"stack probes: {column} probe {probe * 1e3:8.2f} mV, device {own * 1e3:8.2f} mV")
        assert probe == pytest.approx(own, abs=2e-3), column


def test_stub_tells_sides_and_devices_apart(with_probes):
    # Check the stub's regions, so that a probe on the wrong side or device would miss by far more than 2 mV
    own = {column: with_probes[f"{column}_own"] for column in DEVICES}
    print(f"stack probes: saturated {SATURATED}, triode {TRIODE}")
    for column in SATURATED:
        assert own[column] > 0.1, column
    for column in TRIODE:
        assert own[column] < -0.01, column
    for column in DEVICES:
        for other in DEVICES:
            if other != column:
                assert abs(with_probes[f"{column}_probe"] - own[other]) > 0.02, (column, other)


def test_probes_draw_no_current_from_the_stub(with_probes, without_probes):
    # Compare every stub source, the pin sources vinp and vinn among them
    branches = sorted(key for key in without_probes if key.endswith("#branch"))
    print(f"stack probes: comparing {len(branches)} source currents")
    assert "vinp#branch" in branches and "vinn#branch" in branches
    for branch in branches:
        change = with_probes[branch] - without_probes[branch]
        print(f"stack probes: {branch} {without_probes[branch] * 1e6:10.4f} uA, changed {change * 1e9:+.4f} nA")
        assert abs(change) < 1e-9, branch
