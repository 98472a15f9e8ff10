"""Sizing analysis of the LNA core"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from design import halfcircuit as hc  # noqa: E402
from design import stack  # noqa: E402
from design import tables  # noqa: E402

BOLTZMANN = hc.BOLTZMANN
ROOM = 300.15


@dataclasses.dataclass
class Sizing:
    """The chosen point, per side. Currents are per finger of 8 um.

    M1 is drawn as 28 fingers of 4 um; the tables hold 8 um fingers, so it is modelled as 14.
    """

    m1_fingers: int = 14
    m1c_fingers: int = 14
    m1_length: float = 0.16
    m2_fingers: int = 8
    m3_fingers: int = 9
    sink_length: float = 0.2
    finger_current: float = 68e-6
    unit_degeneration: float = 2.86e3
    rl: float = 384.0
    c1: float = 1.8e-12
    rg: float = 80e3
    c2: float = 1.5e-12
    r3: float = 80e3
    c3: float = 0.114e-12
    c3_shunt: float = 0.087e-12
    rb2: float = 240e3
    c_pin_wire: float = 40e-15
    c_out_wire: float = 25e-15
    follower_width: float = 240.0
    follower_current: float = 1.71e-3
    follower_source_units: int = 36
    buffer_input: float = 60e-15
    # Low-gain switches: on-resistance from a DC run of each at its nodes' level at tt, and the shunts' strips
    gate1_switch: float = 65.0
    # The off gate switch's junctions on each of M1's gates, from a single-device run at 1.3 V
    gate1_switch_off: float = 50e-15
    gate2_switch: float = 140.0
    pin_switch: float = 28.0
    out_switch: float = 135.0
    pin_shunt: float = 100.0
    out_shunt: float = 180.0


FINGER = 8.0
SOURCE_UNIT = 4.0


def device_at(device, length, current_density, vds):
    """Small-signal values per um at a current density in A/um, from the gm/ID tables."""
    columns = tables.table(device, length, vds=vds)
    branch = tables.strong_inversion_branch(columns["gm_id"])
    density = columns["id_w"][branch]
    if not density[0] <= current_density <= density[-1]:
        raise ValueError(f"{device} L={length:g}: {current_density * 1e6:g} uA/um is outside the table")

    def pick(name):
        return float(np.interp(current_density, density, columns[name][branch]))

    return {
        "gm_id": pick("gm_id"),
        "gm": pick("gm") / FINGER,
        "gds": pick("gds") / FINGER,
        "gmb": pick("gmb") / FINGER,
        "cgs": pick("cgs_w"),
        "cgd": pick("cgd_w"),
        "cdb": pick("cdb_w"),
        "ft": pick("ft"),
    }


def gamma_at_500mhz(device, length, gm_id):
    """Drain noise over 4kT gm at 500 MHz, flicker included, from the single-device .noise runs."""
    path = tables.TABLE_FOLDER / tables.NOISE_FILE
    data = tables.read_csv(path, ("device", "length", "gm_id", "gm", "s_id_total"), text_columns=("device",))
    chosen = (data["device"] == device) & np.isclose(data["length"], length)
    order = np.argsort(data["gm_id"][chosen])
    x = data["gm_id"][chosen][order]
    y = (data["s_id_total"][chosen] / (4 * BOLTZMANN * ROOM * data["gm"][chosen]))[order]
    return float(np.interp(gm_id, x, y))


def transistor(device, length, fingers, current, vds, degeneration=0.0):
    width = fingers * FINGER
    values = device_at(device, length, current / width, vds)
    gamma = gamma_at_500mhz(device, length, min(max(values["gm_id"], 6.0), 14.0))
    return hc.Transistor(
        gm=values["gm"] * width, gds=values["gds"] * width, gmb=values["gmb"] * width,
        cgs=values["cgs"] * width, cgd=values["cgd"] * width, cdb=values["cdb"] * width,
        csb=values["cdb"] * width, gamma_gm=gamma, degeneration=degeneration,
    ), values


def build(sizing):
    """The half circuit at the chosen point, with each device's table values."""
    s = sizing
    i2 = s.m2_fingers * s.finger_current
    i3 = s.m3_fingers * s.finger_current
    i1 = i2 + i3
    m1, m1_values = transistor("nfet_01v8", s.m1_length, s.m1_fingers, i1, 0.2)
    m1c, m1c_values = transistor("nfet_01v8", s.m1_length, s.m1c_fingers, i1, 0.5)
    m2, m2_values = transistor("nfet_01v8", s.sink_length, s.m2_fingers, i2, 0.2, s.unit_degeneration / s.m2_fingers)
    m3, m3_values = transistor("nfet_01v8", s.sink_length, s.m3_fingers, i3, 0.2, s.unit_degeneration / s.m3_fingers)

    # Follower and its current source, referred to the core output
    follower = device_at("pfet_01v8", 0.16, s.follower_current / s.follower_width, 0.9)
    source = device_at("pfet_01v8", 0.7, s.follower_current / (s.follower_source_units * SOURCE_UNIT), 0.9)
    gm_follower = follower["gm"] * s.follower_width
    gm_source = source["gm"] * s.follower_source_units * SOURCE_UNIT
    four_kt = 4 * BOLTZMANN * ROOM
    buffer_voltage = four_kt * (1 / gm_follower + gm_source / gm_follower**2)

    core = hc.Core(
        m1=m1, m1c=m1c, m2=m2, m3=m3, rl=s.rl, c1=s.c1, rg=s.rg, c2=s.c2, r3=s.r3,
        c3=s.c3, rb2=s.rb2, c3_shunt=s.c3_shunt, c_pin=s.c_pin_wire, c_gate1=s.gate1_switch_off,
        c_out=s.c_out_wire + s.buffer_input, temperature=ROOM,
    )
    # The buffer's noise voltage becomes an output noise power directly
    core.buffer_noise = buffer_voltage
    summary = {"i1": i1, "i2": i2, "i3": i3, "m1": m1_values, "m1c": m1c_values, "m2": m2_values, "m3": m3_values,
               "gm_follower": gm_follower, "gm_source": gm_source}
    return core, summary


