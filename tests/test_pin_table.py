"""Pin table of a drawn cell"""

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from pin_table import PinError, pin_rows, table  # noqa: E402


def cell(path, labels, size=(40.0, 100.0)):
    """A cell of one outline with the given (text, x, y, layer) labels."""
    library = gdstk.Library()
    top = library.new_cell("lna_core")
    top.add(gdstk.rectangle((0, 0), size, layer=235, datatype=4))
    for text, x, y, layer in labels:
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=5))
    library.write_gds(str(path))
    return path


def test_edges_positions_and_metals(tmp_path):
    print("pin table: reading a cell with one pin on each edge and one inside")
    gds = cell(tmp_path / "pins.gds", [("inp", 0.3, 80, 70), ("inn", 39.7, 80, 70), ("vss", 20, 0.2, 68),
                                       ("vdd", 20, 99.5, 69), ("coutp", 15, 50, 71)])
    rows, size = pin_rows(gds, ["inp", "inn", "vss", "vdd", "coutp"])
    assert size == pytest.approx((40, 100))
    assert [(port, edge, metal) for port, edge, _, _, metal in rows] == [
        ("inp", "left", "met3"), ("inn", "right", "met3"), ("vss", "bottom", "met1"), ("vdd", "top", "met2"),
        ("coutp", "inside", "met4")]
    assert rows[1][2:4] == pytest.approx((39.7, 80))
    text = table(rows, size)
    assert "40.00 by 100.00 um" in text and "inside" in text


def test_missing_port_or_unknown_layer_fails(tmp_path):
    gds = cell(tmp_path / "pins.gds", [("inp", 0.3, 80, 70)])
    with pytest.raises(PinError, match="port inn has no label"):
        pin_rows(gds, ["inp", "inn"])
    odd = cell(tmp_path / "odd.gds", [("inp", 0.3, 80, 93)])
    with pytest.raises(PinError, match="no metal"):
        pin_rows(odd, ["inp"])
