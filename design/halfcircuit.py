# Differential half-circuit of the LNA core

import dataclasses

import numpy as np

BOLTZMANN = 1.380649e-23
# The noise factor's source is at 290 K, whatever the circuit's temperature
REFERENCE_KELVIN = 290.0


@dataclasses.dataclass
class Transistor:
    gm: float
    gds: float
    cgs: float
    cgd: float
    gmb: float = 0.0
    csb: float = 0.0
    cdb: float = 0.0
    gamma_gm: float = 1.0
    degeneration: float = 0.0


@dataclasses.dataclass
class Core:
    m1: Transistor
    m1c: Transistor
    m2: Transistor
    m3: Transistor
    rl: float
    c1: float
    rg: float
    c2: float
    r3: float
    c3: float
    rb2: float
    c3_shunt: float = 0.0
    c_pin: float = 0.0
    c_gate1: float = 0.0
    c_out: float = 0.0
    buffer_noise: float = 0.0
    rs: float = 50.0
    temperature: float = 300.15
    # Low-gain switches, each a conductance from one half's node to the virtual ground (S); zero when off
    gate1_short: float = 0.0
    gate2_short: float = 0.0
    pin_shunt: float = 0.0
    out_shunt: float = 0.0


# Nodes of one half; the opposite half carries the negative of each voltage
NODES = ("pin", "gate1", "drain1", "out", "gate2", "gate3", "source2", "source3")
PIN, GATE1, DRAIN1, OUT, GATE2, GATE3, SOURCE2, SOURCE3 = range(len(NODES))
# A source without degeneration is tied to ground through this
SHORT = 1e-3
GROUND = None


class Network:
    """Admittance matrix of the differential-mode half circuit."""

    def __init__(self, size):
        self.matrix = np.zeros((size, size), complex)

    def shunt(self, a, b, y):
        for node, sign in ((a, 1), (b, -1)):
            if node is None:
                continue
            self.matrix[node, node] += y
            other = b if sign == 1 else a
            if other is not None:
                self.matrix[node, other] -= y

    def cross(self, a, b, y):
        # Add an element from node a to node b of the opposite half: its far end is at minus v(b)
        self.matrix[a, a] += y
        self.matrix[a, b] += y
        self.matrix[b, b] += y
        self.matrix[b, a] += y

    def transconductance(self, drain, source, control_plus, control_minus, g, control_sign=1.0):
        # Current g * (v(control_plus) - v(control_minus)) leaves drain and enters source
        for node, sign in ((drain, 1), (source, -1)):
            if node is None:
                continue
            for control, polarity in ((control_plus, 1), (control_minus, -1)):
                if control is not None:
                    self.matrix[node, control] += sign * polarity * control_sign * g

    def transistor(self, device, drain, gate, source, omega, gate_opposite=False):
        self.transconductance(drain, source, gate, source, device.gm)
        self.transconductance(drain, source, None, source, device.gmb)
        self.shunt(drain, source, device.gds)
        self.shunt(drain, GROUND, 1j * omega * device.cdb)
        self.shunt(source, GROUND, 1j * omega * device.csb)
        self.shunt(gate, drain, 1j * omega * device.cgd)
        self.shunt(gate, source, 1j * omega * device.cgs)


def network(core, frequency, pair_broken=False):
    """Build the half circuit with the source resistor in place and return it."""
    omega = 2 * np.pi * frequency
    net = Network(len(NODES))

    # Source and pin
    net.shunt(PIN, GROUND, 1 / core.rs + 1j * omega * core.c_pin)

    # Common-gate device and its cascode
    net.transistor(core.m1, DRAIN1, GATE1, PIN, omega)
    net.transistor(core.m1c, OUT, GROUND, DRAIN1, omega)
    net.cross(GATE1, PIN, 1j * omega * core.c1)
    net.shunt(GATE1, GROUND, 1 / core.rg + 1j * omega * core.c_gate1)

    # Load
    net.shunt(OUT, GROUND, 1 / core.rl + 1j * omega * core.c_out)

    # Positive-feedback pair, gate from the opposite output
    net.transistor(core.m2, PIN, GATE2, SOURCE2, omega)
    net.shunt(SOURCE2, GROUND, 1 / max(core.m2.degeneration, SHORT))
    if pair_broken:
        # Open the loop at the far end of C3 and keep the load that the gate side puts on the output
        net.shunt(GATE2, GROUND, 1j * omega * core.c3)
        gate_side = 1 / core.rb2 + 1j * omega * (core.c3_shunt + core.m2.cgs + core.m2.cgd)
        net.shunt(OUT, GROUND, 1 / (1 / (1j * omega * core.c3) + 1 / gate_side))
    else:
        net.cross(GATE2, OUT, 1j * omega * core.c3)
    net.shunt(GATE2, GROUND, 1 / core.rb2 + 1j * omega * core.c3_shunt)

    # Cross-coupled sink, gate from the opposite pin
    net.transistor(core.m3, PIN, GATE3, SOURCE3, omega)
    net.shunt(SOURCE3, GROUND, 1 / max(core.m3.degeneration, SHORT))
    net.cross(GATE3, PIN, 1j * omega * core.c2)
    net.shunt(GATE3, GROUND, 1 / core.r3)

    # Low-gain switches
    for node, conductance in ((GATE1, core.gate1_short), (GATE2, core.gate2_short), (PIN, core.pin_shunt),
                              (OUT, core.out_shunt)):
        if conductance:
            net.shunt(node, GROUND, conductance)
    return net


