# MIM arrays and poly resistors of the LNA core

import functools
import os
import subprocess
import tempfile

import gdstk

GRID = 0.005

LAYER = {
    "rpm": (86, 20), "psdm": (94, 20), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# MIM unit sides (capm square, um)
UNIT_LARGE = 11.0
UNIT_SMALL = 5.2
UNIT_SHUNT = 3.0

# MIM array spacings.  Magic's capm.11 wants 1.34 um from capm to any other
# met3 shape, the plate's own channel included, so the rows are far apart.
# KLayout's capm.2b wants 1.2 um between plates grown 0.14 um from capm.
# COLUMN_GAP also keeps capm 1.4 um from the next unit's bottom plate.
PLATE = 0.2
INSET = 0.2
PLATE_GAP = 1.15
COLUMN_GAP = 1.6
GAP = 0.5
WIRE = 1.0
TAB = 2.0

# Resistor spacings
STRIP_SPACE = 0.48
BUS_GAP = 0.4
LANDING = 1.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    box = (layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(box[1:3], box[3:5], *LAYER[layer]))
    return box


def vias(cell, layer, box, size, space, margin):
    x0, y0, x1, y1 = box
    pitch = size + space
    starts = []
    for low, high in ((x0, x1), (y0, y1)):
        count = int((high - low - 2 * margin + space) / pitch + 1e-6)
        if count < 1:
            raise ValueError(f"no room for {layer} in {box}")
        free = high - low - count * pitch + space
        starts.append((snap(low + int(free / 2 / GRID + 1e-6) * GRID), count))
    (sx, nx), (sy, ny) = starts
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * pitch, sy + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def extent(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer]]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def two_nets(nets):
    distinct = list(dict.fromkeys(nets))
    if len(distinct) > 2:
        raise ValueError(f"more than two nets on one side: {distinct}")
    return distinct * 2 if len(distinct) == 1 else distinct


@functools.lru_cache(maxsize=None)
def mim_unit(side):
    cell = gdstk.Cell(f"mim_unit_{side:.3f}".replace(".", "p"))
    rect(cell, "capm", 0, 0, side, side)
    rect(cell, "met3", -PLATE, -PLATE, side + PLATE, side + PLATE)
    rect(cell, "met4", INSET, INSET, side - INSET, side - INSET)
    vias(cell, "via3", (0, 0, side, side), 0.2, 0.2, 0.3)
    return cell


