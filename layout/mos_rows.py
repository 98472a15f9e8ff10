# Transistor rows of the LNA core
import math

import gdstk

# GDS layers (libs.tech/klayout/tech/sky130A.lyp)
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
GRID = 0.005

# Typical poly sheet and contact resistances (Ohm/sq and Ohm per cut), from rp1, rcp1, rcl1 and rcvia
# in libs.tech/ngspice/r+c/res_typical__cap_typical.spice
POLY_SHEET = 48.2
POLY_CONTACT = 145.28
MCON_CONTACT = 9.3
VIA_CONTACT = 4.5

# Finger pitch: a 0.27 um poly head on every gate plus poly.2 (0.21 um)
PITCH = 0.48
# Diffusion beyond the outer contact column (licon.5c), and the gap between islands (difftap.3)
END = 0.145
GAP = 0.27

# Bands above the top diffusion edge, in um, mirrored below the bottom edge. The head contacts keep
# licon.14 (0.19 um) from the diffusion and npc keeps 0.09 um from the gate.
# Each head carries two poly contacts stacked along the finger, with an mcon over each.
HEAD = (0.12, 0.79)
CONTACTS = ((0.20, 0.37), (0.54, 0.71))
MCONS = ((0.20, 0.37), (0.56, 0.73))
NPC = (0.10, 0.81)
PAD = (0.14, 0.79)
INNER = (0.15, 0.65)
OUTER = (0.81, 1.31)
TIE = 1.22
TAP = (1.47, 1.97)
PSDM = (1.345, 2.095)