def solve(core, frequency, injections, **options):
    """Node voltages for currents injected into nodes, as {node: amps}."""
    net = network(core, frequency, **options)
    current = np.zeros(len(NODES), complex)
    for node, amps in injections.items():
        if node is not None:
            current[node] += amps
    return np.linalg.solve(net.matrix, current)


def input_impedance(core, frequency):
    """Impedance of one pin in differential mode, source removed."""
    net = network(core, frequency)
    net.shunt(PIN, GROUND, -1 / core.rs)
    current = np.zeros(len(NODES), complex)
    current[PIN] = 1.0
    return np.linalg.solve(net.matrix, current)[PIN]


def s11(core, frequency):
    z = input_impedance(core, frequency)
    return (z - core.rs) / (z + core.rs)


def gain(core, frequency):
    """Voltage gain from the pin to the core output, differential mode."""
    volts = solve(core, frequency, {PIN: 1 / core.rs})
    return volts[OUT] / volts[PIN]


def noise_sources(core):
    """Each noise current as (name, from node, to node, spectral density in A^2/Hz)."""
    four_kt = 4 * BOLTZMANN * core.temperature
    return [
        ("source", PIN, GROUND, 4 * BOLTZMANN * REFERENCE_KELVIN / core.rs),
        ("M1", DRAIN1, PIN, four_kt * core.m1.gamma_gm * core.m1.gm),
        ("M1c", OUT, DRAIN1, four_kt * core.m1c.gamma_gm * core.m1c.gm),
        ("RL", OUT, GROUND, four_kt / core.rl),
        ("M2", PIN, SOURCE2, four_kt * core.m2.gamma_gm * core.m2.gm),
        ("M3", PIN, SOURCE3, four_kt * core.m3.gamma_gm * core.m3.gm),
        ("R2", SOURCE2, GROUND, four_kt / core.m2.degeneration if core.m2.degeneration else 0.0),
        ("R3d", SOURCE3, GROUND, four_kt / core.m3.degeneration if core.m3.degeneration else 0.0),
        ("RG", GATE1, GROUND, four_kt / core.rg),
        ("RB2", GATE2, GROUND, four_kt / core.rb2),
        ("R3", GATE3, GROUND, four_kt / core.r3),
        ("shunts", PIN, GROUND, four_kt * core.pin_shunt),
        ("out_shunt", OUT, GROUND, four_kt * core.out_shunt),
        ("switches", GATE1, GROUND, four_kt * core.gate1_short),
    ]


def noise_shares(core, frequency):
    """Output noise of each source over that of the source resistor at 290 K (noise factor minus one, split)."""
    powers = {}
    for name, start, end, density in noise_sources(core):
        volts = solve(core, frequency, {start: 1.0, end: -1.0} if end is not None else {start: 1.0})
        powers[name] = abs(volts[OUT]) ** 2 * density
    reference = powers.pop("source")
    shares = {name: power / reference for name, power in powers.items()}
    shares["buffer"] = core.buffer_noise / reference
    return shares


def noise_figure_db(core, frequency, extra_factor=0.0):
    return 10 * np.log10(1 + sum(noise_shares(core, frequency).values()) + extra_factor)


def pair_loop_gain(core, frequency, source=True):
    """Loop gain of the pair, positive for positive feedback, opened at the far end of C3 as the loop bench does."""
    omega = 2 * np.pi * frequency
    net = network(core, frequency, pair_broken=True)
    if not source:
        net.shunt(PIN, GROUND, -1 / core.rs)
    # Drive the far end of C3 with 1 V; it would carry the opposite output, minus v(out)
    current = np.zeros(len(NODES), complex)
    current[GATE2] = 1j * omega * core.c3
    volts = np.linalg.solve(net.matrix, current)
    return -volts[OUT]


# Low-frequency ratios of the architecture's equations
def a_neg(core, k=None):
    m1 = core.m1
    if k is None:
        k = (m1.gm + m1.gmb) / (core.m1c.gm + core.m1c.gmb)
    total = core.c1 + m1.cgs + m1.cgd + core.c_gate1
    return (core.c1 - m1.cgs - k * m1.cgd) / total


def coupling(c_series, c_shunt):
    return c_series / (c_series + c_shunt)


def degenerated_gm(device):
    return device.gm / (1 + (device.gm + device.gmb) * device.degeneration)


def a_pos(core):
    ratio = coupling(core.c3, core.c3_shunt + core.m2.cgs + core.m2.cgd)
    return ratio * degenerated_gm(core.m2) * core.rl


def b_pos(core):
    ratio = coupling(core.c2, core.m3.cgs + core.m3.cgd)
    return ratio * degenerated_gm(core.m3) / (core.m1.gm * (1 + a_neg(core)))


def clipping_emf(core, frequency, current):
    """Source EMF a side at which M1's signal current reaches its bias current, the class-A limit of the input."""
    volts = solve(core, frequency, {PIN: 1 / core.rs})
    return current / abs(core.m1.gm * (volts[GATE1] - volts[PIN]))


def input_conductance(core):
    return core.m1.gm * (1 + a_neg(core)) * (1 - a_pos(core) - b_pos(core))