def mim_array(name, pattern, nets, unit=UNIT_LARGE, left=()):
    """Units of one or two capacitors on one grid, from rows of letters (bottom row first).

    nets: letter -> (top net, bottom net), at most two of each.  Both plates join
    in the gaps between rows, the bottom plates on met3 and the top plates on met4
    right over them, and land on vertical spines at the left and right, met3 inside
    and met4 outside.  A net named in left takes the left spines, the other the
    right; a net alone on its plate takes both.  Returns the cell and its spines.
    """
    rows, columns = len(pattern), len(pattern[0])
    pitch_x = unit + COLUMN_GAP
    pitch_y = unit + 2 * (PLATE + PLATE_GAP) + WIRE
    pairs = list(dict.fromkeys(nets[letter] for row in pattern for letter in row))
    if len(pairs) > 2:
        raise ValueError(f"more than two plate pairs in {name}: {pairs}")
    pairs *= 2 // len(pairs)
    tops = two_nets([pair[0] for pair in pairs])
    bottoms = two_nets([pair[1] for pair in pairs])
    cell = gdstk.Cell(name)
    points = {}

    # Spine positions: met3 inside, met4 outside
    margin = PLATE + PLATE_GAP
    right_edge = (columns - 1) * pitch_x + unit
    spines = {"met3": (-margin - WIRE, right_edge + margin),
              "met4": (-margin - 2 * WIRE - GAP, right_edge + margin + WIRE + GAP)}
    low, high = -margin - WIRE, (rows - 1) * pitch_y + unit + margin + WIRE

    def sides(plate_nets):
        if plate_nets[0] == plate_nets[1]:
            return plate_nets
        return tuple(sorted(plate_nets, key=lambda net: net not in left))

    placed = {"met4": sides(tops), "met3": sides(bottoms)}

    # Place units and tabs into the gap below or above
    for r, row in enumerate(pattern):
        for c, letter in enumerate(row):
            x, y = c * pitch_x, r * pitch_y
            cell.add(gdstk.Reference(mim_unit(unit), (x, y)))
            middle = x + unit / 2
            if pairs[r % 2] == nets[letter]:
                rect(cell, "met3", middle - TAB / 2, y - margin, middle + TAB / 2, y - PLATE)
                rect(cell, "met4", middle - TAB / 2, y - margin, middle + TAB / 2, y + INSET)
            else:
                rect(cell, "met3", middle - TAB / 2, y + unit + PLATE, middle + TAB / 2, y + unit + margin)
                rect(cell, "met4", middle - TAB / 2, y + unit - INSET, middle + TAB / 2, y + unit + margin)

    # Draw the channels, each reaching its own spine and stopping short of the other
    for k in range(rows + 1):
        y = k * pitch_y - margin - WIRE
        for layer, net in (("met3", pairs[k % 2][1]), ("met4", pairs[k % 2][0])):
            x_left, x_right = spines[layer]
            net_left, net_right = placed[layer]
            span = [x_left, x_right + WIRE]
            if net_left != net_right:
                if net == net_left:
                    span[1] = x_right - GAP
                else:
                    span[0] = x_left + WIRE + GAP
            rect(cell, layer, span[0], y, span[1], y + WIRE)

    # Draw the spines
    for layer, (x_left, x_right) in spines.items():
        for net, x in zip(placed[layer], (x_left, x_right)):
            points.setdefault(net, []).append(rect(cell, layer, x, low, x + WIRE, high))
    return cell, points


@functools.lru_cache(maxsize=None)
def res_strip(width, length):
    """One res_high_po device as Magic's generator draws it, centred on the origin."""
    # Magic centres the body on its own grid, so a length off the 0.01 um grid
    # comes back 0.005 um longer than asked and LVS then sees another size.
    if abs(length * 100 - round(length * 100)) > 1e-6:
        raise ValueError(f"strip length {length} is not a multiple of 0.01 um")
    variant = f"{width:.2f}".replace(".", "p")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "strip.tcl")
        with open(script, "w") as handle:
            handle.write("load strip\nbox 0 0 0 0\n"
                         f"magic::gencell sky130::sky130_fd_pr__res_high_po_{variant} r1 "
                         f"w {width:.2f} l {length:.2f} guard 0\n"
                         "select top cell\nexpand\ngds write strip.gds\nquit -noprompt\n")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                       cwd=folder, check=True, capture_output=True)
        library = gdstk.read_gds(os.path.join(folder, "strip.gds"))
    device = next(cell for cell in library.cells if cell.polygons)
    device.name = f"res_high_po_w{variant}_l{length:.2f}".replace(".", "p")
    return device


def strip_row(cell, width, length, count):
    strip = res_strip(width, length)
    pitch = snap(width + STRIP_SPACE)
    for index in range(count):
        cell.add(gdstk.Reference(strip, (index * pitch, 0)))

    # Merge implants across the row.  Strips at the generator's poly spacing leave
    # slivers between their rpm and psdm boxes, which fail spacing on their own.
    for layer in ("rpm", "psdm"):
        x0, y0, x1, y1 = extent(strip, layer)
        rect(cell, layer, x0, y0, x1 + (count - 1) * pitch, y1)

    pads = sorted((p.bounding_box() for p in strip.polygons if (p.layer, p.datatype) == LAYER["met1"]),
                  key=lambda b: b[0][1])
    return pitch, {side: (b[0][0], b[0][1], b[1][0], b[1][1]) for side, b in ((-1, pads[0]), (1, pads[-1]))}


