"""Headroom of the input stack at the five corners"""

import cmath
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from corner_headers import header, library_path  # noqa: E402

CELLS_FILE = ROOT / "benches" / "lna_cells.spice"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
PROJECT = ROOT / "signoff" / "lna.toml"
BUILD = ROOT / "build" / "analysis" / "stack"
TOP_CELL = "lna_top"
CORE_CELL = "lna_core"
BENCH_INSTANCE = "xdut"
RUN_TIMEOUT = 300
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"

# Source, fixture and mixer load, as in the two-tone and ac benches
SOURCE_RESISTANCE = 50.0
DIFFERENTIAL_REFERENCE = 100.0
FIXTURE_CAPACITANCE = 1e-9
LOAD_CAPACITANCE = 500e-15
LOAD_RESISTANCE = 20e3

# Signal levels of the two budgets
TWO_TONE_DBM = -25.0
TWO_TONE_FREQUENCY = 300e6
COMPRESSION_DBM = -12.0
COMPRESSION_FREQUENCY = 500e6
FREQUENCIES = (TWO_TONE_FREQUENCY, COMPRESSION_FREQUENCY)

# Gate step of the probes that give d(vdsat)/d(vgs)
GATE_STEP = 5e-3

# Largest difference allowed between a probe's margin and its device's own
PROBE_TOLERANCE = 1e-3

# Devices of the p side, each found in lna_core by these terminals, and the least margin each must keep at the trough (V)
DEVICES = {
    "M1": {"drain": "d1p", "source": "inp"},
    "M1c": {"gate": "vcas", "source": "d1p"},
    "M2": {"drain": "inp", "gate": "g2p"},
    "M3": {"drain": "inp", "gate": "g3p"},
}
BUDGETS = {"M1": 0.1, "M1c": 0.1, "M2": 0.03, "M3": 0.03}


@dataclasses.dataclass(frozen=True)
class Mode:
    name: str
    low_gain: int
    two_tone_dbm: float
    compression_dbm: float
    budgets: dict


# The low-gain mode's budget is to stay above saturation at its own, higher levels
MODES = {
    "high": Mode("high", 0, TWO_TONE_DBM, COMPRESSION_DBM, BUDGETS),
    "low": Mode("low", 1, -23.0, -6.0, {device: 0.0 for device in BUDGETS}),
}
TERMINALS = ("drain", "gate", "source", "bulk")

# Levels of lna_core's p side, and each drop of the stack from vss to vdd as (upper, lower) nodes
LEVELS = {
    "inp": "pin",
    "d1p": "M1 drain",
    "vcas": "cascode gate",
    "vg1": "M1 gate bias",
    "coutp": "core output",
    "s2p": "pair degeneration",
    "s3p": "sink degeneration",
    "vdd": "supply",
}
DROPS = {
    "degeneration": ("s2p", None),
    "pair vds": ("inp", "s2p"),
    "M1 vds": ("d1p", "inp"),
    "M1c vds": ("coutp", "d1p"),
    "RL": ("vdd", "coutp"),
}