def predictions(core):
    frequencies = (100e6, 500e6, 1e9)
    s11 = [20 * math.log10(abs(hc.s11(core, frequency))) for frequency in frequencies]
    sweep = np.logspace(6, 10, 81)
    return {
        "a_neg": hc.a_neg(core),
        "a_pos": hc.a_pos(core),
        "b_pos": hc.b_pos(core),
        "gin_ms": hc.input_conductance(core) * 1e3,
        "zin_diff_500": 2 * hc.input_impedance(core, 500e6),
        "s11_db": dict(zip(frequencies, s11)),
        "core_gain_db": 20 * math.log10(abs(hc.gain(core, 500e6))),
        "nf_db": hc.noise_figure_db(core, 500e6),
        "shares": hc.noise_shares(core, 500e6),
        "loop_source": max(hc.pair_loop_gain(core, f).real for f in sweep),
        "loop_open": max(hc.pair_loop_gain(core, f, source=False).real for f in sweep),
    }


def report(sizing):
    core, summary = build(sizing)
    result = predictions(core)
    print(f"Operating point per side: I1 {summary['i1'] * 1e3:.2f} mA, I2 {summary['i2'] * 1e3:.2f} mA, I3 {summary['i3'] * 1e3:.2f} mA")
    for name in ("m1", "m1c", "m2", "m3"):
        values = summary[name]
        print(f"  {name:4s} gm/ID {values['gm_id']:5.1f} 1/V, fT {values['ft'] / 1e9:5.1f} GHz")
    print(f"  M1 gm {core.m1.gm * 1e3:.1f} mS, M2 and M3 degenerated gm {hc.degenerated_gm(core.m2) * 1e3:.2f} and {hc.degenerated_gm(core.m3) * 1e3:.2f} mS")
    print(f"Feedback: A_NEG {result['a_neg']:.2f}, A_POS {result['a_pos']:.2f}, B_POS {result['b_pos']:.2f}, "
          f"A_POS + B_POS {result['a_pos'] + result['b_pos']:.2f}")
    print(f"Input conductance {result['gin_ms']:.1f} mS per side (match 20 mS); Zin at 500 MHz {result['zin_diff_500']:.1f} Ohm differential")
    print("S11: " + ", ".join(f"{value:.1f} dB at {frequency / 1e6:g} MHz" for frequency, value in result["s11_db"].items()))
    print(f"Core gain at 500 MHz {result['core_gain_db']:.1f} dB")
    print(f"Noise figure at 500 MHz {result['nf_db']:.2f} dB; shares of the noise factor:")
    for name, share in sorted(result["shares"].items(), key=lambda item: -item[1]):
        if share > 0.005:
            print(f"  {name:6s} {share:.3f}")
    print(f"Pair loop gain, largest real part: {result['loop_source']:.2f} with the source, {result['loop_open']:.2f} with the input open")
    return result


