"""Drawn bus resistance in series with the core's ports"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.gate_resistance import number
from measure.netlist import subcircuit
from measure.records import MeasureError

# Cut layers and the metals each joins
CUTS = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}
METALS = ("met1", "met2", "met3", "met4")

# Kit parameter of each layer's sheet or cut resistance, and the name its temperature coefficients carry.
# The kit states these for each passive corner (rescap/res_low__cap_low.spice at ss_hot_low), so the
# corner's own values are used, the same file that gives the gate's rp1, rather than the nominal ones
# of the standard cells' technology LEF.
KIT = {
    "met1": ("rm1", "sky130_fd_pr__res_generic_m1"),
    "met2": ("rm2", "sky130_fd_pr__res_generic_m2"),
    "met3": ("rm3", "sky130_fd_pr__res_generic_m3"),
    "met4": ("rm4", "sky130_fd_pr__res_generic_m4"),
    "via1": ("rcvia", "rvia"),
    "via2": ("rcvia2", "rvia2"),
    "via3": ("rcvia3", "rvia3"),
}
# The kit's metal and via models take their coefficients about 30 C
KIT_TREF = 30.0

# Largest cell of the resistance grid (um)
# Half-micron cells read the drawn core's buses within 2 % of quarter-micron ones, in a second
# rather than half a minute.
STEP = 0.5
# Devices whose terminals move behind the bus resistor
MOVED = re.compile(r"sky130_fd_pr__(nfet|pfet|res)", re.I)


@dataclass(frozen=True)
class Net:
    """The drawn metal of one net, as boxes (layer, x0, y0, x1, y1) in um.

    The shapes are metal and the cuts are vias. The port is the box tied to the pin, and each tap is
    a (layer, x, y) point where one device terminal draws its current.
    """

    shapes: tuple
    cuts: tuple
    port: tuple
    taps: tuple


# Kit values

def kit_parameters(path):
    """Every plain .param of a model file, by lower-case name; values stay text."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing model file")
    found, inside = {}, False
    for line in path.read_text().splitlines():
        text = line.strip()
        if text.lower().startswith(".param"):
            inside, text = True, text[len(".param"):]
        elif text.startswith("+") and inside:
            text = text[1:]
        else:
            inside = inside and (not text or text.startswith("*"))
            continue
        text = text.split(";")[0]
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
            found[name.lower()] = value
    return found


def model_files(header):
    """The passive-corner file and the resistor model file that a signoff header includes."""
    header = Path(header)
    if not header.is_file():
        raise MeasureError(f"{header}: missing header")
    included = re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", header.read_text())
    rescap = [path for path in included if re.search(r"rescap/res_\w+__cap_\w+\.spice$", path)
              and not path.endswith("__lin.spice")]
    models = [path for path in included if path.endswith("/models_resistors.spice")]
    if len(rescap) != 1 or len(models) != 1:
        raise MeasureError(f"{header}: expected one rescap corner file and one models_resistors.spice, "
                           f"found {len(rescap)} and {len(models)}")
    return Path(rescap[0]), Path(models[0])


def corner_resistance(header, temp):
    """Sheet resistance (Ohm/sq) of each metal and resistance of one cut (Ohm), at temp (C).

    The values are the kit's rm1 to rm4 and rcvia to rcvia3 for the corner's passives, scaled by the
    kit's tc1 and tc2 of each layer. The metal models' width bias, a few hundredths of a micrometre,
    is left out; it is a few percent of the narrowest bus (0.75 um).
    """
    rescap, models = model_files(header)
    values, coefficients = kit_parameters(rescap), kit_parameters(models)
    delta = temp - KIT_TREF
    result = {}
    for layer, (name, suffix) in KIT.items():
        found = []
        for where, table, key in ((rescap, values, name), (models, coefficients, f"tc1{suffix}"),
                                  (models, coefficients, f"tc2{suffix}")):
            if key not in table:
                raise MeasureError(f"{where}: no parameter {key}")
            found.append(number(table[key], f"{where}: {key}"))
        value, tc1, tc2 = found
        if value <= 0:
            raise MeasureError(f"{rescap}: {name} = {value:g} is not a resistance")
        result[layer] = value * (1 + tc1 * delta + tc2 * delta**2)
    return result


# Drawn geometry

def boxes_of(polygons):
    """Bounding boxes of gdstk polygons as (x0, y0, x1, y1)."""
    return [tuple(float(value) for corner in polygon.bounding_box() for value in corner) for polygon in polygons]