def resistor_group(name, order, nets, width, length, separate=False):
    """Parallel strips in a letter order such as "ABBA"; nets: letter -> (top net, bottom net).

    At each end the first strip's net takes an outer met1 bus with met2 over it,
    and the other net a met2 bus over the heads.  With separate, an end that carries
    two nets gets no outer bus: the first net's heads come out one by one as met2
    pads, and the other net's bus covers its own heads only.
    """
    cell = gdstk.Cell(name)
    points = {}
    pitch, pads = strip_row(cell, width, length, len(order))
    for side, end in ((1, 0), (-1, 1)):
        x0, y0, x1, y1 = pads[side]
        ends = [nets[letter][end] for letter in order]
        outer, inner = two_nets(ends)
        edge = y1 if side > 0 else y0
        bus = (edge + side * BUS_GAP, edge + side * (BUS_GAP + WIRE))
        left, right = x0, x1 + (len(order) - 1) * pitch

        # Keep the outer net's heads apart, so that no bus runs past the other net's heads
        if separate and inner != outer:
            for index, net in enumerate(ends):
                box = (index * pitch + x0, y0, index * pitch + x1, y1)
                vias(cell, "via1", box, 0.15, 0.17, 0.1)
                if net == outer:
                    points.setdefault(outer, []).append(rect(cell, "met2", *box))
            own = [index for index, net in enumerate(ends) if net == inner]
            points.setdefault(inner, []).append(
                rect(cell, "met2", own[0] * pitch + x0, y0, own[-1] * pitch + x1, y1))
            continue

        # Join heads to the buses
        for index, net in enumerate(ends):
            shift = index * pitch
            if net == outer:
                rect(cell, "met1", shift + x0, edge - side * (y1 - y0), shift + x1, bus[1])
            else:
                vias(cell, "via1", (shift + x0, y0, shift + x1, y1), 0.15, 0.17, 0.1)
        box = rect(cell, "met1", left, bus[0], right, bus[1])[1:]
        vias(cell, "via1", box, 0.15, 0.17, 0.1)
        points.setdefault(outer, []).append(rect(cell, "met2", *box))
        if inner != outer:
            points.setdefault(inner, []).append(rect(cell, "met2", left, y0, right, y1))
    return cell, points


def resistor_folded(name, ends, width, length, count, nodes=()):
    """Series strips joined by met1 at alternate ends.

    ends: (net at the first strip's bottom, net at the last strip's free end).
    Each end lands on a met2 strip beyond the heads, on the outer side.
    nodes names the joins in order; they come back as met1 points.
    """
    cell = gdstk.Cell(name)
    points = {}
    pitch, pads = strip_row(cell, width, length, count)

    # Join neighbouring strips
    for index in range(count - 1):
        x0, y0, x1, y1 = pads[1 if index % 2 == 0 else -1]
        join = rect(cell, "met1", index * pitch + x0, y0, (index + 1) * pitch + x1, y1)
        if index < len(nodes):
            points.setdefault(nodes[index], []).append(join)

    # Bring both ends out to met2
    last_side = -1 if count % 2 == 0 else 1
    for net, index, side, outward in ((ends[0], 0, -1, -1), (ends[1], count - 1, last_side, 1)):
        x0, y0, x1, y1 = pads[side]
        centre = index * pitch + (x0 + x1) / 2
        edge = y0 if side < 0 else y1
        rect(cell, "met1", centre - 0.3, y0, centre + 0.3, y1)
        box = rect(cell, "met1", centre - 0.3 * outward, edge,
                   centre + LANDING * outward, edge + side * WIRE)[1:]
        vias(cell, "via1", box, 0.15, 0.17, 0.1)
        points.setdefault(net, []).append(rect(cell, "met2", *box))
    return cell, points
