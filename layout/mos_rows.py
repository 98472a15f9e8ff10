# Transistor rows of the LNA core
import math

import gdstk

# GDS layers (libs.tech/klayout/tech/sky130A.lyp)
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20), "li": (67, 20),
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
# An n-well encloses p diffusion and n taps by 0.18 um (difftap.8 and difftap.10)
WELL = 0.18
P_SHIFT = 0.05
WIDE_BUS = 2.0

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


def place(order, pitch, dummies=True):
    # Put a dummy at each end and mirror the right half's sources and drains
    ends = [(None, 1)] if dummies else []
    order = ends + [island for island in order if island[1] > 0] + ends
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


def mos_row(name, a, b, fingers, length, width=8.0, interleave=True, kind="n", dummies=True):
    """Draw devices a and b (dicts of name, source, gate, drain) as one common-centroid row.

    Returns the cell, its pins, the devices' sizes, junctions and gate resistance, and the row's
    width and height. The pins map every net to (layer, x0, y0, x1, y1) rectangles, listed from the
    top down. Every met2 strip runs the full width, so each can be landed on at either end. From the
    top they are the body net, b's gate, a's gate, a's source, a's drain, b's drain, b's source, b's
    gate, a's gate and the body net. The body strips also come on met1. Rows stack by abutting at
    their taps, where the tap implant overlaps by 0.125 um. Without interleave, a takes the left half
    and b the right, and each source and drain bus covers its own half only. A net that a and b share
    gets one bus over the whole row, so that b as a with source and drain exchanged makes one
    switch of 2 x fingers with the two ends alike. Without b the row holds a alone.

    kind "n" draws nfets on the substrate with p taps (vss); kind "p" draws pfets in an n-well with
    n taps (vdd), which takes WELL beyond the taps. Without dummies the row ends at its devices.
    """
    cell = gdstk.Cell(name)
    pitch = max(PITCH, snap(length + 0.28))
    head = max(0.135, length / 2)
    top = width
    # Move a pfet's gate heads and everything beyond them out, so that the poly contacts keep
    # licon.9 (0.235 um) from the p diffusion
    shift = 0.0 if kind == "n" else P_SHIFT
    edge = TAP[1] + shift

    def band(limits, side):
        if side > 0:
            return top + limits[0] + shift, top + limits[1] + shift
        return -limits[1] - shift, -limits[0] - shift

    def box(layer, x0, y0, x1, y1):
        shape = (layer, snap(x0), snap(y0 + edge), snap(x1), snap(y1 + edge))
        cell.add(gdstk.rectangle(shape[1:3], shape[3:], layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
        return shape

    def cuts(layer, x0, y0, x1, y1, size, space):
        for x in spread(x0, x1, size, space):
            for y in spread(y0, y1, size, space):
                box(layer, x, y, x + size, y + size)

    body, implant, tap_implant = ("vss", "nsdm", "psdm") if kind == "n" else ("vdd", "psdm", "nsdm")
    devices = [a] if b is None else [a, b]
    if b is None:
        placed = place([(a, fingers)], pitch, dummies)
    elif interleave:
        placed = arrange(fingers, a, b, pitch)
    else:
        placed = place([(a, fingers), (b, fingers)], pitch, dummies)
    right = placed[-1][3] + placed[-1][1] * pitch + FIRST_COLUMN

    # Split the diffusion height into a bus a net, sources outside
    bus_nets = [a["source"], a["drain"]] + ([] if b is None else [b["drain"], b["source"]])
    bus_nets = list(dict.fromkeys(bus_nets))
    count = len(bus_nets)
    height = math.floor(((top - 0.1) - (count - 1) * BUS_GAP) / count / GRID) * GRID
    slot, inset = height + BUS_GAP, 0.0
    if height > WIDE_BUS:
        # Keep buses well under 3 um, where met2 would need 0.28 um to the straps (m2.3b), and centre
        # each in its share of the finger, away from the straps and off the other net's columns
        slot = (top - 0.1) / count
        height = WIDE_BUS
        inset = snap((slot - height) / 2)
    buses = {}
    for index, net in enumerate(bus_nets):
        upper = snap(top - 0.05 - index * slot - inset)
        buses[net] = (upper - height, upper)

    # Straps: A's gate nearest the diffusion on top, B's nearest at the bottom
    straps = {(1, "a"): INNER, (1, "b"): OUTER, (-1, "b"): INNER, (-1, "a"): OUTER}
    if b is None:
        straps = {(1, "a"): INNER, (-1, "a"): INNER}
    pins, junctions = {}, {}
    diff_left, diff_right = placed[0][3] - END, placed[-1][3] + placed[-1][1] * pitch + END
    box(implant, diff_left - 0.125, -0.125, diff_right + 0.125, top + 0.125)

    for device, count, flipped, first in placed:
        key = "a" if device is a else "b"
        columns = [first + index * pitch for index in range(count + 1)]
        gates = [column + pitch / 2 for column in columns[:-1]]
        box("diff", first - END, 0, columns[-1] + END, top)

        # Draw gates with a contacted head at both ends
        for gate in gates:
            box("poly", gate - length / 2, -HEAD[0] - shift, gate + length / 2, top + HEAD[0] + shift)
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
            box("met1", columns[0] - 0.13, -TAP[0] - shift - 0.13, columns[-1] + 0.13, top + TAP[0] + shift + 0.13)
            continue
        for side in (1, -1):
            strap = band(straps[(side, key)], side)
            pad = band((PAD[0], max(PAD[1], straps[(side, key)][1])), side)
            box("met1", gates[0] - 0.145, pad[0], gates[-1] + 0.145, pad[1])
            middle = (strap[0] + strap[1]) / 2
            for gate in gates:
                box("via", gate - 0.075, middle - 0.075, gate + 0.075, middle + 0.075)

    # Join the top and bottom straps at both row ends, all four where a and b share a gate
    shared = b is not None and a["gate"] == b["gate"]
    for key, (x0, x1) in zip(("b", "a"), TIE_LINES):
        if b is None and key == "b":
            continue
        for left, rightmost in ((x0, x1), (right - x1, right - x0)):
            box("met1", left, -TIE - shift, rightmost, top + TIE + shift)
            for (side, strap_key), limits in straps.items():
                if strap_key != key and not shared:
                    continue
                strap = band(limits, side)
                middle = (strap[0] + strap[1]) / 2
                centre = (left + rightmost) / 2
                box("via", centre - 0.075, middle - 0.075, centre + 0.075, middle + 0.075)

    # Run the met2 buses and straps over the whole row
    middle = None
    if not interleave and b is not None:
        first, second = [island[3] for island in placed if island[0] is not None]
        middle = snap((first + fingers * pitch + second) / 2)
    for net, (y0, y1) in buses.items():
        x0, x1 = 0, right
        owners = [device for device in devices if net in (device["source"], device["drain"])]
        if middle is not None and len(owners) == 1:
            x0, x1 = (0, middle - BUS_GAP / 2) if owners[0] is a else (middle + BUS_GAP / 2, right)
        pins.setdefault(net, []).append(box("met2", x0, y0, x1, y1))
    for (side, key), limits in straps.items():
        y0, y1 = band(limits, side)
        pins.setdefault((a if key == "a" else b)["gate"], []).append(box("met2", 0, y0, right, y1))
    for side in (1, -1):
        y0, y1 = band(NPC, side)
        box("npc", diff_left, y0, diff_right, y1)

    # Tap the body along both long edges
    for side in (1, -1):
        y0, y1 = band(TAP, side)
        middle = (y0 + y1) / 2
        low, high = band(PSDM, side)
        box(tap_implant, 0, low, right, high)
        box("tap", 0.125, y0, right - 0.125, y1)
        cuts("licon", 0.245, middle - 0.085, right - 0.245, middle + 0.085, 0.17, 0.17)
        box("li", 0.16, middle - 0.165, right - 0.16, middle + 0.165)
        cuts("mcon", 0.245, middle - 0.085, right - 0.245, middle + 0.085, 0.17, 0.19)
        cuts("via", 0.1, middle - 0.075, right - 0.1, middle + 0.075, 0.15, 0.17)
        pins.setdefault(body, []).extend(box(layer, 0, y0, right, y1) for layer in ("met1", "met2"))
    if kind == "p":
        box("nwell", 0.125 - WELL, -edge - WELL, right - 0.125 + WELL, top + edge + WELL)

    sizes, centres = {}, centroids(placed, pitch)
    for device in devices:
        sizes[device["name"]] = dict(
            w=fingers * width, l=length, nf=fingers, rg=round(gate_resistance(width, length, fingers), 2),
            centroid=round(centres[device["name"]], 3),
            **{key: round(value, 4) for key, value in junctions[device["name"]].items()})
    for shapes in pins.values():
        shapes.sort(key=lambda shape: (-shape[2], shape[0]))
    size = (snap(right), snap(top + 2 * edge))
    return cell, pins, sizes, size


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


def switch(name, first, gate, second):
    """The two halves of a differential switch, the second with source and drain exchanged."""
    return (dict(name=f"{name}a", source=first, gate=gate, drain=second),
            dict(name=f"{name}b", source=second, gate=gate, drain=first))


# Gain-step devices, one row each: the switches, then the mode inverters. A switch's halves are one
# schematic device, with fingers a half. Each row ends in its kind and carries no dummies, which
# would only add their taps' capacitance to the switched nets.
GAIN_STEP_ROWS = [
    ("sg1_row", *switch("xsg1", "g1p", "lgb", "g1n"), 5, 0.15, 10.0, False, "p", False),
    ("sg2_row", dict(name="xsg2", source="g2p", gate="lgi", drain="g2n"), None, 1, 0.15, 8.0, False, "n", False),
    ("ssh_row", *switch("xssh", "shp", "lgi", "shn"), 2, 0.15, 10.0, False, "n", False),
    ("sout_row", *switch("xsout", "ocp", "lgb", "ocn"), 2, 0.15, 12.0, False, "p", False),
    ("inv1n_row", dict(name="xinv1n", source="vss", gate="low_gain", drain="lgb"), None, 1, 0.15, 1.0, False, "n",
     False),
    ("inv2n_row", dict(name="xinv2n", source="vss", gate="lgb", drain="lgi"), None, 1, 0.15, 2.0, False, "n", False),
    ("inv1p_row", dict(name="xinv1p", source="vdd", gate="low_gain", drain="lgb"), None, 1, 0.15, 2.0, False, "p",
     False),
    ("inv2p_row", dict(name="xinv2p", source="vdd", gate="lgb", drain="lgi"), None, 1, 0.15, 4.0, False, "p", False),
]


def joined(devices):
    """Size and junctions of a switch drawn as two halves, with drain on the first half's source."""
    first, second = devices.values()
    return dict(w=first["w"] + second["w"], nf=first["nf"] + second["nf"],
                ad=first["as"] + second["ad"], pd=first["ps"] + second["pd"],
                **{"as": first["ad"] + second["as"], "ps": first["pd"] + second["ps"]})


if __name__ == "__main__":
    # Print sizes, junctions, gate centroids and gate resistance (Ohm) of every row
    for name, a, b, fingers, length, finger, interleave, *options in CORE_ROWS + GAIN_STEP_ROWS:
        cell, pins, devices, (width, height) = mos_row(name, a, b, fingers, length, finger, interleave, *options)
        print(f"{name}: {width:.3f} x {height:.3f} um")
        for device, values in devices.items():
            print(f"  {device}:", " ".join(f"{key}={value:g}" for key, value in values.items()))
        if b is not None and a["gate"] == b["gate"] and a["source"] == b["drain"]:
            print(f"  {name[:-4]} whole:", " ".join(f"{key}={value:g}" for key, value in joined(devices).items()))