def low_gain(core, sizing):
    """The same half circuit with the low-gain switches on; a differential switch is half its resistance a side."""
    s = sizing
    return dataclasses.replace(
        core, gate1_short=2 / s.gate1_switch, gate2_short=2 / s.gate2_switch,
        pin_shunt=1 / (s.pin_shunt + s.pin_switch / 2), out_shunt=1 / (s.out_shunt + s.out_switch / 2),
    )


def emf_dbm(emf):
    """Available power of a differential source whose EMF is emf a side, into 100 Ohm."""
    return 10 * math.log10((2 * emf) ** 2 / (8 * 100) / 1e-3)


def report_low_gain(sizing):
    """Both modes side by side: gain, match, noise and the level at which M1's current would clip."""
    high, summary = build(sizing)
    low = low_gain(high, sizing)
    print("\nGain step at 27 C, typical tables     high gain   low gain")
    rows = []
    for label, function in (
        ("core gain at 500 MHz (dB)", lambda core: 20 * math.log10(abs(hc.gain(core, 500e6)))),
        ("Zin at 500 MHz, real (Ohm diff.)", lambda core: 2 * hc.input_impedance(core, 500e6).real),
        ("S11 at 100 MHz (dB)", lambda core: 20 * math.log10(abs(hc.s11(core, 100e6)))),
        ("S11 at 1 GHz (dB)", lambda core: 20 * math.log10(abs(hc.s11(core, 1e9)))),
        ("NF at 500 MHz (dB)", lambda core: hc.noise_figure_db(core, 500e6)),
        ("M1 clips at (dBm)", lambda core: emf_dbm(hc.clipping_emf(core, 500e6, summary["i1"]))),
    ):
        values = [function(core) for core in (high, low)]
        rows.append(values)
        print(f"  {label:34s}{values[0]:9.2f}  {values[1]:9.2f}")
    print(f"Step {rows[0][0] - rows[0][1]:.1f} dB; M1's clipping level rises {rows[-1][1] - rows[-1][0]:.1f} dB, "
          "because its gate no longer swings against its source and the pins swing less behind the shunt")
    return high, low


def sweep_positive_feedback(sizing):
    """Noise figure and S11 at 1 GHz as the pair's drive (C3) and the sinks' coupling (C2) change."""
    print("\nC3 (fF)  C2 (pF)  A_POS  B_POS  NF (dB)  S11 at 1 GHz (dB)  core gain (dB)")
    for c3 in (0.1e-12, 0.15e-12, 0.25e-12):
        for c2 in (0.75e-12, 1.5e-12):
            core, _ = build(dataclasses.replace(sizing, c3=c3, c2=c2))
            result = predictions(core)
            print(f"{c3 * 1e15:7.0f}  {c2 * 1e12:7.2f}  {result['a_pos']:5.2f}  {result['b_pos']:5.2f}  {result['nf_db']:7.2f}  "
                  f"{result['s11_db'][1e9]:17.1f}  {result['core_gain_db']:14.1f}")


def main():
    parser = argparse.ArgumentParser(description="Half-circuit analysis of the LNA core at its chosen point")
    parser.add_argument("--sweep", action="store_true", help="also sweep the positive-feedback ratios")
    parser.add_argument("--stack", action="store_true",
                        help="also simulate the input stack's levels and margins in both gain modes at the five corners "
                             "with ngspice")
    arguments = parser.parse_args()
    sizing = Sizing()
    print("Half-circuit analysis at 27 C, typical tables")
    report(sizing)
    report_low_gain(sizing)
    if arguments.sweep:
        sweep_positive_feedback(sizing)
    if arguments.stack:
        try:
            for mode in stack.MODES.values():
                stack.report(mode)
        except stack.StackError as error:
            raise SystemExit(f"error: {error}") from None


if __name__ == "__main__":
    main()
