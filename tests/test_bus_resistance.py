"""Bus resistance added to a netlist"""

import contextlib
import math
import os
import sys
from pathlib import Path

import pytest

from measure.bus_resistance import Net, add_bus_resistance, corner_resistance, drawn_net, effective_ohms
from measure.records import MeasureError

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* cells
.subckt lna_core inp inn coutp vdd vss
xm1 d1 g1 inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.16
+ ad=1 as=1 pd=1 ps=1
xm2 inp g2 s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.2
xm3 inp g3 s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.2
xc1 g1n inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
c9 inp vss 1e-15
xrl vdd coutp vss sky130_fd_pr__res_high_po w=5.73 l=12.28
xm9 inn g1n d1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.16
.ends lna_core
"""

# A 30 um met2 bus, 1 um wide, fed at x = 0 and tapped at 5, 15 and 25 um. At 0.1 Ohm/sq the taps
# sit 0.5, 1.1667 and 1.5 Ohm from the port at a third of an ampere each, a mean of 1.0556 Ohm.
SHEETS = {"met2": 0.1, "met3": 0.05, "via2": 2.0}
BUS = Net(shapes=(("met2", 0.0, 0.0, 30.0, 1.0),), cuts=(), port=("met2", 0.0, 0.0, 0.0, 1.0),
          taps=(("met2", 5.0, 0.5), ("met2", 15.0, 0.5), ("met2", 25.0, 0.5)))
BUS_OHMS = 1.0556


def write_kit(folder, rm3="0.0407"):
    """A header, a passive-corner file and a resistor model file, as the kit and signoff lay them out."""
    rescap = folder / "rescap" / "res_low__cap_low.spice"
    rescap.parent.mkdir(parents=True, exist_ok=True)
    rescap.write_text("* SKY130 Spice File.\n.param\n+ rp1=44\n+ rm1=0.111\n+ rm2=0.111\n"
                      f"+ rm3={rm3}\n+ rm4=0.0407\n+ rcvia=2.75\n+ rcvia2=1.373\n+ rcvia3=1.373\n")
    lines = []
    for suffix, tc1 in (("sky130_fd_pr__res_generic_m1", 3.179e-3), ("sky130_fd_pr__res_generic_m2", 3.161e-3),
                        ("sky130_fd_pr__res_generic_m3", 3.424e-3), ("sky130_fd_pr__res_generic_m4", 3.424e-3),
                        ("rvia", 1.081e-3), ("rvia2", 2.366e-3), ("rvia3", 2.366e-3)):
        lines += [f".param   tc1{suffix}=   {tc1}", f".param   tc2{suffix}=  -7.739e-7"]
    models = folder / "continuous" / "models_resistors.spice"
    models.parent.mkdir(parents=True, exist_ok=True)
    models.write_text("\n".join(lines) + "\n")
    header = folder / "header.spice"
    header.write_text(f"* ss, 1.71 V, 85 C\n.include {models}\n.include {rescap}\n"
                      f".include {folder}/rescap/res_low__cap_low__lin.spice\n.temp 85\n")
    return header


# The test buses are 1 um wide, so they are solved on quarter-micron cells
FINE = 0.25


def test_known_resistance_of_a_tapped_bus():
    value = effective_ohms(BUS, SHEETS, step=FINE)
    print(f"bus resistance: {value:.4f} Ohm against {BUS_OHMS} Ohm")
    assert value == pytest.approx(BUS_OHMS, rel=0.03)
    # Close to a third of the 3 Ohm end to end, as for a bus tapped uniformly
    assert value / 3.0 == pytest.approx(1 / 3, rel=0.1)


def test_lead_and_cuts_add_in_series():
    # A 10 um met3 lead, 1 um wide, drops to the bus through two via2 cuts at its left end:
    # 9.3 um of met3 (0.465 Ohm), the cuts in parallel (1 Ohm), 0.7 um of met2 (0.07 Ohm), then the bus
    lead = Net(shapes=(("met3", -10.0, 0.0, 0.0, 1.0), ("met2", -1.0, 0.0, 30.0, 1.0)),
               cuts=(("via2", -0.8, 0.2, -0.6, 0.4), ("via2", -0.8, 0.6, -0.6, 0.8)),
               port=("met3", -10.0, 0.0, -10.0, 1.0), taps=BUS.taps)
    value = effective_ohms(lead, SHEETS, step=FINE)
    print(f"lead, cuts and bus: {value:.4f} Ohm")
    assert value == pytest.approx(0.465 + 1.0 + 0.07 + BUS_OHMS, rel=0.03)


def test_resistor_goes_between_the_port_and_its_devices():
    text, added = add_bus_resistance(NETLIST, "lna_core", {"inp": BUS_OHMS, "coutp": 0.25})
    print(f"bus resistors: {added}")
    assert added == [("inp", "inp_bus", BUS_OHMS, 3), ("coutp", "coutp_bus", 0.25, 1)]
    lines = text.splitlines()
    assert "xm1 d1 g1 inp_bus vss sky130_fd_pr__nfet_01v8 w=4 l=0.16 ad=1 as=1 pd=1 ps=1" in lines
    assert "xm2 inp_bus g2 s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.2" in lines
    assert "xm3 inp_bus g3 s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.2" in lines
    assert "xrl vdd coutp_bus vss sky130_fd_pr__res_high_po w=5.73 l=12.28" in lines
    assert "rbus0 inp inp_bus 1.0556" in lines
    assert "rbus1 coutp coutp_bus 0.25" in lines
    # The capacitors stay on the port, and the other side is untouched
    assert "xc1 g1n inp sky130_fd_pr__cap_mim_m3_1 w=11 l=11" in lines
    assert "c9 inp vss 1e-15" in lines
    assert "xm9 inn g1n d1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.16" in lines
    assert lines.index("rbus1 coutp coutp_bus 0.25") < lines.index(".ends lna_core")


def test_missing_cell_port_or_bad_value_fails():
    print("bus resistance: checking the failures")
    with pytest.raises(MeasureError, match="no subcircuit"):
        add_bus_resistance(NETLIST, "lna_cor", {"inp": 1.0})
    with pytest.raises(MeasureError, match="not a port"):
        add_bus_resistance(NETLIST, "lna_core", {"inq": 1.0})
    with pytest.raises(MeasureError, match="no transistor or resistor"):
        add_bus_resistance(NETLIST.replace("xm9 inn", "xm9 d9"), "lna_core", {"inn": 1.0})
    for value in (math.nan, -1.0, 0.0, "1.0"):
        with pytest.raises(MeasureError, match="not a positive number"):
            add_bus_resistance(NETLIST, "lna_core", {"inp": value})
    with pytest.raises(MeasureError, match="no .ends"):
        add_bus_resistance(NETLIST.replace(".ends lna_core", ""), "lna_core", {"inp": 1.0})


def test_tap_or_port_off_the_metal_fails():
    with pytest.raises(MeasureError, match="tap lies on no shape"):
        effective_ohms(Net(BUS.shapes, (), BUS.port, (("met2", 31.0, 0.5),)), SHEETS)
    with pytest.raises(MeasureError, match="port covers no shape"):
        effective_ohms(Net(BUS.shapes, (), ("met2", -5.0, 0.0, -5.0, 1.0), BUS.taps), SHEETS)
    apart = (("met2", 0.0, 0.0, 10.0, 1.0), ("met2", 12.0, 0.0, 30.0, 1.0))
    with pytest.raises(MeasureError, match="not joined"):
        effective_ohms(Net(apart, (), BUS.port, BUS.taps), SHEETS)
    with pytest.raises(MeasureError, match="no sheet resistance"):
        effective_ohms(BUS, {"met3": 0.05})


def test_corner_resistance_from_the_kit_files(tmp_path):
    header = write_kit(tmp_path)
    resistance = corner_resistance(header, 85.0)
    print(f"kit resistance at 85 C: {resistance}")
    assert resistance["met3"] == pytest.approx(0.0407 * (1 + 3.424e-3 * 55 - 7.739e-7 * 55**2), rel=1e-9)
    assert resistance["via2"] == pytest.approx(1.373 * (1 + 2.366e-3 * 55 - 7.739e-7 * 55**2), rel=1e-9)
    assert corner_resistance(header, 30.0)["met2"] == pytest.approx(0.111, rel=1e-12)


def test_garbled_or_missing_kit_value_fails(tmp_path):
    print("kit resistance: checking the failures")
    with pytest.raises(MeasureError, match="plain number"):
        corner_resistance(write_kit(tmp_path / "garbled", rm3="0.04o7"), 85.0)
    header = write_kit(tmp_path / "missing")
    rescap = tmp_path / "missing" / "rescap" / "res_low__cap_low.spice"
    rescap.write_text(rescap.read_text().replace("+ rm3=0.0407\n", ""))
    with pytest.raises(MeasureError, match="no parameter rm3"):
        corner_resistance(header, 85.0)
    header = write_kit(tmp_path / "plain")
    header.write_text(header.read_text().replace("rescap/res_low__cap_low.spice\n", "rescap/other.spice\n"))
    with pytest.raises(MeasureError, match="one rescap corner file"):
        corner_resistance(header, 85.0)


def test_kit_typical_values_match_its_technology_lef(tmp_path):
    # The kit's typical corner at its 30 C reference gives the standard cells' nominal LEF values
    root = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    header = tmp_path / "header.spice"
    header.write_text(f".include {root}/continuous/models_resistors.spice\n"
                      f".include {root}/rescap/res_typical__cap_typical.spice\n")
    resistance = corner_resistance(header, 30.0)
    print(f"kit typical resistance: {resistance}")
    assert resistance["met2"] == pytest.approx(0.125)
    assert resistance["met3"] == pytest.approx(0.047)
    assert resistance["via2"] == pytest.approx(3.41)


def test_drawn_core_buses_reach_every_device_piece():
    sys.path.insert(0, str(ROOT / "layout"))
    import lna_core

    print("bus resistance: drawing lna_core")
    with contextlib.redirect_stdout(sys.stderr):
        core = lna_core.build()
        rows, arrays, strips = lna_core.pieces()
    pieces = {cell.name: (cell, pins) for group in (rows, arrays, strips) for cell, pins in group.values()}
    devices = {cell.name for group in (rows, strips) for cell, _ in group.values()}
    resistance = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "via1": 4.5, "via2": 3.41, "via3": 3.41}
    reached = {"inp": ("m1_row", "m2_row", "m3_row"), "inn": ("m1_row", "m2_row", "m3_row"),
               "coutp": ("m1c_row", "rl"), "coutn": ("m1c_row", "rl")}
    for net, names in reached.items():
        drawn = drawn_net(core.cell, pieces, net, lna_core.LAYERS, devices)
        value = effective_ohms(drawn, resistance)
        print(f"  {net}: {len(drawn.shapes)} shapes, {len(drawn.cuts)} cuts, {len(drawn.taps)} taps, {value:.3f} Ohm")
        assert 0.05 < value < 10

        # Check that every device piece on the net has taps
        for reference in core.cell.references:
            if reference.cell.name in names:
                (x0, y0), (x1, y1) = reference.bounding_box()
                assert any(x0 <= x <= x1 and y0 <= y <= y1 for _, x, y in drawn.taps), \
                    f"no tap of {net} in {reference.cell.name}"
