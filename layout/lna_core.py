# Drawn LNA core
import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mos_rows  # noqa: E402
import passives  # noqa: E402

GRID = 0.005

# GDS layers (libs.tech/klayout/tech/sky130A.lyp); labels sit on datatype 5 of their metal
LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
METALS = ["met1", "met2", "met3", "met4"]
# Cuts from each metal to the next: layer, size, space and the enclosure kept on both metals
CUTS = {"met1": ("via1", 0.15, 0.17, 0.09), "met2": ("via2", 0.2, 0.2, 0.09), "met3": ("via3", 0.2, 0.2, 0.09)}

# Width of the tap ring and the space kept inside it (um)
RING = 0.75
MARGIN = 1.0
FLANK_HALF = 48.9
# Half height of the input pins' leads, and the space kept by metal wider than 3 um
LEAD = 2.0
WIDE = 0.4
SHUNT_GAP = 5.8
# C1's units are a micron larger than the other arrays', to make up what the off gate switch takes from A_NEG
C1_UNIT = 12.0
RISER = (-16.0, -14.0)
SHUNT_PITCH = passives.UNIT_SHUNT + 2 * (passives.PLATE + passives.PLATE_GAP) + passives.WIRE
# Gain-step shunts: the strips' inner edge and their lowest bus above the switch's bottom tap, the
# joins between strips and switch, and the tracks of vdd and lgb inside the ring (um, p side)
STRIP_EDGE = 3.0
STRIP_BASE = 2.2
JOIN = (-2.9, -2.5)
VDD_TRACK = (-47.95, -47.55)
LGB_TRACK = (-47.15, -46.75)
INVERTER_X = -30.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Core:
    def __init__(self):
        self.cell = gdstk.Cell("lna_core")

    def rect(self, layer, x0, y0, x1, y1):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(box[:2], box[2:], *LAYERS[layer]))
        return box

    def cuts(self, layer, box, size, space, margin):
        x0, y0, x1, y1 = box
        starts = []
        for low, high in ((x0, x1), (y0, y1)):
            count = int((high - low - 2 * margin + space) / (size + space) + 1e-6)
            if count < 1:
                raise ValueError(f"no room for {layer} in {box}")
            free = high - low - count * (size + space) + space
            starts.append([snap(low + math.floor(free / 2 / GRID + 1e-6) * GRID + index * (size + space))
                           for index in range(count)])
        for x in starts[0]:
            for y in starts[1]:
                self.rect(layer, x, y, x + size, y + size)

    def via(self, low, high, x0, y0, x1, y1):
        # Pad every metal from low to high and cut between them
        metals = METALS[METALS.index(low):METALS.index(high) + 1]
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        for metal in metals:
            self.rect(metal, x0, y0, x1, y1)
        for metal in metals[:-1]:
            layer, size, space, margin = CUTS[metal]
            self.cuts(layer, (x0, y0, x1, y1), size, space, margin)

    def label(self, net, layer, box):
        x0, y0, x1, y1 = box[-4:]
        centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.cell.add(gdstk.Label(net, centre, layer=LAYERS[layer][0], texttype=5))

    def place(self, piece, x, y, turn=0, mirror=False):
        """Place a (cell, points) piece turned by quarter turns, then mirrored about x = 0 if asked,
        with its lower left corner at (x, y); x None centres it on x = 0. Returns the points."""
        cell, points = piece
        rotation = turn * math.pi / 2
        if mirror:
            rotation = math.pi - rotation
        cos, sin = round(math.cos(rotation)), round(math.sin(rotation))

        def move(px, py):
            py = -py if mirror else py
            return px * cos - py * sin, px * sin + py * cos

        (bx0, by0), (bx1, by1) = cell.bounding_box()
        corners = [move(px, py) for px in (bx0, bx1) for py in (by0, by1)]
        low_x, high_x = min(c[0] for c in corners), max(c[0] for c in corners)
        low_y = min(c[1] for c in corners)
        x = -(high_x - low_x) / 2 if x is None else x
        origin = (snap(x - low_x), snap(y - low_y))
        self.cell.add(gdstk.Reference(cell, origin, rotation, x_reflection=mirror))
        moved = {}
        for net, boxes in points.items():
            for layer, x0, y0, x1, y1 in boxes:
                (ax, ay), (cx, cy) = move(x0, y0), move(x1, y1)
                moved.setdefault(net, []).append((layer, snap(min(ax, cx) + origin[0]), snap(min(ay, cy) + origin[1]),
                                                  snap(max(ax, cx) + origin[0]), snap(max(ay, cy) + origin[1])))
        return moved

    def ring(self, x0, y0, x1, y1):
        # p-tap ring on vss: tap, li and met1, with cuts on each side away from the corners
        inset = 0.125
        for layer, grow in (("psdm", 0.0), ("tap", -inset), ("li", -inset), ("met1", -inset)):
            for box in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                        (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
                self.rect(layer, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)
        clear = RING + 0.1
        for box in ((x0 + clear, y0, x1 - clear, y0 + RING), (x0 + clear, y1 - RING, x1 - clear, y1),
                    (x0, y0 + clear, x0 + RING, y1 - clear), (x1 - RING, y0 + clear, x1, y1 - clear)):
            inner = (box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)
            self.cuts("licon", inner, 0.17, 0.17, 0.08)
            self.cuts("mcon", inner, 0.17, 0.19, 0.08)


def mirrored(core, pins, sign):
    """Box, via stack and pin lookup of one half, x taken negative on the n side."""
    def box(layer, x0, y0, x1, y1):
        return core.rect(layer, sign * x0, y0, sign * x1, y1)

    def stack(low, high, x0, y0, x1, y1):
        core.via(low, high, sign * x0, y0, sign * x1, y1)

    def pin(piece, net, index=0):
        layer, x0, y0, x1, y1 = pins[piece][net][index]
        return (x0, y0, x1, y1) if sign > 0 else (-x1, y0, -x0, y1)

    return box, stack, pin


def pieces():
    large, small, shunt = passives.UNIT_LARGE, passives.UNIT_SMALL, passives.UNIT_SHUNT
    rows = {}
    for name, a, b, fingers, length, width, interleave, *options in mos_rows.CORE_ROWS + mos_rows.GAIN_STEP_ROWS:
        cell, pins, devices, size = mos_rows.mos_row(name, a, b, fingers, length, width, interleave, *options)
        rows[name] = (cell, pins)
        for device, values in devices.items():
            print(f"  {device}: nf={values['nf']} w={values['w']:g} gate {values['rg']} Ohm")
    arrays = {
        "c1": passives.mim_array("c1", ["ABBA", "BAAB", "ABBA"], {"A": ("g1p", "inn"), "B": ("g1n", "inp")},
                                 C1_UNIT, left=("g1p", "inp")),
        "c2": passives.mim_array("c2", ["BAAB", "ABBA", "BAAB"], {"A": ("g3p", "inn"), "B": ("g3n", "inp")},
                                 large, left=("g3p", "inp")),
        "c3": passives.mim_array("c3", ["AB", "BA"], {"A": ("g2p", "fbp"), "B": ("g2n", "fbn")},
                                 small, left=("g2p", "fbp")),
        "c3s_p": passives.mim_array("c3s_p", ["A", "A"], {"A": ("g2p", "vss")}, shunt),
        "c3s_n": passives.mim_array("c3s_n", ["A", "A"], {"A": ("g2n", "vss")}, shunt),
        "cvcas": passives.mim_array("cvcas", ["AA", "AA"], {"A": ("vcas", "vss")}, large),
    }
    strips = {
        "rl": passives.resistor_group("rl", "ABBA", {"A": ("vdd", "coutp"), "B": ("vdd", "coutn")}, 5.73, 12.28,
                                      separate=True),
        "r2": passives.resistor_group("r2", "ABBAABBAABBAABBA", {"A": ("s2p", "vss"), "B": ("s2n", "vss")},
                                      1.41, 11.2),
    }
    for side, other in (("p", "n"), ("n", "p")):
        strips[f"r3d_{side}"] = passives.resistor_group(
            f"r3d_{side}", "AABBABBAA", {"A": (f"s3{side}", "vss"), "B": (f"s3{other}", "vss")}, 1.41, 11.2)
        strips[f"rg_{side}"] = passives.resistor_folded(
            f"rg_{side}", ("vg1", f"g1{side}"), 0.35, 39.2, 2, nodes=(f"rg{side}",))
        strips[f"r3_{side}"] = passives.resistor_folded(
            f"r3_{side}", ("vbn", f"g3{side}"), 0.35, 39.2, 2, nodes=(f"r3{side}",))
        strips[f"rb2_{side}"] = passives.resistor_folded(
            f"rb2_{side}", ("vbn", f"g2{side}"), 0.35, 39.2, 6, nodes=tuple(f"rb2{side}{k}" for k in range(5)))
        strips[f"rsh_{side}"] = passives.resistor_group(
            f"rsh_{side}", "AA", {"A": (f"in{side}", f"sh{side}")}, 5.73, 2.25)
        strips[f"rout_{side}"] = passives.resistor_group(
            f"rout_{side}", "A", {"A": (f"oc{side}", f"cout{side}")}, 5.73, 1.89)
    return rows, arrays, strips


def build():
    core = Core()
    rows, arrays, strips = pieces()
    # The half width is C1's, or what the flank pieces need beside the centre column
    (c1_left, _), (c1_right, _) = arrays["c1"][0].bounding_box()
    half = max(snap((c1_right - c1_left) / 2 + MARGIN + RING), FLANK_HALF)
    inner = snap(-half + RING + 0.6)
    pins = {}
    rect, via, label = core.rect, core.via, core.label

    # Tracks of the p side in x (um); the n side takes them mirrored
    riser = RISER
    cascode_node, degeneration = (-2.6, -1.4), (-2.6, -1.4)
    gate1_stack, gate3_stack, jumper = (-19.5, -18.3), (-13.0, -11.8), (-9.5, -8.3)

    def put(name, piece, x, y, turn=0, mirror=False):
        pins[name] = core.place(piece, x, y, turn, mirror)

    def size(piece, turn=0):
        (x0, y0), (x1, y1) = piece[0].bounding_box()
        width, height = snap(x1 - x0), snap(y1 - y0)
        return (width, height) if turn % 2 == 0 else (height, width)

    # Stack the centre column bottom up. Boxes include the rows' psdm overhang,
    # so M1 overlaps M1c, and the input shunt's switch M2, by 0.25 um to abut their taps.
    # The output shunt's switch sits close to RL and M1c, as the output tracks run its height.
    column = [("c2", arrays["c2"], 0, 3.45), ("m3", rows["m3_row"], 0, 1.5), ("c3", arrays["c3"], 0, 1.5),
              ("c3s", arrays["c3s_p"], 0, 1.5), ("m2", rows["m2_row"], 0, -0.25), ("ssh", rows["ssh_row"], 0, 1.5),
              ("r2", strips["r2"], 2, 1.5), ("rl", strips["rl"], 2, 1.0), ("sout", rows["sout_row"], 0, 1.0),
              ("m1c", rows["m1c_row"], 0, -0.25), ("m1", rows["m1_row"], 0, 3.5), ("c1", arrays["c1"], 0, 1.5),
              ("sg1", rows["sg1_row"], 0, MARGIN)]
    y = RING + MARGIN
    for name, piece, turn, gap in column:
        if name == "c3s":
            # The shunt halves stand apart, so that g2p and g2n share no channel or fringe
            width = size(piece)[0]
            put("c3s_p", piece, -SHUNT_GAP / 2 - width, y)
            put("c3s_n", arrays["c3s_n"], SHUNT_GAP / 2, y)

            # Centre M2's gate switch between the halves' bottom and top channels
            low = min(box[2] for box in pins["c3s_p"]["vss"])
            middle = low + (passives.WIRE + 2 * SHUNT_PITCH) / 2
            put("sg2", rows["sg2_row"], None, snap(middle - size(rows["sg2_row"])[1] / 2))
        else:
            put(name, piece, None, y, turn)
        if name in ("ssh", "sout"):
            # Stand the shunt strips beside their switch, level with its lowest bus
            strip = "rsh" if name == "ssh" else "rout"
            base = pins[name]["vdd" if name == "sout" else "vss"][-1][2] + STRIP_BASE
            width = size(strips[f"{strip}_p"])[0]
            put(f"{strip}_p", strips[f"{strip}_p"], snap(-STRIP_EDGE - width), base)
            put(f"{strip}_n", strips[f"{strip}_n"], snap(STRIP_EDGE), base, mirror=True)
        y = snap(y + size(piece, turn)[1] + gap)
    top = snap(y + RING)

    # Place the flank pieces, the n side mirroring the p side
    # The long gate-bias strings stand beside C1 and C2, and RB2 beside C3
    m3_bottom = pins["m3"]["vss"][-1][2]
    m2_bottom = pins["m2"]["vss"][-1][2]
    c1_bottom, c2_top = pins["c1"]["g1p"][0][2], pins["c2"]["g3p"][0][4]
    c3_middle = (pins["c3"]["g2p"][0][2] + pins["c3"]["g2p"][0][4]) / 2
    bias_x = snap(-half + RING + 12.0)
    flank = [("cvcas", inner, pins["m1c"]["vss"][-1][2] - 16.1, 0), ("rg", bias_x, c1_bottom - 1.5, 0),
             ("r3d", -37.0, m3_bottom + 3.0, 3), ("rb2", inner, c3_middle - 1.0, 0),
             ("r3", bias_x, c2_top - 45.3, 2)]
    for side, mirror in (("p", False), ("n", True)):
        for name, x, y, turn in flank:
            piece = arrays.get(name) or arrays.get(f"{name}_{side}") or strips[f"{name}_{side}"]
            width = size(piece, turn)[0]
            put(f"{name}_{side}", piece, snap(-x - width) if mirror else x, snap(y), turn, mirror)

    top = snap(max(top, pins["rg_p"]["vg1"][0][2] + size(strips["rg_p"])[1] + MARGIN + RING))

    # Ring the core with substrate taps and lay the ground strip under M3
    core.ring(-half, 0, half, top)
    strip = (-half, m3_bottom - 2.1, half, m3_bottom)
    rect("met1", *strip)
    label("vss", "met1", (-half, strip[1], -half + RING, strip[3]))

    # Join the row taps and R2's ground on the centre line. M1's top tap is left to its dummies,
    # so the input buses below it can be strapped on met3.
    taps = [box for name in ("m1", "m1c", "m2") for box in pins[name]["vss"] if box[0] == "met2"][1:]
    taps += [box for box in pins["ssh"]["vss"] if box[0] == "met2"] + pins["r2"]["vss"]
    rect("met3", -0.5, min(box[2] for box in taps), 0.5, max(box[4] for box in taps))
    m3_taps = [box for box in pins["m3"]["vss"] if box[0] == "met2"]
    sg2_taps = [box for box in pins["sg2"]["vss"] if box[0] == "met2"]
    rect("met2", -0.5, m3_taps[0][4], 0.5, sg2_taps[-1][4])
    rect("met2", -0.5, sg2_taps[0][2], 0.5, m2_bottom + 0.5)
    rect("met3", -0.5, m3_taps[-1][2], 0.5, m3_taps[0][4])
    for box in taps + m3_taps:
        via("met2", "met3", -0.5, box[2], 0.5, box[4])

    # Ground the shunt halves across the centre strip below and above M2's gate switch, and feed each
    # half from its own gate strap
    (_, inner_x, low, _, _), = [box for box in pins["c3s_p"]["vss"] if box[1] > -SHUNT_GAP / 2 - 3.0]
    for row in (0, 2):
        y0 = low + row * SHUNT_PITCH
        rect("met3", inner_x, y0, -inner_x, y0 + passives.WIRE)
        via("met2", "met3", -0.5, y0, 0.5, y0 + passives.WIRE)
    for side in ("p", "n"):
        net = f"g2{side}"
        spine = min(pins[f"c3s_{side}"][net], key=lambda box: abs(box[1] + box[3]))
        strap = pins["m2"][net][1]
        via("met2", "met4", spine[1], strap[2], spine[3], strap[4])
        rect("met4", spine[1], spine[4] - 1.0, spine[3], strap[4])
        # C3's spine climbs into the half's lowest channel
        _, x0, _, x1, y1 = pins["c3"][net][0]
        rect("met4", x0, y1 - 1.0, x1, low + passives.WIRE)

    # Run the bias buses across the core: vg1 in the top channel, vbn under the ground strip
    vg1 = (-half, pins["m1"]["vss"][0][4] + 0.8, half, pins["m1"]["vss"][0][4] + 1.3)
    vbn = (-half, strip[1] - 0.8, half, strip[1] - 0.3)
    for net, bus in (("vg1", vg1), ("vbn", vbn)):
        rect("met2", *bus)
        label(net, "met2", (-half, bus[1], -half + RING, bus[3]))

    for side, other, sign in (("p", "n", 1), ("n", "p", -1)):
        box, stack, pin = mirrored(core, pins, sign)

        def mark(net, layer, x0, y0, x1, y1):
            label(net, layer, (sign * x0, y0, sign * x1, y1))

        def edge(net, layer, y0, y1):
            label(net, layer, (-sign * half, y0, sign * (RING - half), y1))

        own, twin = (lambda net: net + side), (lambda net: net + other)

        # Raise the input over M1, M2 and M3 and join it to C1 in the top channel, C2 in the bottom one
        bottom_jog = (vbn[1], strip[3] - 0.2)
        top_jog = (pins["m1"]["vss"][0][4] + 0.55, pins["c1"]["inp"][0][2] - 1.6)
        box("met3", riser[0], bottom_jog[0], riser[1], top_jog[1])
        for array, (y0, y1) in (("c2", bottom_jog), ("c1", top_jog)):
            spine = pin(array, own("in"))
            box("met3", spine[0], y0, riser[1], y1)
            box("met3", spine[0], min(y0, spine[1]), spine[2], max(y1, spine[3]))
        for row in ("m1", "m2", "m3"):
            x0, y0, x1, y1 = pin(row, own("in"))
            box("met2", riser[0], y0, x0, y1)
            stack("met2", "met3", riser[0], y0, riser[1], y1)
        spine = pin("c1", own("in"))
        middle = (spine[1] + spine[3]) / 2
        box("met3", -half, middle - LEAD, spine[2], middle + LEAD)
        edge(own("in"), "met3", middle - LEAD, middle + LEAD)

        def sheet(low, high, x0, y0, x1, y1):
            # Pad every metal from low to high and cut between them 0.2 um inside the box, so that the cuts
            # of abutting boxes keep their space
            metals = METALS[METALS.index(low):METALS.index(high) + 1]
            for metal in metals:
                box(metal, x0, y0, x1, y1)
            for metal in metals[:-1]:
                layer, size, space, _ = CUTS[metal]
                core.cuts(layer, (min(sign * x0, sign * x1), y0, max(sign * x0, sign * x1), y1), size, space, 0.2)

        # Strap the pin's lead on met3 and met4: a plate beside C1 down to RG's pad, a neck between
        # the pad and the g1 spine, and a band past M1's end into the riser. The plate is wide metal,
        # so it keeps 0.4 um from other nets.
        g1_spine, g1_strap, g1_end = pin("c1", own("g1")), pin("m1", own("g1")), pin(f"rg_{side}", own("g1"))
        over_straps = max(pins["m1"][net][0][4] for net in ("g1p", "g1n")) + WIDE
        band = (pin(f"cvcas_{side}", "vss")[3] + WIDE, top_jog[1])
        # The plate stops short of the g1 stack too, so that a narrower C1 leaves the stack clear
        plate = (-half + RING, g1_end[3] + WIDE, min(g1_spine[0], gate1_stack[0]) - WIDE, middle + LEAD)
        neck = g1_end[2] + WIDE
        sheet("met3", "met4", *plate)
        box("met3", neck, band[0], plate[2], plate[1])
        sheet("met3", "met4", neck, over_straps, plate[2], plate[1])
        sheet("met3", "met4", min(g1_spine[2] + WIDE, riser[0]), over_straps, riser[1], band[1])
        # A C1 narrower than the rows brings the g1 run on met4 across the band, the riser and M1's bus,
        # and the straps then keep off met4 where it runs
        g1_reach = max(g1_spine[2], gate1_stack[1])
        g1_crosses = g1_reach > gate1_stack[1]
        sheet("met3", "met3" if g1_crosses else "met4", gate1_stack[1] + WIDE, band[0], riser[1], over_straps)

        # Keep the band's met3 clear of the g1 stack's pad
        notch = (gate1_stack[0] - WIDE, g1_strap[1] - WIDE, gate1_stack[1] + WIDE, g1_strap[3] + WIDE)
        if plate[2] < notch[0]:
            box("met3", plate[2], band[0], notch[0], band[1])
        box("met3", notch[0], notch[3], notch[2], band[1])
        box("met3", notch[0], band[0], notch[2], notch[1])
        box("met3", notch[2], band[0], riser[0], band[1])

        # Stack met4 on the riser between the met4 runs that cross it, clear of the bypass's spine
        crossings = [(pins["m1c"]["vcas"][3][2], pins["m1c"]["vcas"][3][4]),
                     (pin(f"rb2_{side}", own("g2"))[1], pin(f"rb2_{side}", own("g2"))[1] + 0.4)]
        if g1_crosses:
            crossings.append((g1_strap[1], g1_strap[3]))
        levels = [max(pins["m3"][net][0][4] for net in ("s3p", "s3n")) + 0.3]
        levels += [y + shift for crossing in sorted(crossings) for y, shift in zip(crossing, (-0.3, 0.3))]
        levels.append(band[0])
        left = max(riser[0], pin(f"cvcas_{side}", "vcas", 1)[2] + 0.3)
        for low, high in zip(levels[::2], levels[1::2]):
            if high - low > 1.0:
                sheet("met3", "met4", left, low, riser[1], high)

        def double(x0, x1, bus, wide, gaps3=(), gaps4=()):
            # Lay met3 over the bus and met4 over met3, each broken round the gaps (x spans of other nets)
            def pieces(gaps):
                edges = [x0] + [x for low, high in sorted(gaps) for x in (low - 0.3, high + 0.3)] + [x1]
                return [(left, right) for left, right in zip(edges[::2], edges[1::2]) if right - left > 1.0]

            for left, right in pieces(gaps3):
                sheet("met2", "met3", left, bus[0], right, bus[1])
                box("met3", left, wide[0], right, wide[1])
            for left, right in pieces(gaps4):
                box("met4", left, wide[0], right, wide[1])
                for low, high in pieces(gaps3):
                    if min(right, high) - max(left, low) > 1.0:
                        sheet("met3", "met4", max(left, low), wide[0], min(right, high), wide[1])

        # Widen M1's bus on met3 and met4 outward over the gate straps, by as much as the inner bus can
        # take before the centre ground strap, so that g1p and g1n see the same. Met4 stops short of the
        # cascode nodes where they cross.
        x0, y0, x1, y1 = pin("m1", own("in"))
        reach = snap(min(pins["m1"][net][0][2] for net in ("inp", "inn")) - pins["m1"]["vss"][-1][4] - 0.3)
        outward = y0 > (pins["m1"]["vss"][0][2] + pins["m1"]["vss"][-1][4]) / 2
        wide = (y0, y1 + reach) if outward else (y0 - reach, y1)
        nodes = []
        for net, track in ((own("d1"), cascode_node), (twin("d1"), (-cascode_node[1], -cascode_node[0]))):
            if pin("m1c", net)[1] < wide[1] + 0.3 and pin("m1", net)[3] > wide[0] - 0.3:
                nodes.append(track)
        if g1_crosses and g1_strap[1] < wide[1] + 0.3 and g1_strap[3] > wide[0] - 0.3:
            nodes += [(riser[1] - 1.0, g1_reach), (-g1_reach, 1.0 - riser[1])]
        double(riser[1], -riser[1] - 0.5, (y0, y1), wide, gaps4=nodes)

        # Double M2's and M3's buses across the rows. Met3 breaks where a source strap or the centre
        # ground strap crosses, and met4 bridges the break.
        tracks = [((-0.5, 0.5), -math.inf, math.inf)]
        for net, track in ((own("s2"), degeneration), (twin("s2"), (-degeneration[1], -degeneration[0]))):
            low, high = pin("m2", net), pin("r2", net)
            tracks.append((track, min(low[1], high[1]), max(low[3], high[3])))
        for row in ("m2", "m3"):
            x0, y0, x1, y1 = pin(row, own("in"))
            gaps = [track for track, low, high in tracks if low < y1 + 0.3 and high > y0 - 0.3]
            double(riser[1], x1, (y0, y1), (y0, y1), gaps3=gaps)

        # Take M1's gate to the C1 spine and to RG, and RG's far end up to vg1
        strap, spine = pin("m1", own("g1")), pin("c1", own("g1"))
        box("met2", gate1_stack[0], strap[1], strap[0], strap[3])
        stack("met2", "met4", gate1_stack[0], strap[1], gate1_stack[1], strap[3])
        end = pin(f"rg_{side}", own("g1"))
        box("met4", min(spine[0], end[0]), strap[1], max(spine[2], gate1_stack[1]), strap[3])
        box("met4", spine[0], strap[1], spine[2], spine[1])
        stack("met2", "met4", *end)
        box("met4", end[0], end[1], end[2], strap[3])
        end = pin(f"rg_{side}", "vg1")
        box("met2", end[0], end[1], end[2], vg1[3])
        mark(own("g1"), "met4", spine[0], strap[1], gate1_stack[0] - 0.5, strap[3])

        # Join the cascode node on met4, over M1's strapped buses
        lower, upper = pin("m1c", own("d1")), pin("m1", own("d1"))
        x0, x1 = cascode_node
        box("met4", x0, lower[1], x1, upper[3])
        stack("met2", "met4", x0, lower[1], x1, lower[3])
        stack("met2", "met4", x0, upper[1], x1, upper[3])
        mark(own("d1"), "met4", x0, upper[1], x1, upper[3])

        # Bring vdd and R2's ground out to the side
        vdd = pin("rl", "vdd")
        box("met2", -half, vdd[1], vdd[0], vdd[3])
        edge("vdd", "met2", vdd[1], vdd[3])
        ground = pin("r2", "vss")
        box("met2", -half, ground[1], ground[0], ground[3])

        # Tie the cascode gate to its bypass half, the half's plates to the ring
        strap, spine = pin("m1c", "vcas", 3), pin(f"cvcas_{side}", "vcas", 1)
        box("met2", riser[1] + 0.6, strap[1], strap[0], strap[3])
        stack("met2", "met4", riser[1] + 0.6, strap[1], riser[1] + 1.8, strap[3])
        box("met4", spine[0], strap[1], riser[1] + 1.8, strap[3])
        spine = pin(f"cvcas_{side}", "vcas", 0)
        box("met4", -half, spine[1] + 10.0, spine[2], spine[1] + 11.0)
        if side == "p":
            edge("vcas", "met4", spine[1] + 10.0, spine[1] + 11.0)
        plate = pin(f"cvcas_{side}", "vss", 0)
        box("met3", -half + 0.125, plate[1] + 5.0, plate[2], plate[1] + 6.0)
        stack("met1", "met3", -half + 0.125, plate[1] + 5.0, -half + RING - 0.125, plate[1] + 6.0)

        spine = pin("c3", own("g2"))
        mark(own("g2"), "met4", *spine)

        # Hang RB2 between the C3 spine and vbn
        end = pin(f"rb2_{side}", own("g2"))
        stack("met2", "met4", *end)
        box("met4", end[0], end[1], spine[2], end[1] + 0.4)
        end = pin(f"rb2_{side}", "vbn")
        box("met2", end[0], vbn[1], end[2], end[3])

        # Pin C3's bottom plate on met4 beside the array, for a short route from the opposite output
        plate = pin("c3", own("fb"))
        stack("met3", "met4", plate[0], plate[1] + 3.5, plate[2], plate[1] + 5.0)
        mark(own("fb"), "met4", plate[0], plate[1] + 3.5, plate[2], plate[1] + 5.0)

        # Join M2's sources to R2
        lower, upper = pin("m2", own("s2")), pin("r2", own("s2"))
        x0, x1 = degeneration
        box("met3", x0, min(lower[1], upper[1]), x1, max(lower[3], upper[3]))
        stack("met2", "met3", x0, lower[1], x1, lower[3])
        stack("met2", "met3", x0, upper[1], x1, upper[3])
        mark(own("s2"), "met3", x0, lower[1], x1, lower[3])

        # Take M3's gate to the C2 spine and R3, R3's far end down to vbn
        strap, spine = pin("m3", own("g3"), 1), pin("c2", own("g3"))
        end = pin(f"r3_{side}", own("g3"))
        box("met2", gate3_stack[0], strap[1], strap[0], strap[3])
        stack("met2", "met4", gate3_stack[0], strap[1], gate3_stack[1], strap[3])
        box("met4", min(end[0], spine[0]), strap[1], gate3_stack[1], strap[3])
        box("met4", spine[0], spine[3], spine[2], strap[3])
        stack("met2", "met4", *end)
        box("met4", end[0], strap[1], end[2], end[3])
        end = pin(f"r3_{side}", "vbn")
        box("met2", end[0], vbn[1], end[2], end[3])
        mark(own("g3"), "met4", spine[0], strap[1], riser[0] + 2.0, strap[3])

        # Join M3's sources to the R3d half: the near bus on met2, the far one over a met4 jumper
        near, far = pin(f"r3d_{side}", own("s3")), pin(f"r3d_{side}", twin("s3"))
        bus = pin("m3", own("s3"))
        box("met2", near[2], bus[1], bus[0], bus[3])
        mark(own("s3"), "met2", *bus)
        bus = pin("m3", twin("s3"))
        box("met2", jumper[0], bus[1], bus[0], bus[3])
        stack("met2", "met4", jumper[0], bus[1], jumper[1], bus[3])
        stack("met2", "met4", far[0], bus[1], far[2], bus[3])
        box("met2", far[0], bus[1], far[2], far[1])
        box("met4", far[0], bus[1], jumper[1], bus[3])
        ground = pin(f"r3d_{side}", "vss")
        box("met1", ground[0], strip[1], ground[2], ground[1])

    # Take each A head of RL out on its own, join them above the heads on met4,
    # and keep coutn on the B heads' bus
    left, right = sorted(pins["rl"]["coutp"], key=lambda pad: pad[1])
    drain = pins["m1c"]["coutp"][0]
    bar = (left[4] + 0.6, left[4] + 1.6)
    track = (-9.0, -7.0)
    rect("met3", track[0], left[2], track[1], drain[4])
    via("met2", "met3", track[0], left[2], track[1], left[4])
    via("met2", "met3", track[0], drain[2], track[1], drain[4])
    via("met3", "met4", track[0], bar[0], track[1], bar[1])
    via("met2", "met4", -track[1], right[2], -track[0], right[4])
    rect("met4", -track[1], right[2], -track[0], bar[1])
    rect("met4", track[0], bar[0], -track[0], bar[1])
    label("coutp", "met4", (track[0], bar[0], track[1], bar[1]))

    heads, drain = pins["rl"]["coutn"][0], pins["m1c"]["coutn"][0]
    track = (3.5, 5.5)
    rect("met3", track[0], heads[2], track[1], drain[4])
    via("met2", "met3", track[0], heads[2], track[1], heads[4])
    via("met2", "met4", track[0], drain[2], track[1], drain[4])
    label("coutn", "met4", (track[0], drain[2], track[1], drain[4]))

    # Land the output tracks on the output shunt's strips
    via("met2", "met3", -9.0, pins["rout_p"]["coutp"][0][2], -7.0, pins["rout_p"]["coutp"][0][4])
    heads = pins["rout_n"]["coutn"][0]
    via("met2", "met3", heads[1], heads[2], 5.5, heads[4])

    gain_step(core, pins, rows, half)

    # Name the joins inside the gate-bias strings
    for name in ("rg", "r3", "rb2"):
        for side in ("p", "n"):
            for net, boxes in pins[f"{name}_{side}"].items():
                if boxes[0][0] == "met1":
                    label(net, "met1", boxes[0])
    return core


def gain_step(core, pins, rows, half):
    rect, via, label = core.rect, core.via, core.label
    riser = RISER
    stub = riser[0] - 0.5

    def dot(x0, x1, y0, y1):
        # Put one via2 on a met2 strip too thin for the cut rules of via()
        middle = snap((y0 + y1) / 2)
        centre = snap((x0 + x1) / 2)
        rect("via2", centre - 0.1, middle - 0.1, centre + 0.1, middle + 0.1)
        rect("met3", x0, middle - 0.165, x1, middle + 0.165)

    # Stack the mode inverters on the left flank between RB2 and R2's ground, N rows under P rows, with
    # room above for the lgb line. Abutting rows share their taps, so N rows overlap by their tap
    # implant and P rows by their well.
    x0 = INVERTER_X
    well = 2 * mos_rows.WELL
    stack = [("inv1n", -0.25), ("inv2n", 0.6), ("inv1p", -well), ("inv2p", 0.0)]
    heights = [snap(rows[f"{name}_row"][0].bounding_box()[1][1] - rows[f"{name}_row"][0].bounding_box()[0][1])
               for name, _ in stack]
    stack_top = snap(pins["r2"]["vss"][0][2] - 1.0)
    y = snap(stack_top - sum(heights) - sum(gap for _, gap in stack))
    if y < max(box[4] for boxes in pins["rb2_p"].values() for box in boxes) + 0.5:
        raise ValueError("no room for the mode inverters between RB2 and R2's ground")
    for (name, gap), height in zip(stack, heights):
        pins[name] = core.place(rows[f"{name}_row"], x0, y)
        y = snap(y + height + gap)

    # Tie each inverter's source to its taps beyond the row's left end
    for name, body in (("inv1n", "vss"), ("inv2n", "vss"), ("inv1p", "vdd"), ("inv2p", "vdd")):
        boxes = [box for box in pins[name][body] if box[0] == "met2"]
        rect("met2", x0 - 0.6, boxes[-1][2], x0 - 0.3, boxes[0][4])
        for box in boxes:
            rect("met2", x0 - 0.6, box[2], x0 + 0.2, box[4])

    # Join gates and drains on met3 over the stack
    def column(net, offset, members, low=None, high=None):
        x = (x0 + offset, x0 + offset + 0.6)
        boxes = [pins[name][net][index] for name, index in members]
        rect("met3", x[0], min([box[2] for box in boxes] + [low or math.inf]),
             x[1], max([box[4] for box in boxes] + [high or -math.inf]))
        for box in boxes:
            dot(*x, box[2], box[4])
        return x

    lgi_line = (pins["ssh"]["lgi"][3], pins["sg2"]["lgi"][-1])
    low_gain = column("low_gain", 0.1, [("inv1n", 0), ("inv1p", 0)])
    lgb = column("lgb", 1.0, [("inv1n", 0), ("inv2n", 0), ("inv1p", 0), ("inv2p", 0)], high=stack_top + 0.7)
    lgi = column("lgi", 1.9, [("inv2n", 0), ("inv2p", 0)], low=lgi_line[1][2])

    # Bring low_gain in from the left edge on met2
    strap = pins["inv1n"]["low_gain"][0]
    rect("met2", -half, strap[2], x0 - 1.0, strap[4])
    via("met2", "met3", x0 - 1.6, strap[2], x0 - 1.0, strap[4])
    rect("met3", x0 - 1.6, strap[2], low_gain[1], strap[4])
    label("low_gain", "met2", (-half, strap[2], -half + RING, strap[4]))

    # Ground the N rows on the ring, and feed the P rows from the vdd bus above R2's ground
    tap = [box for box in pins["inv1n"]["vss"] if box[0] == "met1"][-1]
    rect("met1", -half + 0.2, tap[2], x0 + 0.2, tap[4])
    tap = [box for box in pins["inv2p"]["vdd"] if box[0] == "met1"][0]
    bus = pins["rl"]["vdd"][0]
    rect("met1", x0 + 2.0, tap[2], x0 + 2.5, bus[4])
    via("met1", "met2", x0 + 2.0, bus[2], x0 + 2.5, bus[4])

    # Take lgb out above the stack to its track, and lgi down to the input shunt and M2's gate switch
    line = (stack_top + 0.2, stack_top + 0.7)
    rect("met2", LGB_TRACK[0], line[0], lgb[1], line[1])
    dot(*lgb, *line)
    via("met1", "met2", LGB_TRACK[0], line[0], LGB_TRACK[1], line[1])
    for strap in lgi_line:
        rect("met2", lgi[0], strap[2], stub, strap[4])
        dot(*lgi, strap[2], strap[4])

    for side, sign in (("p", 1), ("n", -1)):
        box, stack, pin = mirrored(core, pins, sign)

        def jog(piece, net):
            _, y0, _, y1 = pin(piece, net)
            middle = snap((y0 + y1) / 2)
            return middle - 0.5, middle + 0.5

        # Take M2's gate switch to the shunt halves' inner spines. Its lgi line runs under the half and
        # past the riser on both sides, so that inp and inn see the same crossing.
        own = f"g2{side}"
        spine = min((pin(f"c3s_{side}", own, index) for index in range(len(pins[f"c3s_{side}"][own]))),
                    key=lambda box: abs(box[0] + box[2]))
        row = pin("sg2", own)
        y0, y1 = jog("sg2", own)
        box("met2", spine[0], y0, row[0] + 0.2, y1)
        stack("met2", "met4", spine[0], y0, spine[2], y1)
        strap = pin("sg2", "lgi", 1)
        box("met2", stub, strap[1], strap[0] + 0.2, strap[3])

        # Join the shunt strips to their switches, both joins as long as the longer, and hang the
        # input strips on the riser
        for piece, strip, inner, outer in (("ssh", "rsh", f"sh{side}", f"in{side}"),
                                           ("sout", "rout", f"oc{side}", None)):
            row = pin(piece, inner)
            ends = [jog(piece, net) for net in (inner[:-1] + "p", inner[:-1] + "n")]
            end = pin(f"{strip}_{side}", inner)
            low = min([end[1]] + [y for y, _ in ends])
            high = max([end[3]] + [y for _, y in ends])
            box("met2", JOIN[0], low, JOIN[1], high)
            box("met2", end[2] - 0.2, end[1], JOIN[1], end[3])
            y0, y1 = jog(piece, inner)
            box("met2", JOIN[0], y0, row[0] + 0.2, y1)
            if outer:
                end = pin(f"{strip}_{side}", outer)
                stack("met2", "met3", riser[0], end[1], riser[1], end[3])

        # Run the input switch's lgi line past the riser on both sides too
        strap = pin("ssh", "lgi", 3)
        box("met2", stub, strap[1], strap[0] + 0.2, strap[3])

        # Run vdd and lgb to the P switches along tracks inside the ring. The n side's lgb track only joins
        # the two switches, as a twin of the p side's over inn's plate.
        for piece, gate, body in (("sout", 3, 3), ("sg1", 0, 1)):
            strap, tap = pin(piece, "lgb", gate), pin(piece, "vdd", body)
            box("met2", LGB_TRACK[0], strap[1], strap[0] + 0.2, strap[3])
            stack("met1", "met2", LGB_TRACK[0], strap[1], LGB_TRACK[1], strap[3])
            box("met2", VDD_TRACK[0], tap[1], tap[0] + 0.2, tap[3])
            stack("met1", "met2", VDD_TRACK[0], tap[1], VDD_TRACK[1], tap[3])
        top = pin("sg1", "lgb", 0)
        bottom = line if side == "p" else pin("sout", "lgb", 3)[1::2]
        box("met1", LGB_TRACK[0], bottom[0], LGB_TRACK[1], top[3])
        vdd = pin("rl", "vdd")
        box("met1", VDD_TRACK[0], vdd[1], VDD_TRACK[1], pin("sg1", "vdd", 1)[3])
        stack("met1", "met2", VDD_TRACK[0], vdd[1], VDD_TRACK[1], vdd[3])

        # Reach M1's gate switch from the C1 spines on met4, both climbs as high as the p side's
        spine = pin("c1", f"g1{side}")
        row = pin("sg1", f"g1{side}")
        y0, y1 = jog("sg1", f"g1{side}")
        climb = max(jog("sg1", net)[1] for net in ("g1p", "g1n"))
        box("met4", spine[0], spine[3] - 1.0, spine[2], climb)
        box("met4", spine[0], y0, row[0] - 0.2, y1)
        stack("met2", "met4", row[0] - 1.2, y0, row[0] - 0.2, y1)
        box("met2", row[0] - 1.2, y0, row[0] + 0.2, y1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/lna_core.gds")
    args = parser.parse_args()
    print("drawing lna_core")
    core = build()
    library = gdstk.Library("lna_core", unit=1e-6, precision=5e-9)
    library.add(core.cell, *core.cell.dependencies(True))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print(f"wrote {args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
