"""Wiring balance reader of the layout check"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from check_balance import BalanceError, balance, main  # noqa: E402

NETLIST = """* lna_core, extracted by Magic
.subckt lna_core inp inn g1p g1n vss
X0 g1p inn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
Cw0 g1p vss 20f
Cw1 g1p inp 1.5e-15
Cw2 g1n vss {g1n}
Cw3 g3p vss 10f
Cw4 g3n vss {g3n}
Cw5 g1p g1n 0.5f
Cw6 g2p vss 12f
Cw7 g2n vss 12f
Cw8 g2p g2n 1f
Cw9 shp inp 3f
Cw10 shn inn 3f
Cw11 ocp vss 4f
Cw12 ocn vss 4.5f
.ends lna_core
"""


def write(tmp_path, g1n="21f", g3n="10f"):
    path = tmp_path / "lna_core.spice"
    path.write_text(NETLIST.format(g1n=g1n, g3n=g3n))
    return path


def test_known_totals(tmp_path):
    print("checking the sums of a small netlist")
    rows = balance(write(tmp_path))
    assert [(row[0], row[2]) for row in rows] == [("g1p", "g1n"), ("g3p", "g3n"), ("g2p", "g2n"), ("shp", "shn"),
                                                  ("ocp", "ocn")]
    assert rows[0][1] == pytest.approx(22.0)
    assert rows[0][3] == pytest.approx(21.5)
    assert rows[1][1] == pytest.approx(rows[1][3])
    assert rows[2][1] == pytest.approx(13.0) and rows[2][3] == pytest.approx(13.0)
    assert rows[4][3] - rows[4][1] == pytest.approx(0.5)


@pytest.mark.parametrize("g1n, g3n", [("30f", "4e-15"), ("5f", "25f")])
def test_unequal_both_ways(tmp_path, g1n, g3n):
    print(f"checking g1n={g1n}, g3n={g3n}")
    first, second, *_ = balance(write(tmp_path, g1n, g3n))
    assert (first[1] > first[3]) == (g1n == "5f")
    assert (second[1] > second[3]) == (g3n == "4e-15")


def test_missing_file(tmp_path):
    print("checking a missing netlist")
    with pytest.raises(BalanceError):
        balance(tmp_path / "absent.spice")


def test_missing_net(tmp_path):
    print("checking a netlist without g3n")
    path = tmp_path / "lna_core.spice"
    path.write_text(NETLIST.format(g1n="21f", g3n="10f").replace("Cw4 g3n vss 10f\n", ""))
    with pytest.raises(BalanceError):
        balance(path)


def test_unreadable_value(tmp_path):
    print("checking a capacitor value that cannot be read")
    with pytest.raises(BalanceError):
        balance(write(tmp_path, g1n="many"))


def test_command_fails_without_file(tmp_path, monkeypatch):
    print("checking the command's exit code on a missing netlist")
    monkeypatch.setattr(sys, "argv", ["check_balance.py", str(tmp_path / "absent.spice")])
    assert main() == 1
