#!/usr/bin/env python3
import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_bias_netlist  # noqa: E402

# GDS LAYERS (sky130A.lyp)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, HVTP = (93, 44), (94, 20), (125, 44), (78, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3 = (70, 20)
TEXT = 5  # label datatype on every metal

# CUTS (size, space) in nm
CUT = {LICON: (170, 170), MCON: (170, 190), VIA1: (150, 170), VIA2: (200, 200)}

# DEVICE GEOMETRY (nm)
END = 290  # contacted diffusion at the end of a finger
INNER = 300  # contacted diffusion between two gates
ENDCAP = 130
PAD = 320  # metal landing of a via
GAP = 800  # unit to unit in the arrays, room for a poly contact
MARGIN = 600  # array diffusion to its ring, above and below
TRACK = 500  # track pitch in every channel


def snap(value):
    return 5 * round(value / 5)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1):
        """A centred array of cuts in the window; returns the array's extent."""
        size, space = CUT[layer]
        columns, rows = (x1 - x0 - size) // (size + space) + 1, (y1 - y0 - size) // (size + space) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no cut of layer {layer} fits in {x1 - x0} x {y1 - y0} nm at ({x0}, {y0})")
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) // 10 * 5
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) // 10 * 5
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + columns * size + (columns - 1) * space, bottom + rows * size + (rows - 1) * space

    def via1(self, x, y):
        self.box(VIA1, x - 75, y - 75, x + 75, y + 75)
        self.box(MET1, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        self.box(MET2, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)

    def via2(self, x, y):
        self.box(VIA2, x - 100, y - 100, x + 100, y + 100)
        self.box(MET2, x - 185, y - 185, x + 185, y + 185)
        self.box(MET3, x - 185, y - 185, x + 185, y + 185)

    def mcon(self, x, y):
        self.box(MCON, x - 85, y - 85, x + 85, y + 85)
        self.box(MET1, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)

    def poly_contact(self, x, y):
        """Licon on poly with its pad, npc and a square of li."""
        self.box(POLY, x - 135, y - 165, x + 135, y + 165)
        self.box(LICON, x - 85, y - 85, x + 85, y + 85)
        self.box(NPC, x - 185, y - 185, x + 185, y + 185)
        self.box(LI, x - 165, y - 165, x + 165, y + 165)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=layer[0], texttype=TEXT))

    def tap_strip(self, x0, y0, x1, y1, implant, metal=True):
        """A tap with a row of licons along its long side, li over them and, if asked, met1 over mcons."""
        self.box(TAP, x0, y0, x1, y1)
        self.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        horizontal = x1 - x0 > y1 - y0
        if horizontal:
            left, bottom, right, top = self.cuts(LICON, x0 + 120, y0 + 120, x1 - 120, y0 + 290)
            self.box(LI, left - 80, bottom, right + 80, top)
            if metal:
                left, bottom, right, top = self.cuts(MCON, left, bottom, right, top)
                self.box(MET1, left - 60, bottom - 30, right + 60, top + 30)
        else:
            left, bottom, right, top = self.cuts(LICON, x0 + 120, y0 + 120, x0 + 290, y1 - 120)
            self.box(LI, left, bottom - 80, right, top + 80)
        return left, bottom, right, top


# NETLIST
def parsed():
    """Every device of the schematic that the generator writes: name -> (nets, model, total w and finger count)."""
    found = {}
    for line in lna_bias_netlist.build(lna_bias_netlist.SIZES).splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, body, model, *words = line.split()
        values = dict(word.split("=") for word in words)
        copies = round(float(values.get("m", 1)))
        found[name[1:]] = dict(drain=drain, gate=gate, source=source, model=model,
                               width=round(float(values["w"]) * 1000) * copies, length=round(float(values["l"]) * 1000),
                               fingers=round(float(values.get("nf", 1))) * copies)
    return found


def unit_counts(devices, unit_width, lengths):
    """Units of the mirror arrays by drain net, from every device of unit width and length whose gate is IREF."""
    counts = defaultdict(int)
    for device in devices.values():
        if device["gate"] == "IREF" and device["length"] in lengths and device["drain"] != "FEED":
            units = device["width"] / unit_width
            if abs(units - round(units)) > 1e-6:
                raise SystemExit(f"a device on IREF is {device['width']} nm wide, not a whole number of units")
            counts[device["drain"]] += round(units)
    return counts


# TRANSISTORS
def contact_column(drawing, x, y0, y1):
    """Licons, li, mcons and met1 over one source or drain from y0 to y1; returns the met1 extent."""
    left, bottom, right, top = drawing.cuts(LICON, x - 85, y0 + 60, x + 85, y1 - 60)
    drawing.box(LI, left, bottom - 80, right, top + 80)
    left, bottom, right, top = drawing.cuts(MCON, left, bottom - 80, right, top + 80)
    drawing.box(MET1, x - 115, bottom - 60, x + 115, top + 60)
    return bottom - 60, top + 60