def moved_box(reference, box):
    """A box of a referenced cell in the parent's coordinates."""
    layer, x0, y0, x1, y1 = box
    cos, sin = round(math.cos(reference.rotation)), round(math.sin(reference.rotation))
    points = []
    for x, y in ((x0, y0), (x1, y1)):
        y = -y if reference.x_reflection else y
        points.append((x * cos - y * sin + reference.origin[0], x * sin + y * cos + reference.origin[1]))
    (ax, ay), (bx, by) = points
    return (layer, round(min(ax, bx), 4), round(min(ay, by), 4), round(max(ax, bx), 4), round(max(ay, by), 4))


def touching(box, boxes, edge=True):
    """Which of an array of (x0, y0, x1, y1) boxes share an area with box, or with edge an edge."""
    x0, y0, x1, y1 = box
    overlap_x = np.minimum(boxes[:, 2], x1) - np.maximum(boxes[:, 0], x0)
    overlap_y = np.minimum(boxes[:, 3], y1) - np.maximum(boxes[:, 1], y0)
    if not edge:
        return (overlap_x > 0) & (overlap_y > 0)
    return (overlap_x >= 0) & (overlap_y >= 0) & ((overlap_x > 0) | (overlap_y > 0))


def drawn_net(cell, pieces, net, layers, devices):
    """The metal of net in a drawn cell, from its pin label to the device pieces' pins.

    pieces maps a referenced cell's name to its (cell, pins), with pins as the layout script
    returns them. The top level's own shapes are followed from the label across their vias,
    together with every piece's pins of net. Within the pieces named in devices, each metal-1
    shape that carries cuts up to a pin of net is one tap, placed at its cuts' centre.
    """
    number_of = {value: name for name, value in layers.items()}
    top = {}
    for polygon in cell.polygons:
        name = number_of.get((polygon.layer, polygon.datatype))
        if name in METALS or name in CUTS:
            top.setdefault(name, []).extend(boxes_of([polygon]))

    # Collect the pins of net, and the taps where a device piece's cuts land on them
    shapes, taps = [], []
    for reference in cell.references:
        if reference.cell.name not in pieces:
            continue
        _, pins = pieces[reference.cell.name]
        placed = [moved_box(reference, box) for box in pins.get(net, [])]
        shapes += placed
        if reference.cell.name not in devices or not placed:
            continue
        strips = boxes_of(reference.get_polygons(layer=layers["met1"][0], datatype=layers["met1"][1]))
        cuts = boxes_of(reference.get_polygons(layer=layers["via1"][0], datatype=layers["via1"][1]))
        groups = {}
        for layer, x0, y0, x1, y1 in placed:
            for cut in cuts:
                x, y = (cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2
                if not (x0 <= x <= x1 and y0 <= y <= y1):
                    continue
                strip = next((index for index, box in enumerate(strips)
                              if box[0] <= x <= box[2] and box[1] <= y <= box[3]), None)
                if strip is None:
                    raise MeasureError(f"{reference.cell.name}: a cut to {net} at ({x:g}, {y:g}) lands on no metal 1")
                groups.setdefault((layer, strip), []).append((x, y))
        for (layer, _), points in groups.items():
            taps.append((layer, sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
    if not taps:
        raise MeasureError(f"no device piece has a terminal on {net}")

    # Find the pin label and the longest shape under it
    labels = [label for label in cell.labels if label.text == net]
    if len(labels) != 1:
        raise MeasureError(f"{cell.name} has {len(labels)} labels {net}, not one")
    label = labels[0]
    layer = next((name for name in METALS if layers[name][0] == label.layer), None)
    if layer is None:
        raise MeasureError(f"label {net} is on layer {label.layer}, which is no metal")
    x, y = label.origin
    under = [shape for shape in [(layer, *box) for box in top.get(layer, [])] + shapes
             if shape[0] == layer and shape[1] <= x <= shape[3] and shape[2] <= y <= shape[4]]
    if not under:
        raise MeasureError(f"label {net} at ({x:g}, {y:g}) is on no {layer} shape")
    _, x0, y0, x1, y1 = max(under, key=lambda shape: max(shape[3] - shape[1], shape[4] - shape[2]))
    port = (layer, x, y0, x, y1) if x1 - x0 >= y1 - y0 else (layer, x0, y, x1, y)

    # Follow the top level's shapes and cuts from the label and the pins
    found = {name: np.zeros(len(top.get(name, [])), dtype=bool) for name in (*METALS, *CUTS)}
    arrays = {name: np.array(top.get(name, []), dtype=float).reshape(-1, 4) for name in found}
    queue = under + shapes
    while queue:
        layer, *box = queue.pop()
        hits = touching(box, arrays[layer]) & ~found[layer]
        found[layer] |= hits
        queue += [(layer, *arrays[layer][index]) for index in np.flatnonzero(hits)]
        for cut, (lower, upper) in CUTS.items():
            if layer not in (lower, upper):
                continue
            inside = touching(box, arrays[cut], edge=False) & ~found[cut]
            found[cut] |= inside
            other = upper if layer == lower else lower
            queue += [(other, *arrays[cut][index]) for index in np.flatnonzero(inside)]
    metal = [(name, *map(float, arrays[name][index])) for name in METALS for index in np.flatnonzero(found[name])]
    cuts = [(name, *map(float, arrays[name][index])) for name in CUTS for index in np.flatnonzero(found[name])]
    return Net(tuple(metal + shapes), tuple(cuts), port, tuple(taps))


# Resistance

def grid_lines(edges, step):
    """Sorted coordinates through every edge, with no gap wider than step."""
    edges = sorted(set(round(edge, 4) for edge in edges))
    lines = [edges[0]]
    for edge in edges[1:]:
        parts = max(1, math.ceil((edge - lines[-1]) / step - 1e-9))
        lines += [lines[-1] + (edge - lines[-1]) * index / parts for index in range(1, parts)] + [edge]
    return np.array(lines)


def conjugate_gradient(diagonal, rows, columns, weights, injected):
    """Solve a grounded conductance network, G v = injected, by conjugate gradients with a Jacobi preconditioner."""
    def product(vector):
        return diagonal * vector - np.bincount(rows, weights * vector[columns], len(vector)) \
            - np.bincount(columns, weights * vector[rows], len(vector))

    solution = np.zeros_like(injected)
    residual = injected.copy()
    scaled = residual / diagonal
    direction = scaled.copy()
    energy = residual @ scaled
    limit = 1e-12 * np.linalg.norm(injected)
    for _ in range(10 * len(injected) + 100):
        image = product(direction)
        step = energy / (direction @ image)
        solution += step * direction
        residual -= step * image
        if np.linalg.norm(residual) < limit:
            return solution
        scaled = residual / diagonal
        energy, previous = residual @ scaled, energy
        direction = scaled + energy / previous * direction
    raise MeasureError(f"the resistance grid of {len(injected)} cells did not converge")


def effective_ohms(net, resistance, step=STEP):
    """Series resistance of a net from its port to its taps, each tap drawing an equal share of the current.

    The result is the mean drop at the taps over the whole current. For a bus tapped uniformly along
    its length this is a third of its end-to-end resistance, the distributed-line result. Each metal
    is cut into a grid through every shape's edge, and cuts join the cells over their centres.
    """
    grids, offset = {}, 0
    rows, columns, weights = [], [], []
    for layer in METALS:
        shapes = [shape[1:] for shape in net.shapes if shape[0] == layer]
        if not shapes:
            continue
        if layer not in resistance:
            raise MeasureError(f"no sheet resistance for {layer}")
        xs = grid_lines([value for box in shapes for value in (box[0], box[2])], step)
        ys = grid_lines([value for box in shapes for value in (box[1], box[3])], step)
        filled = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
        for x0, y0, x1, y1 in shapes:
            filled[np.searchsorted(xs, x0 - 1e-6):np.searchsorted(xs, x1 - 1e-6),
                   np.searchsorted(ys, y0 - 1e-6):np.searchsorted(ys, y1 - 1e-6)] = True
        index = np.full(filled.shape, -1)
        index[filled] = offset + np.arange(filled.sum())
        offset += int(filled.sum())
        grids[layer] = (xs, ys, index)

        # Join neighbouring cells through half of each
        width, height = np.diff(xs), np.diff(ys)
        pairs = ((index[:-1, :], index[1:, :], (width[:-1, None] + width[1:, None]) / 2, height[None, :]),
                 (index[:, :-1], index[:, 1:], (height[None, :-1] + height[None, 1:]) / 2, width[:, None]))
        for first, second, length, span in pairs:
            length, span = np.broadcast_to(length, first.shape), np.broadcast_to(span, first.shape)
            both = (first >= 0) & (second >= 0)
            rows.append(first[both])
            columns.append(second[both])
            weights.append(span[both] / (resistance[layer] * length[both]))

    def cell(layer, x, y):
        if layer not in grids:
            return -1
        xs, ys, index = grids[layer]
        i, j = np.searchsorted(xs, x) - 1, np.searchsorted(ys, y) - 1
        if 0 <= i < index.shape[0] and 0 <= j < index.shape[1]:
            return int(index[i, j])
        return -1

    # Join the metals through every cut
    for layer, x0, y0, x1, y1 in net.cuts:
        if layer not in resistance:
            raise MeasureError(f"no cut resistance for {layer}")
        ends = [cell(metal, (x0 + x1) / 2, (y0 + y1) / 2) for metal in CUTS[layer]]
        if min(ends) < 0:
            raise MeasureError(f"a {layer} cut at ({x0:g}, {y0:g}) lands on no shape of the net")
        rows.append(np.array([ends[0]]))
        columns.append(np.array([ends[1]]))
        weights.append(np.array([1 / resistance[layer]]))

    # Tie the cells under the port together, and find the taps
    layer, x0, y0, x1, y1 = net.port
    if layer not in grids:
        raise MeasureError(f"the port is on {layer}, where the net has no shape")
    xs, ys, index = grids[layer]
    under = index[(xs[:-1] <= x1) & (xs[1:] >= x0)][:, (ys[:-1] <= y1) & (ys[1:] >= y0)]
    port = np.unique(under[under >= 0])
    if not len(port):
        raise MeasureError("the port covers no shape of the net")
    taps = [cell(*tap) for tap in net.taps]
    if not taps or min(taps) < 0:
        raise MeasureError("a tap lies on no shape of the net")

    # Ground the port and feed one ampere into the taps in equal shares
    rows, columns, weights = np.concatenate(rows), np.concatenate(columns), np.concatenate(weights)
    reached = connected(offset, rows, columns, port)
    if not reached[taps].all():
        raise MeasureError("a tap is not joined to the port")
    free = reached.copy()
    free[port] = False
    order = np.full(offset, -1)
    order[free] = np.arange(free.sum())
    diagonal = np.bincount(rows, weights, offset) + np.bincount(columns, weights, offset)
    inner = free[rows] & free[columns]
    injected = np.zeros(int(free.sum()))
    for tap in taps:
        if free[tap]:
            injected[order[tap]] += 1 / len(taps)
    voltage = np.zeros(offset)
    if injected.any():
        voltage[free] = conjugate_gradient(diagonal[free], order[rows[inner]], order[columns[inner]],
                                           weights[inner], injected)
    return float(np.mean(voltage[taps]))


def connected(count, rows, columns, start):
    """Which of count nodes the listed branches join to the start nodes."""
    neighbours = [[] for _ in range(count)]
    for first, second in zip(rows.tolist(), columns.tolist()):
        neighbours[first].append(second)
        neighbours[second].append(first)
    reached = np.zeros(count, dtype=bool)
    reached[start] = True
    queue = list(start)
    while queue:
        for node in neighbours[queue.pop()]:
            if not reached[node]:
                reached[node] = True
                queue.append(node)
    return reached


# Netlist

def add_bus_resistance(text, cell, buses):
    """The netlist with a resistor between each listed port and every transistor and resistor terminal on it.

    buses maps a port net to its resistance (Ohm). Capacitors and parasitics stay on the port.
    Returns the new text and one (port, inner net, ohms, devices moved) for each resistor. A missing
    subcircuit, a net that is no port of it, a port with no device on it or a resistance that is
    no finite positive number fails.
    """
    lines, start, end = subcircuit(text, cell)
    ports = lines[start].split()[2:]
    nets = {word for line in lines[start + 1:end] for word in line.split()}
    added = []
    body = lines[start + 1:end]
    for count, (port, ohms) in enumerate(buses.items()):
        if port not in ports:
            raise MeasureError(f"{port} is not a port of {cell}")
        if not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms <= 0:
            raise MeasureError(f"bus resistance of {port} is {ohms!r}, not a positive number of Ohm")
        inner = f"{port}_bus"
        if inner in nets:
            raise MeasureError(f"{cell} already has a net {inner}")
        moved = 0
        for position, line in enumerate(body):
            words = line.split()
            if len(words) < 3 or not words[0].lower().startswith("x"):
                continue
            model = next((index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")), None)
            if model is None or not MOVED.match(words[model]) or port not in words[1:model]:
                continue
            words[1:model] = [inner if word == port else word for word in words[1:model]]
            body[position] = " ".join(words)
            moved += 1
        if not moved:
            raise MeasureError(f"no transistor or resistor of {cell} is on {port}")
        body.append(f"rbus{count} {port} {inner} {ohms:.6g}")
        added.append((port, inner, ohms, moved))
    return "\n".join(lines[: start + 1] + body + lines[end:]) + "\n", added