# Ties at each row end, and the first dummy contact column
TIE_LINES = ((0.0, 0.3), (0.5, 0.8))
FIRST_COLUMN = 1.1
BUS_GAP = 0.3


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def spread(low, high, size, space):
    count = max(1, int((high - low + space + 1e-6) // (size + space)))
    margin = (high - low - count * size - (count - 1) * space) / 2
    start = low + math.floor(margin / GRID + 1e-6) * GRID
    return [start + index * (size + space) for index in range(count)]


# Gate ends as drawn, for the noise bench: neck length, head squares up to the cut, cuts a head
GATE_NECK = HEAD[0]
GATE_HEAD_SQUARES = (CONTACTS[0][0] + 0.085 - HEAD[0]) / 0.27
GATE_HEAD_CONTACTS = len(CONTACTS)


def gate_resistance(width, length, fingers):
    # Each end adds its neck, its head up to the first cut, the poly cuts in parallel, one mcon and one via.
    # The second mcon is left out, as in the noise bench's model.
    end = (POLY_SHEET * (GATE_NECK / length + GATE_HEAD_SQUARES) + POLY_CONTACT / GATE_HEAD_CONTACTS
           + MCON_CONTACT + VIA_CONTACT)
    return (POLY_SHEET * width / (12 * length) + end / 2) / fingers


def place(order, pitch):
    # Put a dummy at each end and mirror the right half's sources and drains
    order = [(None, 1)] + [island for island in order if island[1] > 0] + [(None, 1)]
    placed, x = [], FIRST_COLUMN
    for index, (device, count) in enumerate(order):
        placed.append((device, count, index >= len(order) / 2, x))
        x += count * pitch + 2 * END + GAP
    return placed


def centroids(placed, pitch):
    sums = {}
    for device, count, flipped, first in placed:
        if device is not None:
            total = sums.setdefault(device["name"], [0.0, 0])
            total[0] += sum(first + (index + 0.5) * pitch for index in range(count))
            total[1] += count
    return {name: total[0] / total[1] for name, total in sums.items()}


def arrange(fingers, a, b, pitch):
    """Take A B B A, exact for even counts, or for odd counts whichever of it and the A B A B
    splits brings the two gate centroids closest."""
    larger, smaller = (fingers + 1) // 2, fingers // 2
    orders = [[(a, larger), (b, larger), (b, smaller), (a, smaller)]]
    if fingers % 2:
        orders += [[(a, part), (b, fingers - part), (a, fingers - part), (b, part)] for part in range(1, fingers)]

    def spread_of(order):
        centres = centroids(place(order, pitch), pitch)
        return abs(centres[a["name"]] - centres[b["name"]])
    return place(min(orders, key=spread_of), pitch)


def mos_row(name, a, b, fingers, length, width=8.0, interleave=True):
    """Draw devices a and b (dicts of name, source, gate, drain) as one common-centroid row.

    Returns the cell, its pins, the devices' sizes, junctions and gate resistance, and the row's
    width and height. The pins map every net to (layer, x0, y0, x1, y1) rectangles, listed from the
    top down. Every met2 strip runs the full width, so each can be landed on at either end. From the
    top they are vss, b's gate, a's gate, a's source, a's drain, b's drain, b's source, b's gate,
    a's gate and vss. The vss strips also come on met1. Rows stack by abutting at their taps,
    where psdm overlaps by 0.125 um. Without interleave, a takes the left half and b the right,
    and each source and drain bus covers its own half only.
    """
    cell = gdstk.Cell(name)
    pitch = max(PITCH, snap(length + 0.28))
    head = max(0.135, length / 2)
    top = width

    def band(limits, side):
        return (top + limits[0], top + limits[1]) if side > 0 else (-limits[1], -limits[0])

    def box(layer, x0, y0, x1, y1):
        shape = (layer, snap(x0), snap(y0 + TAP[1]), snap(x1), snap(y1 + TAP[1]))
        cell.add(gdstk.rectangle(shape[1:3], shape[3:], layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
        return shape

    def cuts(layer, x0, y0, x1, y1, size, space):
        for x in spread(x0, x1, size, space):
            for y in spread(y0, y1, size, space):
                box(layer, x, y, x + size, y + size)

    placed = arrange(fingers, a, b, pitch) if interleave else place([(a, fingers), (b, fingers)], pitch)
    right = placed[-1][3] + pitch + FIRST_COLUMN

    # Split the diffusion height into four buses, sources outside
    bus_nets = [a["source"], a["drain"], b["drain"], b["source"]]
    height = math.floor(((top - 0.1) - 3 * BUS_GAP) / 4 / GRID) * GRID
    buses = {}
    for index, net in enumerate(bus_nets):
        upper = top - 0.05 - index * (height + BUS_GAP)
        buses[net] = (upper - height, upper)

    # Straps: A's gate nearest the diffusion on top, B's nearest at the bottom
    straps = {(1, "a"): INNER, (1, "b"): OUTER, (-1, "b"): INNER, (-1, "a"): OUTER}
    pins, junctions = {}, {}
    diff_left, diff_right = placed[0][3] - END, placed[-1][3] + pitch + END
    box("nsdm", diff_left - 0.125, -0.125, diff_right + 0.125, top + 0.125)

    for device, count, flipped, first in placed:
        key = "a" if device is a else "b"
        columns = [first + index * pitch for index in range(count + 1)]
        gates = [column + pitch / 2 for column in columns[:-1]]
        box("diff", first - END, 0, columns[-1] + END, top)

        # Draw gates with a contacted head at both ends
        for gate in gates:
            box("poly", gate - length / 2, -HEAD[0], gate + length / 2, top + HEAD[0])
            for side in (1, -1):
                y0, y1 = band(HEAD, side)
                box("poly", gate - head, y0, gate + head, y1)
                for cut in CONTACTS:
                    y0, y1 = band(cut, side)
                    box("licon", gate - 0.085, y0, gate + 0.085, y1)
                for cut in MCONS:
                    y0, y1 = band(cut, side)
                    box("mcon", gate - 0.085, y0, gate + 0.085, y1)
        for side in (1, -1):
            y0, y1 = band((CONTACTS[0][0], MCONS[-1][1]), side)
            box("li", gates[0] - 0.17, y0, gates[-1] + 0.17, y1)

        # Contact every source and drain strip up to met1, summing its junction
        for index, column in enumerate(columns):
            cuts("licon", column - 0.085, 0.1, column + 0.085, top - 0.1, 0.17, 0.17)
            box("li", column - 0.085, 0.02, column + 0.085, top - 0.02)
            cuts("mcon", column - 0.085, 0.1, column + 0.085, top - 0.1, 0.17, 0.19)
            if device is None:
                continue
            box("met1", column - 0.13, 0.04, column + 0.13, top - 0.04)
            terminal = "source" if (count - index if flipped else index) % 2 == 0 else "drain"
            strip = END + (pitch - length) / 2 if index in (0, count) else pitch - length
            junction = junctions.setdefault(device["name"], {"ad": 0, "as": 0, "pd": 0, "ps": 0})
            junction["a" + terminal[0]] += strip * top
            junction["p" + terminal[0]] += 2 * (strip + top)
            y0, y1 = buses[device[terminal]]
            cuts("via", column - 0.075, max(y0 + 0.06, 0.125), column + 0.075,
                      min(y1 - 0.06, top - 0.125), 0.15, 0.17)

        # Tie a dummy to the taps; take a device's heads to its straps
        if device is None:
            box("met1", columns[0] - 0.13, -TAP[0] - 0.13, columns[-1] + 0.13, top + TAP[0] + 0.13)
            continue
        for side in (1, -1):
            strap = band(straps[(side, key)], side)
            pad = band((PAD[0], max(PAD[1], straps[(side, key)][1])), side)
            box("met1", gates[0] - 0.145, pad[0], gates[-1] + 0.145, pad[1])
            middle = (strap[0] + strap[1]) / 2
            for gate in gates:
                box("via", gate - 0.075, middle - 0.075, gate + 0.075, middle + 0.075)

    # Join the top and bottom straps at both row ends, all four where a and b share a gate
    shared = a["gate"] == b["gate"]
    for key, (x0, x1) in zip(("b", "a"), TIE_LINES):
        for left, rightmost in ((x0, x1), (right - x1, right - x0)):
            box("met1", left, -TIE, rightmost, top + TIE)
            for (side, strap_key), limits in straps.items():
                if strap_key != key and not shared:
                    continue
                strap = band(limits, side)
                middle = (strap[0] + strap[1]) / 2
                centre = (left + rightmost) / 2
                box("via", centre - 0.075, middle - 0.075, centre + 0.075, middle + 0.075)

    # Run the met2 buses and straps over the whole row
    middle = None
    if not interleave:
        middle = snap((placed[1][3] + fingers * pitch + placed[2][3]) / 2)
    for net, (y0, y1) in buses.items():
        x0, x1 = 0, right
        if middle is not None:
            x0, x1 = (0, middle - BUS_GAP / 2) if net in (a["source"], a["drain"]) else (middle + BUS_GAP / 2, right)
        pins.setdefault(net, []).append(box("met2", x0, y0, x1, y1))
    for (side, key), limits in straps.items():
        y0, y1 = band(limits, side)
        pins.setdefault((a if key == "a" else b)["gate"], []).append(box("met2", 0, y0, right, y1))
    for side in (1, -1):
        y0, y1 = band(NPC, side)
        box("npc", diff_left, y0, diff_right, y1)

    # Tap the substrate along both long edges
    for side in (1, -1):
        y0, y1 = band(TAP, side)
        middle = (y0 + y1) / 2
        low, high = band(PSDM, side)
        box("psdm", 0, low, right, high)
        box("tap", 0.125, y0, right - 0.125, y1)
        cuts("licon", 0.245, middle - 0.085, right - 0.245, middle + 0.085, 0.17, 0.17)
        box("li", 0.16, middle - 0.165, right - 0.16, middle + 0.165)
        cuts("mcon", 0.245, middle - 0.085, right - 0.245, middle + 0.085, 0.17, 0.19)
        cuts("via", 0.1, middle - 0.075, right - 0.1, middle + 0.075, 0.15, 0.17)
        pins.setdefault("vss", []).extend(box(layer, 0, y0, right, y1) for layer in ("met1", "met2"))

    devices, centres = {}, centroids(placed, pitch)
    for device in (a, b):
        devices[device["name"]] = dict(
            w=fingers * width, l=length, nf=fingers, rg=round(gate_resistance(width, length, fingers), 2),
            centroid=round(centres[device["name"]], 3),
            **{key: round(value, 4) for key, value in junctions[device["name"]].items()})
    for shapes in pins.values():
        shapes.sort(key=lambda shape: (-shape[2], shape[0]))
    size = (snap(right), snap(top + 2 * TAP[1]))
    return cell, pins, devices, size


# Device pairs of circuits/lna_core.spice, one row each
# The cascodes are not interleaved: their p and n halves share only the gate, and separate halves
# keep coutp's bus off coutn's strips, which would otherwise cost 10 % of the upper band edge
CORE_ROWS = [
    ("m1_row", dict(name="xm1p", source="inp", gate="g1p", drain="d1p"),
     dict(name="xm1n", source="inn", gate="g1n", drain="d1n"), 28, 0.16, 4.0, True),
    ("m1c_row", dict(name="xm1cp", source="d1p", gate="vcas", drain="coutp"),
     dict(name="xm1cn", source="d1n", gate="vcas", drain="coutn"), 14, 0.16, 8.0, False),
    ("m2_row", dict(name="xm2p", source="s2p", gate="g2p", drain="inp"),
     dict(name="xm2n", source="s2n", gate="g2n", drain="inn"), 8, 0.2, 8.0, True),
    ("m3_row", dict(name="xm3p", source="s3p", gate="g3p", drain="inp"),
     dict(name="xm3n", source="s3n", gate="g3n", drain="inn"), 9, 0.2, 8.0, True),
]


if __name__ == "__main__":
    # Print sizes, junctions, gate centroids and gate resistance (Ohm) of every row
    for name, a, b, fingers, length, finger, interleave in CORE_ROWS:
        cell, pins, devices, (width, height) = mos_row(name, a, b, fingers, length, finger, interleave)
        print(f"{name}: {width:.3f} x {height:.3f} um")
        for device, values in devices.items():
            print(f"  {device}:", " ".join(f"{key}={value:g}" for key, value in values.items()))