def fet(drawing, x, y, width, lengths, nets, bar=True):
    """Diffusion from (x, y) with vertical gates of the given lengths and a contact column over every source
    and drain (nets, left to right). Gates run down to a gate bar under the diffusion. Returns the columns
    as (x, net, met1 bottom, met1 top), the gate centres and the right edge."""
    columns, gates, cursor = [], [], x
    for index, net in enumerate(nets):
        length = END if index in (0, len(lengths)) else INNER
        columns.append((cursor + length // 2, net, *contact_column(drawing, cursor + length // 2, y, y + width)))
        cursor += length
        if index < len(lengths):
            drawing.box(POLY, cursor, y - (170 if bar else ENDCAP), cursor + lengths[index], y + width + ENDCAP)
            gates.append(cursor + lengths[index] // 2)
            cursor += lengths[index]
    drawing.box(DIFF, x, y, cursor, y + width)
    return columns, gates, cursor


def gate_bar(drawing, gates, y, pad):
    """Poly bar under diffusion bottom y, contacted under every gate and at the pad, with li along it and
    a met1 pad at its right end; returns the pad's centre."""
    drawing.box(POLY, min(gates) - 140, y - 500, pad + 140, y - 170)
    points = sorted(set(gates) | {pad})
    for x in points:
        drawing.box(LICON, x - 85, y - 420, x + 85, y - 250)
    drawing.box(LI, points[0] - 165, y - 420, pad + 165, y - 250)
    drawing.box(NPC, points[0] - 185, y - 520, pad + 185, y - 150)
    drawing.mcon(pad, y - 335)
    return pad, y - 335


# ROW OF DEVICES ABOVE THE CHANNEL
# Under the diffusion bottom y: the gate bar, via landings of the second level, then the straps.
FIRST_STRAP = (-1400, -1080)  # met1
SECOND_STRAP = (-2000, -1680)  # met2
SECOND_LANDING = -750


class Channel:
    """Vertical met2 stubs from the row above and the blocks below, joined on met1 tracks."""

    def __init__(self):
        self.stubs = []

    def add(self, x, y, net, from_met1, above):
        self.stubs.append((snap(x), snap(y), net, from_met1, above))

    @staticmethod
    def levels(order, bottom, wide):
        """Track centres, the first net at the top, and the channel's top."""
        heights = {net: (800 if net in wide else PAD) for net in order}
        levels, cursor = {}, bottom + 400
        for net in reversed(order):
            levels[net] = cursor + heights[net] // 2
            cursor += heights[net] + TRACK - PAD
        return levels, heights, cursor - (TRACK - PAD) + 400

    def draw(self, drawing, order, bottom, wide):
        missing = {stub[2] for stub in self.stubs} - set(order)
        if missing:
            raise SystemExit(f"no channel track for {sorted(missing)}")
        levels, heights, top = self.levels(order, bottom, wide)
        nets = [net for net in order if any(stub[2] == net for stub in self.stubs)]

        spans = []
        for x, y, net, from_met1, above in self.stubs:
            low, high = sorted((y, levels[net]))
            spans.append((x, low - PAD // 2, high + PAD // 2, net))
        for index, (x, low, high, net) in enumerate(spans):
            for other in spans[index + 1:]:
                if abs(x - other[0]) < PAD + 140 and low < other[2] + 140 and other[1] < high + 140 and net != other[3]:
                    raise SystemExit(f"channel stubs of {net} and {other[3]} collide at x = {x} and {other[0]} nm")

        for net in nets:
            xs = [stub[0] for stub in self.stubs if stub[2] == net]
            half = heights[net] // 2
            drawing.box(MET1, min(xs) - PAD // 2, levels[net] - half, max(xs) + PAD // 2, levels[net] + half)
        for x, y, net, from_met1, above in self.stubs:
            if from_met1:
                drawing.via1(x, y)
            drawing.box(MET2, x - PAD // 2, min(y, levels[net]), x + PAD // 2, max(y, levels[net]))
            drawing.via1(x, levels[net])
        return levels, top


def device_group(drawing, channel, x, y, islands, gate, top, rails, raise_to=None):
    """Islands side by side on a common gate bar. Columns on top run up to rails[top]; every other net goes down
    to a strap (met1, or met2 where met1 is taken) and from there a stub to the channel. An island is
    (width, lengths, nets, model, gap before it). Returns the extent of the diffusion and the islands."""
    columns, gates, boxes, cursor = [], [], [], x
    for width, lengths, nets, model, gap in islands:
        cursor += gap
        found, centres, right = fet(drawing, cursor, y, width, lengths, nets)
        columns += found
        gates += centres
        boxes.append((cursor, y, right, y + width, model))
        cursor = right
    pad = gate_bar(drawing, gates, y, cursor + 450)

    for column_x, net, low, high in columns:
        if net == top:
            drawing.box(MET1, column_x - 115, low, column_x + 115, rails[top])

    # STRAPS
    down = sorted({net for _, net, _, _ in columns if net != top},
                  key=lambda net: (net != gate, min(c[0] for c in columns if c[1] == net)))
    spans = {net: (min(c[0] for c in columns if c[1] == net) - 115, max(c[0] for c in columns if c[1] == net) + 115)
             for net in down}
    first, second = [], []
    for net in down:
        clash = any(spans[net][0] < spans[other][1] + 300 and spans[other][0] < spans[net][1] + 300 for other in first)
        (second if clash else first).append(net)
    for net in second:
        if any(spans[net][0] < spans[other][1] + 300 and spans[other][0] < spans[net][1] + 300
               for other in second if other != net):
            raise SystemExit(f"{net} needs a third strap level")
    taken = [spans[net] for net in second]

    for column_x, net, low, high in columns:
        if net in first:
            drawing.box(MET1, column_x - 115, y + FIRST_STRAP[0], column_x + 115, low)
        elif net in second:
            drawing.box(MET1, column_x - 115, y + SECOND_LANDING, column_x + 115, low)
            drawing.via1(column_x, y + SECOND_LANDING)
            drawing.box(MET2, column_x - PAD // 2, y + SECOND_STRAP[0], column_x + PAD // 2, y + SECOND_LANDING)

    for net in first:
        left, right = spans[net]
        if net == gate:
            right = pad[0] + PAD // 2
            drawing.box(MET1, pad[0] - PAD // 2, y + FIRST_STRAP[0], pad[0] + PAD // 2, pad[1])
        if any(left < span[1] + 300 and span[0] < right for span in taken):
            left = min(span[0] for span in taken) - 500 - PAD // 2
        if raise_to and net in raise_to:
            left = min(left, min(c[0] for c in columns) - 800)
        stub = left + PAD // 2
        drawing.box(MET1, left, y + FIRST_STRAP[0], right, y + FIRST_STRAP[1])
        middle = y + sum(FIRST_STRAP) // 2
        if raise_to and net in raise_to:
            drawing.via1(stub, middle)
            drawing.box(MET2, stub - PAD // 2, middle, stub + PAD // 2, raise_to[net])
            drawing.via1(stub, raise_to[net])
        else:
            channel.add(stub, middle, net, True, True)
    for net in second:
        left, right = spans[net]
        drawing.box(MET2, left, y + SECOND_STRAP[0], right, y + SECOND_STRAP[1])
        middle_column = sorted(c[0] for c in columns if c[1] == net)[len([c for c in columns if c[1] == net]) // 2]
        channel.add(middle_column, y + sum(SECOND_STRAP) // 2, net, False, True)
    if gate not in first:
        channel.add(pad[0], pad[1], gate, True, True)

    extent = (min(b[0] for b in boxes), y, max(b[2] for b in boxes), max(b[3] for b in boxes))
    return extent, boxes, pad[0] + 300


def alternating(source, drain, fingers):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def interleaved(first, second):
    """Island order for two devices of first and second fingers: symmetric about the centre, where the device
    with an odd count sits, and the first device's pairs spread among the second's."""
    total = first + second
    if first % 2 and second % 2:
        raise ValueError("two odd finger counts have no symmetric order")
    order = [None] * total
    if total % 2:
        order[total // 2] = "first" if first % 2 else "second"
    slots = total // 2
    wanted, placed = first // 2, 0
    for slot in range(slots):  # slot 0 is next to the centre
        share = wanted * (slot + 1) / slots
        kind = "first" if placed < wanted and share - placed >= 0.5 else "second"
        placed += kind == "first"
        centre = total // 2
        left = centre - 1 - slot
        right = centre + slot + (total % 2)
        order[left], order[right] = kind, kind
    return order


# ARRAYS OF UNITS
def common_centroid(counts, columns):
    """Units of one row of pair islands (bottom and top unit of each column), the centre island left out,
    placed so that each leg's centroid is the centre. Legs with an odd count share a mirrored pair of
    positions, nearest the centre; spare positions at the row ends become dummies."""
    centre = columns // 2
    pairs = []
    for offset in range(1, centre + 1):
        for level in (0, 1):
            pairs.append(((centre - offset, level), (centre + offset, 1 - level)))
    odd = sorted(net for net, count in counts.items() if count % 2)
    placed = {}
    if len(odd) % 2:  # its twin is a dummy, so it goes to the row end
        one, other = pairs.pop()
        placed[one], placed[other] = odd.pop(), "VSS"
    for index in range(0, len(odd), 2):
        one, other = pairs.pop(0)
        placed[one], placed[other] = odd[index], odd[index + 1]
    shares = {net: count // 2 for net, count in counts.items() if count // 2}
    total = sum(shares.values())
    if total > len(pairs):
        raise SystemExit("the array has too few positions")
    given = defaultdict(int)
    for slot in range(total):
        net = max(shares, key=lambda net: (shares[net] * (slot + 1) / total - given[net], shares[net], net))
        given[net] += 1
        one, other = pairs.pop(0)
        placed[one] = placed[other] = net
    for one, other in pairs:
        placed[one] = placed[other] = "VSS"
    return placed


def unit_array(drawing, x, y, rows, width, trunk_order):
    """Rows of islands (bottom to top) inside a p-tap ring; each island is a list of segments
    ("sd", net, length) or ("gate", net, length) from its bottom. Rows flagged as dummies connect
    everything to the ring. Between rows, terminals reach met1 tracks through li risers, and the tracks
    end on met2 trunks to the right. Returns the ring's extent, the trunks and the VSS joints."""
    columns = len(rows[0][1])
    column_x = [x + MARGIN + 410 + 200 + column * (width + GAP) for column in range(columns)]
    right_edge = column_x[-1] + width
    ring = (column_x[0] - GAP - 410, y, right_edge + GAP + 410, None)

    def height(island):
        return sum(segment[2] for segment in island)

    # CHANNEL TRACKS
    facing = []
    for index in range(len(rows) - 1):
        below, above = rows[index], rows[index + 1]
        nets = set()
        for island in below[1]:
            if not below[0] and island[-1][1] != "VSS":
                nets.add(island[-1][1])
        for island in above[1]:
            if not above[0] and island[0][1] != "VSS":
                nets.add(island[0][1])
        facing.append(sorted(nets))

    row_y, cursor = [], y + 410 + MARGIN
    for index, (dummy, islands) in enumerate(rows):
        heights = {height(island) for island in islands}
        if len(heights) != 1:
            raise SystemExit("islands of one row differ in height")
        row_y.append(cursor)
        cursor += heights.pop()
        if index < len(rows) - 1:
            cursor += 300 + TRACK * max(len(facing[index]), 1)
    top_edge = cursor
    ring = (ring[0], y, ring[2], top_edge + MARGIN + 410)

    # RING
    x0, y0, x1, y1 = ring
    drawing.tap_strip(x0, y0, x1, y0 + 410, PSDM, metal=False)
    drawing.tap_strip(x0, y1 - 410, x1, y1, PSDM)
    drawing.tap_strip(x0, y0 + 410, x0 + 410, y1 - 410, PSDM)
    drawing.tap_strip(x1 - 410, y0 + 410, x1, y1 - 410, PSDM)
    drawing.box(LI, x0 + 120, y0 + 120, x0 + 290, y1 - 120)
    drawing.box(LI, x1 - 290, y0 + 120, x1 - 120, y1 - 120)
    drawing.box(LI, x0 + 120, y1 - 290, x1 - 120, y1 - 120)
    drawing.box(LI, x0 + 120, y0 + 120, x1 - 120, y0 + 290)
    drawing.box(NSDM, column_x[0] - 125, row_y[0] - 125, right_edge + 125, top_edge + 125)

    # ISLANDS
    sds, gates = defaultdict(list), defaultdict(list)  # by row
    for row, (dummy, islands) in enumerate(rows):
        for column, island in enumerate(islands):
            cursor = row_y[row]
            for kind, net, length in island:
                if kind == "sd":
                    sds[row].append((column, cursor, cursor + length, net))
                else:
                    gates[row].append((column, cursor, cursor + length, net))
                    drawing.box(POLY, column_x[column] - ENDCAP, cursor, column_x[column] + width + ENDCAP, cursor + length)
                cursor += length
            drawing.box(DIFF, column_x[column], row_y[row], column_x[column] + width, cursor)

    # GATES
    gate_lines = []
    for row in range(len(rows)):
        by_column = defaultdict(list)
        for column, low, high, net in gates[row]:
            by_column[column].append((low, high, net))
        for column in range(columns):
            for low, high, net in by_column[column]:
                neighbours = [(nl, nh, nn) for nl, nh, nn in by_column.get(column + 1, []) if nl < high and low < nh]
                same = [(max(low, nl), min(high, nh)) for nl, nh, nn in neighbours if nn == net]
                for bridge_low, bridge_high in same:
                    drawing.box(POLY, column_x[column] + width, bridge_low, column_x[column + 1], bridge_high)
                centre = (low + high) // 2
                if net == "IREF" and not same:
                    if column == columns - 1:
                        raise SystemExit("an IREF gate reaches the ring")
                    contact = column_x[column] + width + 275
                    drawing.box(POLY, column_x[column] + width, centre - 165, contact, centre + 165)
                    drawing.poly_contact(contact, centre)
                    drawing.mcon(contact, centre)
                    drawing.via1(contact, centre)
                    gate_lines.append((contact, centre))
                if net == "VSS" and column in (0, columns - 1):
                    outward = -1 if column == 0 else 1
                    edge = column_x[column] if column == 0 else column_x[column] + width
                    contact = edge + outward * 275
                    drawing.box(POLY, edge, centre - 165, contact, centre + 165)
                    drawing.poly_contact(contact, centre)
                    ring_li = x0 + 120 if column == 0 else x1 - 120
                    drawing.box(LI, ring_li, centre - 165, contact, centre + 165)
                if net == "VSS":
                    reach = [column]
                    for step in (-1, 1):
                        probe = column
                        while 0 <= probe + step < columns and any(nn == "VSS" and nl < high and low < nh
                                                                  for nl, nh, nn in by_column[probe + step]):
                            probe += step
                        reach.append(probe)
                    if min(reach) != 0 and max(reach) != columns - 1:
                        raise SystemExit("a dummy gate inside the array has no way to the ring")

    # SOURCES AND DRAINS
    licons = {}
    for row, (dummy, islands) in enumerate(rows):
        for column, low, high, net in sds[row]:
            left, bottom, right, top = drawing.cuts(LICON, column_x[column] + 60, low + 60,
                                                    column_x[column] + width - 60, high - 60)
            drawing.box(LI, left - 80, bottom, right + 80, top)
            licons[row, column, low] = (left, bottom, right, top)
    strips = defaultdict(set)  # li strips along a row, from ring to ring: row -> licon y ranges
    for row, (dummy, islands) in enumerate(rows):
        inner = [(low, high) for column, low, high, net in sds[row] if low != row_y[row] and high != row_y[row] + height(islands[0])]
        for column, low, high, net in sds[row]:
            band = licons[row, column, low][1::2]
            if dummy or (low, high) in inner:
                if net != "VSS":
                    raise SystemExit("a source between two gates is not on VSS")
                strips[row].add(band)
    vss_joints = []
    for row, bands in strips.items():
        for bottom, top in sorted(bands):
            drawing.box(LI, x0 + 120, bottom, x1 - 120, top)
            if not rows[row][0]:
                left, _, right, _ = drawing.cuts(MCON, x0 + 120, bottom, x0 + 290, top)
                drawing.cuts(MCON, x1 - 290, bottom, x1 - 120, top)
                for column in range(columns):
                    drawing.cuts(MCON, column_x[column] + 60, bottom, column_x[column] + width - 60, top)
                middle = (bottom + top) // 2
                drawing.box(MET1, x0 - 660, middle - 500, x1 - 60, middle + 500)
                vss_joints.append(middle)

    # RISERS AND TRACKS
    tracks = {}  # net -> list of (track y, leftmost riser x)
    row_top = [row_y[row] + height(rows[row][1][0]) for row in range(len(rows))]
    for index in range(len(rows) - 1):
        level = {net: row_top[index] + 400 + TRACK * rank for rank, net in enumerate(facing[index])}
        both = not rows[index][0] and not rows[index + 1][0]
        for row, end, offset in ((index, -1, -250 if both else 0), (index + 1, 0, 250 if both else 0)):
            dummy, islands = rows[row]
            if dummy:
                continue
            for column, island in enumerate(islands):
                net = island[end][1]
                low = row_y[row] if end == 0 else row_top[row] - island[end][2]
                left, bottom, right, top = licons[row, column, low]
                riser = column_x[column] + width // 2 + offset
                if net == "VSS" and column in (0, columns - 1):
                    ring_li = x0 + 120 if column == 0 else x1 - 120
                    drawing.box(LI, ring_li, bottom, left if column == 0 else right, top)
                    continue
                if net == "VSS":
                    other = index + 1 if row == index else index
                    if not rows[other][0]:
                        raise SystemExit("a dummy terminal faces a channel without a dummy row across it")
                    far = sorted(strips[other])[0 if row == index else -1]
                    span = (top, far[0]) if row == index else (far[1], bottom)
                else:
                    span = (top, level[net] + 85) if row == index else (level[net] - 85, bottom)
                    drawing.box(MCON, riser - 85, level[net] - 85, riser + 85, level[net] + 85)
                    tracks.setdefault(net, []).append((level[net], riser))
                drawing.box(LI, riser - 85, min(span), riser + 85, max(span))

    # TRUNKS
    trunk_x = {net: x1 + 600 + PAD // 2 + 600 * rank for rank, net in enumerate(trunk_order)}
    trunks = defaultdict(list)
    for net, points in tracks.items():
        for level in sorted({level for level, _ in points}):
            start = min(riser for track, riser in points if track == level) - 250
            drawing.box(MET1, start, level - PAD // 2, trunk_x[net] + PAD // 2, level + PAD // 2)
            drawing.via1(trunk_x[net], level)
            trunks[net].append(level)
    for contact, centre in gate_lines:
        drawing.box(MET2, contact, centre - PAD // 2, trunk_x["IREF"], centre + PAD // 2)
        trunks["IREF"].append(centre)
    return ring, trunk_x, trunks, vss_joints


def draw_trunks(drawing, trunk_x, trunks, top=None):
    for net, levels in trunks.items():
        high = max(levels) if top is None or net != "IREF" else top
        drawing.box(MET2, trunk_x[net] - PAD // 2, min(levels) - PAD // 2, trunk_x[net] + PAD // 2, high + PAD // 2)


def switch_column(drawing, x, y, switches, trunk_x, trunks, outer_x):
    """Switches stacked upwards from y. The inner terminal reaches its trunk on met3, the outer one a met2
    line at outer_x. Returns each gate pad and the extent of the outer line."""
    pads, outer, cursor, extent = {}, [], y, [math.inf, -math.inf]
    for name, width, fingers, inner_net, outer_net, gate in switches:
        finger = snap(width / fingers)
        base = cursor + 1000
        columns, gates, right = fet(drawing, x, base, finger, [150] * fingers, alternating(inner_net, outer_net, fingers))
        pad = gate_bar(drawing, gates, base, right + 450)
        pads[name] = (pad, gate)
        inner_middle, outer_middle = base - 840, base + finger + 460
        for column_x, net, low, high in columns:
            if net == inner_net:
                drawing.box(MET1, column_x - 115, inner_middle - PAD // 2, column_x + 115, low)
            else:
                drawing.box(MET1, column_x - 115, high, column_x + 115, outer_middle + PAD // 2)
        inner_columns = [c[0] for c in columns if c[1] == inner_net]
        landing = x - 500
        drawing.box(MET1, landing - PAD // 2, inner_middle - PAD // 2, max(inner_columns) + 115, inner_middle + PAD // 2)
        drawing.via1(landing, inner_middle)
        drawing.via2(landing, inner_middle)
        drawing.box(MET3, trunk_x[inner_net] - 185, inner_middle - 185, landing, inner_middle + 185)
        drawing.via2(trunk_x[inner_net], inner_middle)
        trunks[inner_net].append(inner_middle)
        outer_columns = [c[0] for c in columns if c[1] == outer_net]
        drawing.box(MET1, min(outer_columns) - 115, outer_middle - PAD // 2, outer_x + PAD // 2, outer_middle + PAD // 2)
        drawing.via1(outer_x, outer_middle)
        outer.append(outer_middle)
        extent = [min(extent[0], x), max(extent[1], right + 500)]
        cursor = base + finger + 620 + 400
    drawing.box(NSDM, x - 125, y + 1000 - 125, extent[1] - 500 + 125, cursor - 400 - 620 + 125)
    return pads, (min(outer), max(outer)), cursor


def build_layout():
    sizes = lna_bias_netlist.SIZES
    devices = parsed()
    unit_width, unit_length = round(sizes["unit_width"] * 1000), round(sizes["unit_length"] * 1000)
    half_length = round(sizes["half_length"] * 1000)
    if round(sizes["base_length"] * 1000) != unit_length:
        raise SystemExit("the base units must have the unit length to share the array")
    source_gap = half_length - 2 * unit_length
    if not 280 <= source_gap <= 2000:
        raise SystemExit(f"the half-LSB unit spans two units and their shared source, so half_length - 2 unit_length "
                         f"must be 0.28 to 2 um, not {source_gap / 1000} um")

    drawing = Drawing("lna_bias")
    channel = Channel()

    # DAC ARRAY
    counts = unit_counts(devices, unit_width, {unit_length})
    legs = {net: count for net, count in counts.items() if net in ("IREF", "LEG_BASE") or net.startswith("LEG")}
    half = unit_counts(devices, unit_width, {half_length})
    if dict(half) != {"LEG_HALF": 1}:
        raise SystemExit("the array holds exactly one half-LSB unit")
    needed = sum(legs.values())
    columns = 3
    while 2 * (columns - 1) < needed:
        columns += 2
    placed = common_centroid(legs, columns)
    columns += 2  # dummy columns

    def pair(bottom, top, gate_bottom="IREF", gate_top="IREF"):
        return [("sd", bottom, END), ("gate", gate_bottom, unit_length), ("sd", "VSS", source_gap),
                ("gate", gate_top, unit_length), ("sd", top, END)]

    dummy_row = (True, [pair("VSS", "VSS", "VSS", "VSS") for _ in range(columns)])
    active = [pair("VSS", "VSS", "VSS", "VSS")]
    for column in range(columns - 2):
        if column == (columns - 2) // 2:
            active.append([("sd", "VSS", END), ("gate", "IREF", half_length), ("sd", "LEG_HALF", END)])
            continue
        bottom, top = placed[column, 0], placed[column, 1]
        active.append(pair(bottom, top, "IREF" if bottom != "VSS" else "VSS", "IREF" if top != "VSS" else "VSS"))
    active.append(pair("VSS", "VSS", "VSS", "VSS"))
    dac_order = ["IREF", "LEG_BASE"] + [f"LEG{bit}" for bit in range(5)] + ["LEG_HALF"]
    dac_order = [net for net in dac_order if net in legs or net == "LEG_HALF"]
    dac_ring, dac_trunk_x, dac_trunks, vss_joints = unit_array(
        drawing, 0, 0, [dummy_row, (False, active), dummy_row], unit_width, dac_order)

    # DAC SWITCHES
    switch_x = max(dac_trunk_x.values()) + 1200
    switches = []
    for name in ["MSWHALF"] + [f"MSW{bit}" for bit in range(5)] + ["MSWBASE"]:
        device = devices[name]
        switches.append((name, device["width"], device["fingers"], device["source"], device["drain"], device["gate"]))
    widest = max(2 * END + s[2] * 150 + (s[2] - 1) * INNER for s in switches)
    sum_x = switch_x + widest + 450 + 700
    pads, sum_span, switch_top = switch_column(drawing, switch_x, 0, switches, dac_trunk_x, dac_trunks, sum_x)
    for name, (pad, gate) in pads.items():
        if gate == "EN":
            drawing.via1(*pad)
            channel.add(pad[0], pad[1], "EN", False, False)
        else:
            drawing.label(MET1, gate, *pad)
    band_top = max(dac_ring[3], switch_top)
    draw_trunks(drawing, dac_trunk_x, dac_trunks, top=band_top)
    channel.add(dac_trunk_x["IREF"], band_top, "IREF", False, False)
    drawing.box(MET2, sum_x - PAD // 2, sum_span[0] - PAD // 2, sum_x + PAD // 2, sum_span[1] + PAD // 2)
    channel.add(sum_x, sum_span[1], "SUM", False, False)

    # DAC VSS
    vss_x = dac_ring[0] - 500
    for joint in vss_joints:
        drawing.via1(vss_x, joint)
    ring_metal = dac_ring[3] - 205
    drawing.box(MET1, vss_x - PAD // 2, ring_metal - 115, dac_ring[0] + 1000, ring_metal + 115)
    drawing.via1(vss_x, ring_metal)
    channel.add(vss_x, min(vss_joints), "VSS", False, False)

    # DETECTOR TAILS
    tail_units = unit_counts(devices, unit_width, {unit_length})
    per_side = tail_units["ITAIL_OUT"]
    if tail_units["ITAIL_REF"] != per_side or per_side % 2:
        raise SystemExit("the tails need an even and equal number of units")

    def single(source, drain, gate, flip):
        island = [("sd", drain, END), ("gate", gate, unit_length), ("sd", source, END)]
        return island[::-1] if flip else island

    sides = ["OUT" if column % 4 in (0, 3) else "REF" for column in range(per_side)]
    bottom_row, top_row = [single("VSS", "VSS", "VSS", False)], [single("VSS", "VSS", "VSS", True)]
    for column in range(per_side):
        low, high = sides[column], sides[per_side - 1 - column]
        bottom_row.append(single(f"TAIL_{low}_SOURCE", f"ITAIL_{low}", "IREF", False))
        top_row.append(single(f"TAIL_{high}_SOURCE", f"ITAIL_{high}", "IREF", True))
    bottom_row.append(single("VSS", "VSS", "VSS", False))
    top_row.append(single("VSS", "VSS", "VSS", True))
    dummies = [single("VSS", "VSS", "VSS", False) for _ in range(per_side + 2)]
    tail_x = sum_x + 2500
    tail_order = ["IREF", "ITAIL_OUT", "ITAIL_REF", "TAIL_OUT_SOURCE", "TAIL_REF_SOURCE"]
    tail_ring, tail_trunk_x, tail_trunks, _ = unit_array(
        drawing, tail_x, 0, [(True, dummies), (False, bottom_row), (False, top_row), (True, dummies)], unit_width, tail_order)

    # TAIL SWITCHES
    tail_switches = []
    for name in ("MSWTREF", "MSWTOUT"):
        device = devices[name]
        tail_switches.append((name, device["width"], device["fingers"], device["drain"], device["source"], device["gate"]))
    tail_switch_x = max(tail_trunk_x.values()) + 1200
    widest = max(2 * END + s[2] * 150 + (s[2] - 1) * INNER for s in tail_switches)
    tail_vss_x = tail_switch_x + widest + 450 + 700
    middle = (tail_ring[1] + tail_ring[3]) // 2
    tail_pads, tail_vss_span, tail_switch_top = switch_column(
        drawing, tail_switch_x, middle - 7000, tail_switches, tail_trunk_x, tail_trunks, tail_vss_x)
    (low_pad, _), (high_pad, _) = tail_pads["MSWTREF"], tail_pads["MSWTOUT"]
    drawing.via1(*low_pad)
    drawing.via1(*high_pad)
    drawing.box(MET2, low_pad[0] - PAD // 2, low_pad[1], high_pad[0] + PAD // 2, high_pad[1])
    drawing.label(MET1, "DET_EN", *low_pad)
    band_top = max(band_top, tail_ring[3], tail_switch_top)
    draw_trunks(drawing, tail_trunk_x, tail_trunks, top=band_top)
    channel.add(tail_trunk_x["IREF"], band_top, "IREF", False, False)
    for net in ("ITAIL_OUT", "ITAIL_REF"):
        drawing.label(MET2, net, tail_trunk_x[net], min(tail_trunks[net]))
    drawing.box(MET2, tail_vss_x - PAD // 2, tail_vss_span[0] - PAD // 2, tail_vss_x + PAD // 2, tail_vss_span[1] + PAD // 2)
    channel.add(tail_vss_x, tail_vss_span[1], "VSS", False, False)
    tail_vss_stub = tail_ring[0] - 500
    ring_metal = tail_ring[3] - 205
    drawing.box(MET1, tail_vss_stub - PAD // 2, ring_metal - 115, tail_ring[0] + 1000, ring_metal + 115)
    channel.add(tail_vss_stub, ring_metal, "VSS", True, False)

    # ROW ABOVE THE CHANNEL
    order = ["REPLICA_MID", "CASCODE_MID", "EN_B", "FEED", "VCAS", "VB", "EN", "SUM", "IREF", "VSS"]
    channel_bottom = band_top + 600
    channel_top = Channel.levels(order, channel_bottom, {"VSS"})[2]
    y = channel_top + 400 - SECOND_STRAP[0]
    return drawing, channel, devices, y, order, channel_bottom


def draw_row(drawing, channel, devices, y):
    def device(name):
        return devices[name]

    def nets(name, fingers):
        found = device(name)
        return alternating(found["source"], found["drain"], fingers)

    def simple(name, gap=0):
        found = device(name)
        width = snap(found["width"] / found["fingers"])
        return (width, [found["length"]] * found["fingers"], nets(name, found["fingers"]), found["model"], gap)

    nmos = [
        ([simple("MENN")], device("MENN")["gate"]),
        ([simple("MOFFIREF"), simple("MOFFVB", 600), simple("MOFFVCAS", 600)], device("MOFFIREF")["gate"]),
        ([simple("MR1")], device("MR1")["gate"]),
        ([simple("MR2")], device("MR2")["gate"]),
        ([simple("MFEED")], device("MFEED")["gate"]),
        ([simple("MCBOT"), simple("MCTOP", 600)], device("MCTOP")["gate"]),
    ]
    tallest = max(island[0] for islands, _ in nmos for island in islands)
    rail = y + tallest + 400
    rails = {"VSS": rail + 205}
    cursor, left = 1500, 1500
    for islands, gate in nmos:
        extent, _, cursor = device_group(drawing, channel, cursor, y, islands, gate, "VSS", rails)
        cursor += 1500
    nmos_right = cursor - 1500
    drawing.box(NSDM, left - 125, y - 125, nmos_right - 300 + 125, y + tallest + 125)
    drawing.tap_strip(left - 1000, rail, nmos_right, rail + 410, PSDM)
    drawing.via1(left - 600, rail + 205)
    channel.add(left - 600, rail + 205, "VSS", False, True)

    # PMOS
    # Fingers keep the schematic's widths, because the models are binned by finger width: 5 um fingers in
    # place of 10 um ones moved the supply current of the core bench by 3%.
    def mirror(diode_name, out_name):
        diode, out = device(diode_name), device(out_name)
        order = interleaved(diode["fingers"], out["fingers"])
        islands = []
        for index, kind in enumerate(order):
            found = diode if kind == "first" else out
            pins = [found["source"], found["drain"]]
            if index >= len(order) / 2:
                pins.reverse()
            islands.append((snap(found["width"] / found["fingers"]), [found["length"]], pins, found["model"],
                            500 if index else 0))
        return islands, diode["gate"]

    head = device("MHEAD")
    groups = [
        ([simple("MHEAD")], head["gate"], head["drain"]),
        (*mirror("MPSUM", "MPOUT"), "VDD_SWITCHED"),
        (*mirror("MPFEED", "MPCAS"), "VDD_SWITCHED"),
        ([simple("MOFFSUM"), simple("MOFFFEED", 600), simple("MENP", 1200)], device("MENP")["gate"], "VDD"),
    ]
    tallest = max(island[0] for islands, _, _ in groups for island in islands)
    strap = y + tallest + 300
    ntap = strap + 800 + 600
    rails = {"VDD_SWITCHED": strap + 400, "VDD": ntap + 205}
    left = nmos_right + 4000
    cursor, extents = left, []
    for islands, gate, top in groups:
        raise_to = {"VDD": ntap + 205} if top == "VDD_SWITCHED" and "VDD" in islands[0][2] else None
        extent, boxes, cursor = device_group(drawing, channel, cursor, y, islands, gate, top, rails, raise_to)
        extents.append((extent, boxes))
        cursor += 2000
    right = cursor - 2000
    drawing.box(MET1, extents[0][0][0] - 200, strap, extents[2][0][2] + 200, strap + 800)
    drawing.tap_strip(left - 1700, ntap, right + 1500, ntap + 410, NSDM)
    drawing.label(MET1, "VDD", left, ntap + 205)

    # N-taps beside every group keep the tall fingers within 15 um of a tap.
    sides = [left - 1200] + [extent[2] + 800 for extent, _ in extents]
    for side in sides:
        _, _, _, top = drawing.tap_strip(side, y, side + 410, ntap, NSDM)
        drawing.box(LI, side + 120, top, side + 290, ntap + 290)
    drawing.box(NWELL, left - 1700 - 180, y - 800, right + 1500 + 180, ntap + 410 + 400)
    for extent, boxes in extents:
        drawing.box(PSDM, extent[0] - 125, y - 125, extent[2] + 125, extent[3] + 125)
        for model in {box[4] for box in boxes}:
            layer = {"sky130_fd_pr__pfet_01v8_lvt": LVTN, "sky130_fd_pr__pfet_01v8_hvt": HVTP}.get(model)
            if layer:
                chosen = [box for box in boxes if box[4] == model]
                drawing.box(layer, min(b[0] for b in chosen) - 180, y - 180,
                            max(b[2] for b in chosen) + 180, max(b[3] for b in chosen) + 180)


def main():
    parser = argparse.ArgumentParser(description="Draw lna_bias from the sizes of tools/lna_bias_netlist.py.")
    parser.add_argument("gds", nargs="?", default="build/gds/lna_bias.gds")
    args = parser.parse_args()
    drawing, channel, devices, y, order, channel_bottom = build_layout()
    draw_row(drawing, channel, devices, y)
    levels, _ = channel.draw(drawing, order, channel_bottom, {"VSS"})
    for net in ("EN", "VB", "VCAS", "IREF", "VSS"):
        xs = [stub[0] for stub in channel.stubs if stub[2] == net]
        drawing.label(MET1, net, min(xs), levels[net])
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()