ERROR_LINE = re.compile(r"^\s*error|not available|singular|aborted|too small|no such", re.IGNORECASE | re.MULTILINE)
VALUE_LINE = re.compile(r"^([a-z_][a-z0-9_.]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class StackError(RuntimeError):
    pass


def progress(message):
    print(f"stack: {message}", file=sys.stderr, flush=True)


# Read the netlists

@dataclasses.dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: list


@dataclasses.dataclass
class Cell:
    ports: list
    instances: list
    nodes: set


def netlist_lines(text):
    """Lines of a SPICE file in lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_cells(paths):
    """Every subcircuit of the files, with its ports, subcircuit instances and node names."""
    cells = {}
    current = None
    for path in paths:
        for line in netlist_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                name, current = words[1], Cell(ports=words[2:], instances=[], nodes=set(words[2:]))
                cells[name] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                positional = [word for word in words[1:] if "=" not in word]
                current.nodes.update(positional)
                if words[0].startswith("x"):
                    parameters = [word for word in words[1:] if "=" in word]
                    current.instances.append(Instance(words[0], positional[:-1], positional[-1], parameters))
    return cells


def cell_files():
    """The circuit files that the benches include through lna_cells.spice."""
    paths = []
    for line in netlist_lines(CELLS_FILE.read_text()):
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            paths.append((CELLS_FILE.parent / match[1].strip("\"'")).resolve())
    if not paths:
        raise StackError(f"{CELLS_FILE} includes no circuit file")
    for path in paths:
        if not path.is_file():
            raise StackError(f"{CELLS_FILE} includes {path}, which does not exist")
    return paths


# Follow the hierarchy down to the core

def bench_instance(cells):
    """The bench's instance of lna_top, each port on a bench node of the same name and vss on ground."""
    if TOP_CELL not in cells:
        raise StackError(f"no subcircuit {TOP_CELL} in the circuits")
    ports = cells[TOP_CELL].ports
    expected = {"inp", "inn", "outp", "outn", "low_gain", "vdd", "vss"}
    if set(ports) != expected:
        raise StackError(f"{TOP_CELL} has ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    return Instance(BENCH_INSTANCE, ["0" if port == "vss" else port for port in ports], TOP_CELL, [])


def instance_path(cells, start, target):
    """Instances from start down to the one instance of the target cell."""
    if start.cell == target:
        return [[start]]
    paths = []
    for instance in cells[start.cell].instances:
        if instance.cell in cells:
            paths += [[start] + below for below in instance_path(cells, instance, target)]
    return paths


def core_path(cells):
    paths = instance_path(cells, bench_instance(cells), CORE_CELL)
    if len(paths) != 1:
        raise StackError(f"{TOP_CELL} holds {len(paths)} instances of {CORE_CELL}, not one")
    return paths[0]


def bench_node(cells, path, node):
    """The bench's name for a node of the innermost cell on a path."""
    if node not in cells[path[-1].cell].nodes:
        raise StackError(f"{path[-1].cell} has no node {node}")
    for depth in reversed(range(len(path))):
        ports = cells[path[depth].cell].ports
        if node not in ports:
            return ".".join(instance.name for instance in path[:depth + 1]) + "." + node
        node = path[depth].nodes[ports.index(node)]
    return node


def stack_devices(cells):
    """The instance in lna_core that matches each device's terminals, with all its fingers drawn alike."""
    devices = {}
    for device, terminals in DEVICES.items():
        matches = [
            instance for instance in cells[CORE_CELL].instances
            if len(instance.nodes) == 4
            and all(instance.nodes[TERMINALS.index(terminal)] == node for terminal, node in terminals.items())
        ]
        if not matches:
            raise StackError(f"no device in {CORE_CELL} has {terminals}, so {device} can't be found")
        shapes = {(instance.cell, geometry(instance)) for instance in matches}
        if len(shapes) != 1:
            raise StackError(f"the fingers of {device} differ in model or size: {sorted(shapes)}")
        devices[device] = matches[0]
    return devices


def geometry(instance):
    values = dict(parameter.split("=", 1) for parameter in instance.parameters)
    return tuple(values.get(name, "") for name in ("w", "l", "nf", "m"))


# Write the deck

def model_vector(instance_name, model, quantity):
    return f"@m.{instance_name}.m{model}[{quantity}]"


def probe_name(device, suffix=""):
    return f"xprobe_{device.lower()}{suffix}"


def probe_lines(device, instance, terminals):
    """Copies of a device's terminals and three probes on them, at its gate and a step either side."""
    key = device.lower()
    parameters = " ".join(instance.parameters)
    lines = [f"* {device}, copied from {instance.name}"]
    for terminal in TERMINALS:
        lines.append(f"e{key}_{terminal} {key}_{terminal} 0 {terminals[terminal]} 0 1")
    lines.append(f"v{key}_up {key}_gate_up {key}_gate dc {GATE_STEP:g}")
    lines.append(f"v{key}_down {key}_gate_down {key}_gate dc {-GATE_STEP:g}")
    for suffix, gate in (("", "gate"), ("_up", "gate_up"), ("_down", "gate_down")):
        nodes = f"{key}_drain {key}_{gate} {key}_source {key}_bulk"
        lines.append(f"{probe_name(device, suffix)} {nodes} {instance.cell} {parameters}")
    return lines


def deck(corner, header_path, files, cells, mode=MODES["high"]):
    """The LNA on the bench's source and load in one gain mode, its stack probed at the operating point and at
    two frequencies."""
    path = core_path(cells)
    core = ".".join(instance.name for instance in path)
    devices = stack_devices(cells)
    bench = path[0]

    lines = [f"Input stack at {corner['name']}", f".include {header_path}"]
    lines += [f".include {file}" for file in files]
    options = spice_options()
    if options:
        lines.append(f".options {options}")
    lines += [
        "vdd vdd 0 {vdd}",
        f"vlg low_gain 0 {{{mode.low_gain} * vdd}}",
        f"{bench.name} {' '.join(bench.nodes)} {bench.cell}",
        "vsp sp 0 dc 0 ac 1",
        "vsn sn 0 dc 0 ac 1 180",
        f"rsp sp ap {SOURCE_RESISTANCE:g}",
        f"rsn sn an {SOURCE_RESISTANCE:g}",
        f"ccp ap inp {FIXTURE_CAPACITANCE:g}",
        f"ccn an inn {FIXTURE_CAPACITANCE:g}",
        f"cloadp outp 0 {LOAD_CAPACITANCE:g}",
        f"cloadn outn 0 {LOAD_CAPACITANCE:g}",
        f"rload outp outn {LOAD_RESISTANCE:g}",
    ]
    for device, instance in devices.items():
        terminals = {terminal: bench_node(cells, path, node) for terminal, node in zip(TERMINALS, instance.nodes)}
        lines += probe_lines(device, instance, terminals)

    # Print the operating point
    control = ["op"]
    for node in LEVELS:
        control.append(f"let level_{node} = v({bench_node(cells, path, node)})")
    for device, instance in devices.items():
        key = device.lower()
        own = f"{core}.{instance.name}"
        control += [
            f"let {key}_vds = {model_vector(probe_name(device), instance.cell, 'vds')}",
            f"let {key}_vdsat = {model_vector(probe_name(device), instance.cell, 'vdsat')}",
            f"let {key}_vdsat_up = {model_vector(probe_name(device, '_up'), instance.cell, 'vdsat')}",
            f"let {key}_vdsat_down = {model_vector(probe_name(device, '_down'), instance.cell, 'vdsat')}",
            f"let {key}_own_margin = {model_vector(own, instance.cell, 'vds')} - {model_vector(own, instance.cell, 'vdsat')}",
        ]
    control += [f"print {name}" for name in operating_names()]

    # Print the phasors at each frequency
    for frequency in FREQUENCIES:
        control.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for node in probe_terminals():
            label = phasor_name(frequency, node)
            control += [f"let {label}_re = real(v({node}))", f"let {label}_im = imag(v({node}))"]
            control += [f"print {label}_re", f"print {label}_im"]

    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def spice_options():
    return tomllib.loads(PROJECT.read_text()).get("spice", {}).get("options", "")


def operating_names():
    names = [f"level_{node}" for node in LEVELS]
    for device in DEVICES:
        key = device.lower()
        names += [f"{key}_vds", f"{key}_vdsat", f"{key}_vdsat_up", f"{key}_vdsat_down", f"{key}_own_margin"]
    return names


def probe_terminals():
    """The nodes that copy each device's drain, gate and source."""
    return [f"{device.lower()}_{terminal}" for device in DEVICES for terminal in TERMINALS[:3]]


def phasor_name(frequency, name):
    return f"f{frequency / 1e6:.0f}_{name}"


def expected_names():
    names = operating_names()
    for frequency in FREQUENCIES:
        for node in probe_terminals():
            names += [f"{phasor_name(frequency, node)}_re", f"{phasor_name(frequency, node)}_im"]
    return names


# Run ngspice and read its values

def run_ngspice(deck_path, timeout=RUN_TIMEOUT):
    """Run one deck in batch mode and return its output, failing on an exit code, an error line or a time-out."""
    folder = deck_path.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log_path = deck_path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise StackError(f"ngspice can't be started: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise StackError(f"ngspice ran past {timeout:g} s on {deck_path}") from error
    log = done.stdout + done.stderr
    log_path.write_text(log)
    problem = ERROR_LINE.search(log)
    if done.returncode != 0 or problem:
        found = problem[0].strip() if problem else "no error line"
        raise StackError(f"ngspice failed on {deck_path} (exit {done.returncode}, {found}); see {log_path}")
    return log


def read_values(log, names, source="ngspice output"):
    """The printed value of each name, failing on any that is missing, repeated or not a finite number."""
    found = {}
    for name, text in VALUE_LINE.findall(log.lower()):
        if name in found:
            raise StackError(f"{source}: {name} is printed twice")
        found[name] = text
    values = {}
    for name in names:
        if name not in found:
            raise StackError(f"{source}: no value for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise StackError(f"{source}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise StackError(f"{source}: {name} = {found[name]} is not finite")
        values[name] = value
    return values


# Margins at the trough

def tone_amplitude(dbm, reference=DIFFERENTIAL_REFERENCE):
    """Peak open-circuit voltage per side of one tone of available power dbm from a differential source."""
    return math.sqrt(2 * 1e-3 * 10 ** (dbm / 10) * reference)


def peak_emf(dbm, tones):
    """Peak open-circuit voltage per side of equal tones, all in phase at the trough."""
    return tones * tone_amplitude(dbm)


def vdsat_slope(vdsat_up, vdsat_down, step=GATE_STEP):
    """d(vdsat)/d(vgs) by a central difference."""
    return (vdsat_up - vdsat_down) / (2 * step)


def margin_swing(drain, gate, source, slope):
    """Peak swing of vds - vdsat per volt of source EMF, from the terminal phasors."""
    return abs((drain - source) - slope * (gate - source))


def trough_margin(margin_dc, peak, drain, gate, source, slope):
    return margin_dc - peak * margin_swing(drain, gate, source, slope)


# Simulate each corner

@dataclasses.dataclass
class StackPoint:
    corner: dict
    levels: dict
    drops: dict
    margins: dict
    slopes: dict
    phasors: dict
    two_tone: dict
    compression: dict


def corners():
    found = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not found:
        raise StackError(f"{LIMITS} lists no corner")
    return found


def drops(levels):
    return {name: levels[upper] - (levels[lower] if lower else 0.0) for name, (upper, lower) in DROPS.items()}


def stack_point(corner, values, mode=MODES["high"]):
    levels = {node: values[f"level_{node}"] for node in LEVELS}
    margins, slopes, phasors, two_tone, compression = {}, {}, {}, {}, {}
    two_tone_peak = peak_emf(mode.two_tone_dbm, tones=2)
    compression_peak = peak_emf(mode.compression_dbm, tones=1)
    for device in DEVICES:
        key = device.lower()
        margins[device] = values[f"{key}_vds"] - values[f"{key}_vdsat"]
        own = values[f"{key}_own_margin"]
        if abs(margins[device] - own) > PROBE_TOLERANCE:
            raise StackError(f"{corner['name']}: the probe of {device} reads a margin of {margins[device]:.4f} V "
                             f"against the device's own {own:.4f} V")
        slopes[device] = vdsat_slope(values[f"{key}_vdsat_up"], values[f"{key}_vdsat_down"])
        phasors[device] = {
            frequency: {terminal: complex(values[f"{phasor_name(frequency, f'{key}_{terminal}')}_re"],
                                          values[f"{phasor_name(frequency, f'{key}_{terminal}')}_im"])
                        for terminal in TERMINALS[:3]}
            for frequency in FREQUENCIES
        }
        at_two_tone = phasors[device][TWO_TONE_FREQUENCY]
        at_compression = phasors[device][COMPRESSION_FREQUENCY]
        two_tone[device] = trough_margin(margins[device], two_tone_peak, **at_two_tone, slope=slopes[device])
        compression[device] = trough_margin(margins[device], compression_peak, **at_compression, slope=slopes[device])
    return StackPoint(corner, levels, drops(levels), margins, slopes, phasors, two_tone, compression)


def simulate(corner, files, cells, mode=MODES["high"]):
    folder = BUILD / mode.name / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "corner.spice"
    header_path.write_text(header(library_path(), corner))
    deck_path = folder / "stack.sp"
    deck_path.write_text(deck(corner, header_path, files, cells, mode))
    progress(f"running ngspice on {deck_path.relative_to(ROOT)}")
    log = run_ngspice(deck_path)
    return stack_point(corner, read_values(log, expected_names(), str(deck_path.with_suffix(".log"))), mode)


# Print the results

def polar(value):
    return f"{abs(value):8.3g} at {math.degrees(cmath.phase(value)):4.0f} deg"


def print_small_signal(point):
    corner = point.corner
    print(f"\n{corner['name']}: {corner['vdd']:g} V, {corner['temp']:g} C, resistors {corner.get('res', 'typ')}, "
          f"capacitors {corner.get('cap', 'typ')}")
    print("  Phasors of the p side per volt of source EMF per side, and the swing of vds - vdsat per volt")
    for device in DEVICES:
        print(f"  {device:4s} k = d(vdsat)/d(vgs) = {point.slopes[device]:.3f}")
        for frequency, terminals in point.phasors[device].items():
            swing = margin_swing(**terminals, slope=point.slopes[device])
            print(f"       {frequency / 1e6:4.0f} MHz  drain {polar(terminals['drain'])}  gate {polar(terminals['gate'])}"
                  f"  source {polar(terminals['source'])}  swing {swing:.3f}")


def flagged(value, budget):
    return f"{value:8.3f}{'*' if value < budget else ' '}"


def print_table(points, mode=MODES["high"]):
    names = [point.corner["name"] for point in points]
    width = max(11, *(len(name) + 2 for name in names))
    head = f"{'':32s}" + "".join(f"{name:>{width}s}" for name in names)

    def row(label, values, budget=None):
        cells = "".join(f"{flagged(value, budget) if budget is not None else f'{value:8.3f} ':>{width}s}"
                        for value in values)
        tail = f"  {budget:.3f}" if budget is not None else ""
        print(f"  {label:30s}{cells}{tail}")

    budgets = mode.budgets
    two_tone_peak = peak_emf(mode.two_tone_dbm, tones=2)
    compression_peak = peak_emf(mode.compression_dbm, tones=1)
    print(f"\nInput stack of the schematic netlists in {mode.name} gain, p side, in volts")
    print(head + "  budget")
    print("Levels")
    for node, label in LEVELS.items():
        row(f"{label} ({node})", [point.levels[node] for point in points])
    print("Drops from vss to vdd")
    for name in DROPS:
        row(name, [point.drops[name] for point in points])
    print("k = d(vdsat)/d(vgs)")
    for device in DEVICES:
        row(device, [point.slopes[device] for point in points])
    print("Margin vds - vdsat at the operating point")
    for device in DEVICES:
        row(device, [point.margins[device] for point in points], budgets[device])
    print(f"Margin at the two-tone trough, {mode.two_tone_dbm:g} dBm per tone at 300 and 310 MHz, "
          f"phasors at {TWO_TONE_FREQUENCY / 1e6:g} MHz (peak EMF {two_tone_peak * 1e3:.1f} mV per side)")
    for device in DEVICES:
        row(device, [point.two_tone[device] for point in points], budgets[device])
    print(f"Margin at one tone of {mode.compression_dbm:g} dBm at {COMPRESSION_FREQUENCY / 1e6:g} MHz "
          f"(peak EMF {compression_peak * 1e3:.1f} mV per side)")
    for device in DEVICES:
        row(device, [point.compression[device] for point in points], budgets[device])
    print("* below the budget")
    print("The trough margins are a linear estimate from the operating point and the ac phasors. They leave out the "
          "bias shift and the devices' own curvature under large signals, so they differ from the transient probes "
          "of the twotone and compression benches: on the extracted core at -25 dBm those read M1 and M1c 5 to "
          "20 mV lower and the pair 50 to 70 mV higher.")


def report(mode=MODES["high"]):
    """Simulate the stack in one gain mode at every corner in turn, print each corner's small signal, then the table."""
    files = cell_files()
    cells = read_cells(files)
    print(f"\nInput stack in {mode.name} gain at each corner, from ngspice on the schematic netlists")
    print("The margins come from probe transistors that copy each device's instance line in lna_core and are driven "
          "from its node voltages. Each probe's DC margin is checked against the device's own vds and vdsat.")
    points = []
    for corner in corners():
        point = simulate(corner, files, cells, mode)
        print_small_signal(point)
        points.append(point)
    print_table(points, mode)
    return points
