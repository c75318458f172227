#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lna_bias_netlist  # noqa: E402
from cut_array import cut_array  # noqa: E402

# GDS LAYERS (sky130A.lyp)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, HVTP = (93, 44), (94, 20), (125, 44), (78, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3 = (70, 20)
TEXT = 5  # label datatype on every metal
VT_LAYER = {"sky130_fd_pr__pfet_01v8_lvt": LVTN, "sky130_fd_pr__pfet_01v8_hvt": HVTP}

# CUTS (size, space), all sizes in nm
CUT = {LICON: (170, 170), MCON: (170, 190), VIA1: (150, 170), VIA2: (200, 200)}

# GEOMETRY
END = 290  # contacted diffusion at the end of a finger
INNER = 300  # contacted diffusion between two gates
ENDCAP = 130
PAD = 320  # metal landing of a via
TAP_WIDTH = 410
GAP = 800  # unit to unit in the arrays, room for a poly contact between them
MARGIN = 600  # array diffusion to its ring, above and below
TRACK = 500  # track pitch in every channel
GROUP_GAP = 1500

# Under the diffusion of the row above the channel: gate bar, landings of the second strap level, straps.
FIRST_STRAP = (-1400, -1080)  # met1
SECOND_STRAP = (-2000, -1680)  # met2
SECOND_LANDING = -750
CHANNEL_ORDER = ["REPLICA_MID", "CASCODE_MID", "EN_B", "FEED", "TAIL_FEED", "VCAS", "VB", "EN", "SUM", "VTAIL", "IREF", "VSS"]
WIDE_TRACKS = {"VSS"}


def snap(value):
    return 5 * round(value / 5)


def overlap(one, other, space=0):
    return one[0] < other[1] + space and other[0] < one[1] + space


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1):
        size, space = CUT[layer]
        corners, extent = cut_array(size, space, x0, y0, x1, y1)
        for x, y in corners:
            self.box(layer, x, y, x + size, y + size)
        return extent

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
        self.box(POLY, x - 135, y - 165, x + 135, y + 165)
        self.box(LICON, x - 85, y - 85, x + 85, y + 85)
        self.box(NPC, x - 185, y - 185, x + 185, y + 185)
        self.box(LI, x - 165, y - 165, x + 165, y + 165)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=layer[0], texttype=TEXT))

    def tap_strip(self, x0, y0, x1, y1, implant, metal=True):
        """Tap with licons and li along its long side, and met1 over mcons if it runs horizontally and metal is
        asked for; returns the extent of its licons."""
        self.box(TAP, x0, y0, x1, y1)
        self.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        if x1 - x0 > y1 - y0:
            left, bottom, right, top = self.cuts(LICON, x0 + 120, y0 + 120, x1 - 120, y0 + 290)
            self.box(LI, left - 80, bottom, right + 80, top)
            if metal:
                metal_left, metal_bottom, metal_right, metal_top = self.cuts(MCON, left, bottom, right, top)
                self.box(MET1, metal_left - 60, metal_bottom - 30, metal_right + 60, metal_top + 30)
        else:
            left, bottom, right, top = self.cuts(LICON, x0 + 120, y0 + 120, x0 + 290, y1 - 120)
            self.box(LI, left, bottom - 80, right, top + 80)
        return left, bottom, right, top


# NETLIST
def schematic_devices():
    """name -> drain, gate, source, model, total width, length and fingers, as the generator writes them."""
    found = {}
    for line in lna_bias_netlist.build(lna_bias_netlist.SIZES).splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, _, model, *words = line.split()
        values = dict(word.split("=") for word in words)
        copies = round(float(values.get("m", 1)))
        found[name[1:]] = dict(drain=drain, gate=gate, source=source, model=model,
                               width=round(float(values["w"]) * 1000) * copies, length=round(float(values["l"]) * 1000),
                               fingers=round(float(values.get("nf", 1))) * copies)
    return found


def unit_counts(devices, unit_width, length, drains, gate="IREF"):
    """Units on one gate, by drain, however the schematic groups them."""
    counts = defaultdict(int)
    for device in devices.values():
        if device["gate"] == gate and device["length"] == length and device["drain"] in drains:
            units = device["width"] / unit_width
            if abs(units - round(units)) > 1e-6:
                raise SystemExit(f"a device on {device['drain']} is {device['width']} nm wide, not a number of units")
            counts[device["drain"]] += round(units)
    return counts


# TRANSISTORS
def contact_column(drawing, x, y0, y1):
    """Licons, li, mcons and met1 over one source or drain; returns the extent of the met1."""
    left, bottom, right, top = drawing.cuts(LICON, x - 85, y0 + 60, x + 85, y1 - 60)
    drawing.box(LI, left, bottom - 80, right, top + 80)
    _, bottom, _, top = drawing.cuts(MCON, left, bottom - 80, right, top + 80)
    drawing.box(MET1, x - 115, bottom - 60, x + 115, top + 60)
    return bottom - 60, top + 60


def fet(drawing, x, y, width, lengths, nets):
    """Diffusion from (x, y) with vertical gates that reach down to a gate bar. Returns the columns
    (x, net, met1 bottom, met1 top), the gate centres and the right edge."""
    columns, gates, cursor = [], [], x
    for index, net in enumerate(nets):
        length = END if index in (0, len(lengths)) else INNER
        columns.append((cursor + length // 2, net, *contact_column(drawing, cursor + length // 2, y, y + width)))
        cursor += length
        if index < len(lengths):
            drawing.box(POLY, cursor, y - 170, cursor + lengths[index], y + width + ENDCAP)
            gates.append(cursor + lengths[index] // 2)
            cursor += lengths[index]
    drawing.box(DIFF, x, y, cursor, y + width)
    return columns, gates, cursor


def width_of(fingers, length):
    return 2 * END + fingers * length + (fingers - 1) * INNER


def gate_bar(drawing, gates, y, pad):
    """Poly bar under the diffusion, contacted under every gate, with a met1 pad at x = pad; returns the pad."""
    drawing.box(POLY, min(gates) - 140, y - 500, pad + 140, y - 170)
    points = sorted(set(gates) | {pad})
    for x in points:
        drawing.box(LICON, x - 85, y - 420, x + 85, y - 250)
    drawing.box(LI, points[0] - 165, y - 420, pad + 165, y - 250)
    drawing.box(NPC, points[0] - 185, y - 520, pad + 185, y - 150)
    drawing.mcon(pad, y - 335)
    return pad, y - 335


def alternating(source, drain, fingers):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def interleaved(first, second):
    """Order of the single-finger islands of two devices: mirrored about the centre, where the device
    with an odd count sits, and the first device's pairs spread among the second's."""
    if first % 2 and second % 2:
        raise SystemExit("two odd finger counts have no mirrored order")
    total = first + second
    order = [None] * total
    if total % 2:
        order[total // 2] = "first" if first % 2 else "second"
    slots, wanted, placed = total // 2, first // 2, 0
    for slot in range(slots):  # outwards from the centre
        kind = "first" if placed < wanted and wanted * (slot + 1) / slots - placed >= 0.5 else "second"
        placed += kind == "first"
        order[total // 2 - 1 - slot] = order[total // 2 + slot + total % 2] = kind
    return order


# CHANNEL
class Channel:
    """Vertical met2 stubs from the row above and the blocks below, joined on one met1 track a net."""

    def __init__(self):
        self.stubs = []

    def add(self, x, y, net, from_met1):
        self.stubs.append((snap(x), snap(y), net, from_met1))

    @staticmethod
    def levels(bottom):
        """Track centres, the first net of CHANNEL_ORDER at the top, and the channel's top."""
        heights = {net: 800 if net in WIDE_TRACKS else PAD for net in CHANNEL_ORDER}
        levels, cursor = {}, bottom + 400
        for net in reversed(CHANNEL_ORDER):
            levels[net] = cursor + heights[net] // 2
            cursor += heights[net] + TRACK - PAD
        return levels, heights, cursor - (TRACK - PAD) + 400

    def draw(self, drawing, bottom):
        missing = {stub[2] for stub in self.stubs} - set(CHANNEL_ORDER)
        if missing:
            raise SystemExit(f"no channel track for {sorted(missing)}")
        levels, heights, _ = self.levels(bottom)
        spans = [(x, min(y, levels[net]) - PAD // 2, max(y, levels[net]) + PAD // 2, net) for x, y, net, _ in self.stubs]
        for index, (x, low, high, net) in enumerate(spans):
            for other in spans[index + 1:]:
                if net != other[3] and abs(x - other[0]) < PAD + 140 and overlap((low, high), other[1:3], 140):
                    raise SystemExit(f"channel stubs of {net} and {other[3]} collide at x = {x} and {other[0]} nm")
        for net in CHANNEL_ORDER:
            xs = [stub[0] for stub in self.stubs if stub[2] == net]
            if xs:
                half = heights[net] // 2
                drawing.box(MET1, min(xs) - PAD // 2, levels[net] - half, max(xs) + PAD // 2, levels[net] + half)
        for x, y, net, from_met1 in self.stubs:
            if from_met1:
                drawing.via1(x, y)
            drawing.box(MET2, x - PAD // 2, min(y, levels[net]), x + PAD // 2, max(y, levels[net]))
            drawing.via1(x, levels[net])
        return levels


# ROW ABOVE THE CHANNEL
def device_group(drawing, channel, x, y, islands, gate, top, rails, raise_to=None):
    """Islands (width, lengths, nets, model, gap before it) on one gate bar. Columns of net top run up to
    rails[top]. Every other net goes down to a strap, of met1 or, where met1 is taken, of met2, and on to
    the channel; a net in raise_to goes up to that height instead. Returns the islands and the next free x."""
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

    # STRAP LEVELS
    def xs(net):
        return [column[0] for column in columns if column[1] == net]

    down = sorted({column[1] for column in columns if column[1] != top}, key=lambda net: (net != gate, min(xs(net))))
    spans = {net: (min(xs(net)) - 115, max(xs(net)) + 115) for net in down}
    first, second = [], []
    for net in down:
        (second if any(overlap(spans[net], spans[other], 300) for other in first) else first).append(net)
    for net in second:
        if any(overlap(spans[net], spans[other], 300) for other in second if other != net):
            raise SystemExit(f"{net} needs a third strap level")
    for column_x, net, low, high in columns:
        if net in first:
            drawing.box(MET1, column_x - 115, y + FIRST_STRAP[0], column_x + 115, low)
        elif net in second:
            drawing.box(MET1, column_x - 115, y + SECOND_LANDING, column_x + 115, low)
            drawing.via1(column_x, y + SECOND_LANDING)
            drawing.box(MET2, column_x - PAD // 2, y + SECOND_STRAP[0], column_x + PAD // 2, y + SECOND_LANDING)

    # STRAPS AND STUBS
    middle = y + sum(FIRST_STRAP) // 2
    for net in first:
        left, right = spans[net]
        if net == gate:
            right = pad[0] + PAD // 2
            drawing.box(MET1, pad[0] - PAD // 2, y + FIRST_STRAP[0], pad[0] + PAD // 2, pad[1])
        if any(overlap((left, right), spans[other], 300) for other in second):
            left = min(spans[other][0] for other in second) - 500 - PAD // 2
        if raise_to and net in raise_to:
            left = min(left, min(column[0] for column in columns) - 800)
        drawing.box(MET1, left, y + FIRST_STRAP[0], right, y + FIRST_STRAP[1])
        stub = left + PAD // 2
        if raise_to and net in raise_to:
            drawing.via1(stub, middle)
            drawing.box(MET2, stub - PAD // 2, middle, stub + PAD // 2, raise_to[net])
            drawing.via1(stub, raise_to[net])
        else:
            channel.add(stub, middle, net, True)
    for net in second:
        drawing.box(MET2, spans[net][0], y + SECOND_STRAP[0], spans[net][1], y + SECOND_STRAP[1])
        channel.add(sorted(xs(net))[len(xs(net)) // 2], y + sum(SECOND_STRAP) // 2, net, False)
    if gate not in first:
        channel.add(pad[0], pad[1], gate, True)
    return boxes, pad[0] + 300


# ARRAYS OF UNITS
def common_centroid(counts, columns):
    """Units of one row of pair islands, (column, 0 for the bottom unit or 1 for the top one) -> drain,
    the centre island left out. Mirrored positions go to one leg, so each leg's centroid is the centre;
    legs with an odd count share the mirrored pair nearest the centre, and spare positions, dummies,
    are left at the row ends."""
    centre = columns // 2
    pairs = [((centre - offset, level), (centre + offset, 1 - level)) for offset in range(1, centre + 1) for level in (0, 1)]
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
    """Rows of islands, bottom to top, in a p-tap ring. An island is a list of ("sd" or "gate", net, length)
    from its bottom; a row is (dummy, islands), and everything of a dummy row goes to the ring. Terminals
    facing the channel between two rows reach its met1 tracks on li risers, and the tracks end on met2
    trunks right of the ring. Returns the ring, the trunks and the centres of the source straps."""
    columns = len(rows[0][1])
    column_x = [x + TAP_WIDTH + GAP + column * (width + GAP) for column in range(columns)]
    right_edge = column_x[-1] + width

    def height(island):
        return sum(segment[2] for segment in island)

    # ROWS AND CHANNELS
    facing = []
    for below, above in zip(rows, rows[1:]):
        nets = {island[-1][1] for island in below[1] if not below[0]} | {island[0][1] for island in above[1] if not above[0]}
        facing.append(sorted(nets - {"VSS"}))
    row_y, cursor = [], y + TAP_WIDTH + MARGIN
    for index, (_, islands) in enumerate(rows):
        if len({height(island) for island in islands}) != 1:
            raise SystemExit("the islands of one row differ in height")
        row_y.append(cursor)
        cursor += height(islands[0])
        if index < len(rows) - 1:
            cursor += 300 + TRACK * max(len(facing[index]), 1)
    row_top = [row_y[row] + height(rows[row][1][0]) for row in range(len(rows))]
    x0, y0, x1, y1 = x, y, right_edge + GAP + TAP_WIDTH, cursor + MARGIN + TAP_WIDTH

    # RING
    drawing.tap_strip(x0, y0, x1, y0 + TAP_WIDTH, PSDM, metal=False)
    drawing.tap_strip(x0, y1 - TAP_WIDTH, x1, y1, PSDM)
    drawing.tap_strip(x0, y0 + TAP_WIDTH, x0 + TAP_WIDTH, y1 - TAP_WIDTH, PSDM)
    drawing.tap_strip(x1 - TAP_WIDTH, y0 + TAP_WIDTH, x1, y1 - TAP_WIDTH, PSDM)
    left_li, right_li = (x0 + 120, x0 + 290), (x1 - 290, x1 - 120)
    for side in (left_li, right_li):
        drawing.box(LI, side[0], y0 + 120, side[1], y1 - 120)
    for bottom in (y0 + 120, y1 - 290):
        drawing.box(LI, x0 + 120, bottom, x1 - 120, bottom + 170)
    drawing.box(NSDM, column_x[0] - 125, row_y[0] - 125, right_edge + 125, row_top[-1] + 125)

    # ISLANDS
    sds, gates = defaultdict(list), defaultdict(list)
    for row, (_, islands) in enumerate(rows):
        for column, island in enumerate(islands):
            cursor = row_y[row]
            for kind, net, length in island:
                (sds if kind == "sd" else gates)[row].append((column, cursor, cursor + length, net))
                if kind == "gate":
                    drawing.box(POLY, column_x[column] - ENDCAP, cursor, column_x[column] + width + ENDCAP, cursor + length)
                cursor += length
            drawing.box(DIFF, column_x[column], row_y[row], column_x[column] + width, cursor)

    # GATES
    # A run of gates of a unit net ends in a contact in the gap to its right, from which met2 runs to its trunk.
    # Dummy gates are contacted beside the ring, so every run of them must reach a row end.
    gate_lines = []
    for row in range(len(rows)):
        by_column = defaultdict(list)
        for column, low, high, net in gates[row]:
            by_column[column].append((low, high, net))

        def joined(column, low, high, net):
            return [(max(low, other[0]), min(high, other[1])) for other in by_column[column]
                    if other[2] == net and overlap((low, high), other)]

        for column in range(columns):
            for low, high, net in by_column[column]:
                bridges = joined(column + 1, low, high, net)
                for bridge in bridges:
                    drawing.box(POLY, column_x[column] + width, bridge[0], column_x[column + 1], bridge[1])
                centre = (low + high) // 2
                if net != "VSS" and not bridges:
                    if column == columns - 1:
                        raise SystemExit(f"a {net} gate reaches the ring")
                    contact = column_x[column] + width + 275
                    drawing.box(POLY, column_x[column] + width, centre - 165, contact, centre + 165)
                    drawing.poly_contact(contact, centre)
                    drawing.mcon(contact, centre)
                    drawing.via1(contact, centre)
                    gate_lines.append((contact, centre, net))
                if net == "VSS" and column in (0, columns - 1):
                    edge, contact, ring_li = ((column_x[0], column_x[0] - 275, left_li[0]) if column == 0
                                              else (right_edge, right_edge + 275, right_li[1]))
                    drawing.box(POLY, edge, centre - 165, contact, centre + 165)
                    drawing.poly_contact(contact, centre)
                    drawing.box(LI, ring_li, centre - 165, contact, centre + 165)
                if net == "VSS":
                    ends = []
                    for step in (-1, 1):
                        probe = column
                        while 0 <= probe + step < columns and joined(probe + step, low, high, "VSS"):
                            probe += step
                        ends.append(probe)
                    if ends[0] != 0 and ends[1] != columns - 1:
                        raise SystemExit("a dummy gate inside the array has no way to the ring")

    # SOURCES AND DRAINS
    # Sources between two gates and everything of a dummy row lie on li strips from ring to ring;
    # in a row of units the strip carries met1 to the VSS stub left of the ring.
    licons, strips = {}, defaultdict(set)
    for row, (dummy, islands) in enumerate(rows):
        for column, low, high, net in sds[row]:
            left, bottom, right, top = drawing.cuts(LICON, column_x[column] + 60, low + 60,
                                                    column_x[column] + width - 60, high - 60)
            drawing.box(LI, left - 80, bottom, right + 80, top)
            licons[row, column, low] = (left, bottom, right, top)
            if dummy or row_y[row] < low and high < row_top[row]:
                if net != "VSS":
                    raise SystemExit("a source between two gates is not on VSS")
                strips[row].add((bottom, top))
    source_straps = []
    for row, bands in strips.items():
        for bottom, top in sorted(bands):
            drawing.box(LI, left_li[0], bottom, right_li[1], top)
            if not rows[row][0]:
                for side in (left_li, right_li):
                    drawing.cuts(MCON, side[0], bottom, side[1], top)
                for column in range(columns):
                    drawing.cuts(MCON, column_x[column] + 60, bottom, column_x[column] + width - 60, top)
                middle = (bottom + top) // 2
                drawing.box(MET1, x0 - 500 - PAD // 2, middle - 500, x1 - 60, middle + 500)
                source_straps.append(middle)

    # RISERS AND TRACKS
    # Where rows of units face each other, the risers from below and from above are offset sideways.
    tracks = {}  # net -> [(track y, riser x)]
    for index in range(len(rows) - 1):
        level = {net: row_top[index] + 400 + TRACK * rank for rank, net in enumerate(facing[index])}
        offset = 250 if not rows[index][0] and not rows[index + 1][0] else 0
        for row, end, shift in ((index, -1, -offset), (index + 1, 0, offset)):
            dummy, islands = rows[row]
            if dummy:
                continue
            for column, island in enumerate(islands):
                net = island[end][1]
                low = row_y[row] if end == 0 else row_top[row] - island[end][2]
                left, bottom, right, top = licons[row, column, low]
                riser = column_x[column] + width // 2 + shift
                if net == "VSS" and column in (0, columns - 1):
                    drawing.box(LI, left_li[0] if column == 0 else right_li[1], bottom, left if column == 0 else right, top)
                    continue
                if net == "VSS":
                    across = index + 1 if row == index else index
                    if not rows[across][0]:
                        raise SystemExit("a dummy terminal faces a channel with no dummy row across it")
                    far = sorted(strips[across])[0 if row == index else -1]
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
        for level in sorted({point[0] for point in points}):
            start = min(point[1] for point in points if point[0] == level) - 250
            drawing.box(MET1, start, level - PAD // 2, trunk_x[net] + PAD // 2, level + PAD // 2)
            drawing.via1(trunk_x[net], level)
            trunks[net].append(level)
    for contact, centre, net in gate_lines:
        drawing.box(MET2, contact, centre - PAD // 2, trunk_x[net], centre + PAD // 2)
        trunks[net].append(centre)
    return (x0, y0, x1, y1), trunk_x, trunks, source_straps


def draw_trunks(drawing, trunk_x, trunks, gate_top, gate):
    """The gate's trunk runs up to gate_top, where it meets the channel."""
    for net, levels in trunks.items():
        high = gate_top if net == gate else max(levels)
        drawing.box(MET2, trunk_x[net] - PAD // 2, min(levels) - PAD // 2, trunk_x[net] + PAD // 2, high + PAD // 2)


# SWITCHES
def switch_height(switch):
    return snap(switch["width"] / switch["fingers"]) + 2020


def switch_column(drawing, x, y, switches, trunk_x, trunks, outer_x):
    """Switches stacked upwards from y, each a dict of name, width, fingers, length, inner, outer and gate nets.
    The inner terminal reaches its trunk on met3, above the other trunks, and the outer one a met2 line
    at outer_x. Returns the gate pads, the span of the outer line and the column's top."""
    pads, outer, cursor, right_edge = {}, [], y, x
    for switch in switches:
        finger = snap(switch["width"] / switch["fingers"])
        inner_net, outer_net = switch["inner"], switch["outer"]
        base = cursor + 1000
        columns, gates, right = fet(drawing, x, base, finger, [switch["length"]] * switch["fingers"],
                                    alternating(inner_net, outer_net, switch["fingers"]))
        pads[switch["name"]] = gate_bar(drawing, gates, base, right + 450)
        right_edge = max(right_edge, right)
        inner_middle, outer_middle = base - 840, base + finger + 460
        for column_x, net, low, high in columns:
            if net == inner_net:
                drawing.box(MET1, column_x - 115, inner_middle - PAD // 2, column_x + 115, low)
            else:
                drawing.box(MET1, column_x - 115, high, column_x + 115, outer_middle + PAD // 2)
        landing = x - 500
        inner_right = max(column[0] for column in columns if column[1] == inner_net) + 115
        drawing.box(MET1, landing - PAD // 2, inner_middle - PAD // 2, inner_right, inner_middle + PAD // 2)
        drawing.via1(landing, inner_middle)
        drawing.via2(landing, inner_middle)
        drawing.box(MET3, trunk_x[inner_net] - 185, inner_middle - 185, landing, inner_middle + 185)
        drawing.via2(trunk_x[inner_net], inner_middle)
        trunks[inner_net].append(inner_middle)
        outer_left = min(column[0] for column in columns if column[1] == outer_net) - 115
        drawing.box(MET1, outer_left, outer_middle - PAD // 2, outer_x + PAD // 2, outer_middle + PAD // 2)
        drawing.via1(outer_x, outer_middle)
        outer.append(outer_middle)
        cursor = base + finger + 1020
    drawing.box(NSDM, x - 125, y + 1000 - 125, right_edge + 125, cursor - 1020 + 125)
    return pads, (min(outer), max(outer)), cursor


def switches_of(devices, names, inner):
    return [dict(name=name, inner=devices[name][inner], outer=devices[name]["drain" if inner == "source" else "source"],
                 **{key: devices[name][key] for key in ("width", "fingers", "length", "gate")}) for name in names]


# CELL
def draw(path):
    sizes = lna_bias_netlist.SIZES
    devices = schematic_devices()
    unit_width, unit_length = round(sizes["unit_width"] * 1000), round(sizes["unit_length"] * 1000)
    half_length = round(sizes["half_length"] * 1000)
    if round(sizes["base_length"] * 1000) != unit_length:
        raise SystemExit("the base units must have the unit length to share the array")
    # The half-LSB unit takes the place of two units and the source between them.
    source_gap = half_length - 2 * unit_length
    if not 280 <= source_gap <= 2000:
        raise SystemExit(f"half_length less twice unit_length is the source between two units, "
                         f"0.28 to 2 um, not {source_gap / 1000} um")
    drawing, channel = Drawing("lna_bias"), Channel()

    # DAC ARRAY
    leg_nets = ["IREF", "LEG_BASE"] + [f"LEG{bit}" for bit in range(5)]
    legs = unit_counts(devices, unit_width, unit_length, leg_nets)
    if unit_counts(devices, unit_width, half_length, ["LEG_HALF"]) != {"LEG_HALF": 1}:
        raise SystemExit("the array holds exactly one half-LSB unit")
    columns = 3
    while 2 * (columns - 1) < sum(legs.values()):
        columns += 2
    placed = common_centroid(legs, columns)

    def pair(bottom, top):
        return [("sd", bottom, END), ("gate", "VSS" if bottom == "VSS" else "IREF", unit_length), ("sd", "VSS", source_gap),
                ("gate", "VSS" if top == "VSS" else "IREF", unit_length), ("sd", top, END)]

    dummy = pair("VSS", "VSS")
    units = [dummy]
    for column in range(columns):
        if column == columns // 2:
            units.append([("sd", "VSS", END), ("gate", "IREF", half_length), ("sd", "LEG_HALF", END)])
        else:
            units.append(pair(placed[column, 0], placed[column, 1]))
    units.append(dummy)
    dummy_row = (True, [dummy] * (columns + 2))
    dac_ring, dac_trunk_x, dac_trunks, source_straps = unit_array(
        drawing, 0, 0, [dummy_row, (False, units), dummy_row], unit_width, [net for net in leg_nets if legs[net]] + ["LEG_HALF"])

    # DAC SWITCHES
    switches = switches_of(devices, ["MSWHALF"] + [f"MSW{bit}" for bit in range(5)] + ["MSWBASE"], "source")
    switch_x = max(dac_trunk_x.values()) + 1200
    sum_x = switch_x + max(width_of(s["fingers"], s["length"]) for s in switches) + 1150
    pads, sum_span, switch_top = switch_column(drawing, switch_x, 0, switches, dac_trunk_x, dac_trunks, sum_x)
    for switch in switches:
        if switch["gate"] == "EN":
            drawing.via1(*pads[switch["name"]])
            channel.add(*pads[switch["name"]], "EN", False)
        else:
            drawing.label(MET1, switch["gate"], *pads[switch["name"]])
    band_top = max(dac_ring[3], switch_top)
    draw_trunks(drawing, dac_trunk_x, dac_trunks, band_top, "IREF")
    channel.add(dac_trunk_x["IREF"], band_top, "IREF", False)
    drawing.box(MET2, sum_x - PAD // 2, sum_span[0] - PAD // 2, sum_x + PAD // 2, sum_span[1] + PAD // 2)
    channel.add(sum_x, sum_span[1], "SUM", False)

    # DAC VSS
    vss_x = dac_ring[0] - 500
    for strap in source_straps:
        drawing.via1(vss_x, strap)
    ring_metal = dac_ring[3] - 205
    drawing.box(MET1, vss_x - PAD // 2, ring_metal - 115, dac_ring[0] + 1000, ring_metal + 115)
    drawing.via1(vss_x, ring_metal)
    channel.add(vss_x, min(source_straps), "VSS", False)

    # DETECTOR TAILS
    # Two rows of single units, OUT and REF in the pattern ABBA along the bottom row and mirrored in the top one,
    # and above them a row of the units of the tail diode, which sets the common current only.
    tail_width, tail_length = round(sizes["tail_width"] * 1000), round(sizes["tail_length"] * 1000)
    tails = unit_counts(devices, tail_width, tail_length, ["ITAIL_OUT", "ITAIL_REF", "VTAIL"], "VTAIL")
    per_side = tails["ITAIL_OUT"]
    if tails["ITAIL_REF"] != per_side or tails["VTAIL"] != per_side or per_side % 2:
        raise SystemExit("the tails and their diode need an even and equal number of units")

    def single(source, drain, gate, flip):
        island = [("sd", drain, END), ("gate", gate, tail_length), ("sd", source, END)]
        return island[::-1] if flip else island

    sides = ["OUT" if column % 4 in (0, 3) else "REF" for column in range(per_side)]
    bottom_row, top_row = [single("VSS", "VSS", "VSS", False)], [single("VSS", "VSS", "VSS", True)]
    for column in range(per_side):
        low, high = sides[column], sides[per_side - 1 - column]
        bottom_row.append(single(f"TAIL_{low}_SOURCE", f"ITAIL_{low}", "VTAIL", False))
        top_row.append(single(f"TAIL_{high}_SOURCE", f"ITAIL_{high}", "VTAIL", True))
    bottom_row.append(single("VSS", "VSS", "VSS", False))
    top_row.append(single("VSS", "VSS", "VSS", True))
    dummy = single("VSS", "VSS", "VSS", False)
    diode_row = [dummy] + [single("VSS", "VTAIL", "VTAIL", False)] * per_side + [dummy]
    dummy_row = (True, [dummy] * (per_side + 2))
    tail_ring, tail_trunk_x, tail_trunks, _ = unit_array(
        drawing, sum_x + 2500, 0, [dummy_row, (False, bottom_row), (False, top_row), (False, diode_row), dummy_row],
        tail_width, ["VTAIL", "ITAIL_OUT", "ITAIL_REF", "TAIL_OUT_SOURCE", "TAIL_REF_SOURCE"])

    # TAIL SWITCHES
    tail_switches = switches_of(devices, ["MSWTREF", "MSWTOUT"], "drain")
    tail_switch_x = max(tail_trunk_x.values()) + 1200
    tail_vss_x = tail_switch_x + max(width_of(s["fingers"], s["length"]) for s in tail_switches) + 1150
    stack = sum(switch_height(switch) for switch in tail_switches) + 400 * (len(tail_switches) - 1)
    tail_pads, tail_vss_span, tail_switch_top = switch_column(
        drawing, tail_switch_x, (tail_ring[1] + tail_ring[3] - stack) // 2, tail_switches, tail_trunk_x, tail_trunks, tail_vss_x)
    low_pad, high_pad = tail_pads["MSWTREF"], tail_pads["MSWTOUT"]
    drawing.via1(*low_pad)
    drawing.via1(*high_pad)
    drawing.box(MET2, low_pad[0] - PAD // 2, low_pad[1], high_pad[0] + PAD // 2, high_pad[1])
    drawing.label(MET1, devices["MSWTREF"]["gate"], *low_pad)
    band_top = max(band_top, tail_ring[3], tail_switch_top)
    draw_trunks(drawing, tail_trunk_x, tail_trunks, band_top, "VTAIL")
    channel.add(tail_trunk_x["VTAIL"], band_top, "VTAIL", False)
    for net in ("ITAIL_OUT", "ITAIL_REF"):
        drawing.label(MET2, net, tail_trunk_x[net], min(tail_trunks[net]))
    drawing.box(MET2, tail_vss_x - PAD // 2, tail_vss_span[0] - PAD // 2, tail_vss_x + PAD // 2, tail_vss_span[1] + PAD // 2)
    channel.add(tail_vss_x, tail_vss_span[1], "VSS", False)
    ring_metal = tail_ring[3] - 205
    drawing.box(MET1, tail_ring[0] - 500 - PAD // 2, ring_metal - 115, tail_ring[0] + 1000, ring_metal + 115)
    channel.add(tail_ring[0] - 500, ring_metal, "VSS", True)

    channel_bottom = band_top + 600
    y = Channel.levels(channel_bottom)[2] + 400 - SECOND_STRAP[0]

    def simple(name, gap=0):
        found = devices[name]
        return (snap(found["width"] / found["fingers"]), [found["length"]] * found["fingers"],
                alternating(found["source"], found["drain"], found["fingers"]), found["model"], gap)

    # NMOS ROW
    nmos = [([simple("MENN")], "MENN"),
            ([simple("MOFFIREF"), simple("MOFFVB", 600), simple("MOFFVCAS", 600), simple("MOFFVTAIL", 600)], "MOFFIREF"),
            ([simple("MR1")], "MR1"),
            ([simple("MR2")], "MR2"),
            ([simple("MFEED"), simple("MFEEDT", 600)], "MFEED"),
            ([simple("MCBOT"), simple("MCTOP", 600)], "MCTOP")]
    tallest = max(island[0] for islands, _ in nmos for island in islands)
    rail = y + tallest + 400
    left = cursor = 1500
    for islands, name in nmos:
        _, cursor = device_group(drawing, channel, cursor, y, islands, devices[name]["gate"], "VSS", {"VSS": rail + 205})
        cursor += GROUP_GAP
    nmos_right = cursor - GROUP_GAP
    drawing.box(NSDM, left - 125, y - 125, nmos_right - 300 + 125, y + tallest + 125)
    drawing.tap_strip(left - 1000, rail, nmos_right, rail + TAP_WIDTH, PSDM)
    drawing.via1(left - 600, rail + 205)
    channel.add(left - 600, rail + 205, "VSS", False)

    # PMOS ROW
    # Fingers keep the schematic's widths, because the models are binned by finger width: 5 um fingers in
    # place of 10 um ones moved the supply current of the core bench by 3%.
    def mirror(diode_name, out_name):
        diode, out = devices[diode_name], devices[out_name]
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

    head = devices["MHEAD"]
    groups = [([simple("MHEAD")], head["gate"], head["drain"]),
              (*mirror("MPSUM", "MPOUT"), devices["MPSUM"]["source"]),
              (*mirror("MPFEED", "MPCAS"), devices["MPFEED"]["source"]),
              (*mirror("MPTFEED", "MPTAIL"), devices["MPTFEED"]["source"]),
              ([simple("MOFFSUM"), simple("MOFFFEED", 600), simple("MOFFTFEED", 600), simple("MENP", 1200)],
               devices["MENP"]["gate"], "VDD")]
    tallest = max(island[0] for islands, _, _ in groups for island in islands)
    strap = y + tallest + 300
    ntap = strap + 1400
    rails = {"VDD_SWITCHED": strap + 400, "VDD": ntap + 205}
    left = cursor = nmos_right + 4000
    placed_groups = []
    for islands, gate, top in groups:
        raise_to = {"VDD": ntap + 205} if top == "VDD_SWITCHED" and "VDD" in islands[0][2] else None
        boxes, cursor = device_group(drawing, channel, cursor, y, islands, gate, top, rails, raise_to)
        placed_groups.append((top, boxes))
        cursor += 2000
    right = cursor - 2000
    switched = [box for top, boxes in placed_groups if top == "VDD_SWITCHED" for box in boxes]
    drawing.box(MET1, min(box[0] for box in switched) - 200, strap, max(box[2] for box in switched) + 200, strap + 800)
    drawing.tap_strip(left - 1700, ntap, right + 1500, ntap + TAP_WIDTH, NSDM)
    drawing.label(MET1, "VDD", left, ntap + 205)
    # N-taps beside every group keep the tall fingers within 15 um of a tap.
    for side in [left - 1200] + [max(box[2] for box in boxes) + 800 for _, boxes in placed_groups]:
        _, _, _, top = drawing.tap_strip(side, y, side + TAP_WIDTH, ntap, NSDM)
        drawing.box(LI, side + 120, top, side + 290, ntap + 290)
    drawing.box(NWELL, left - 1880, y - 800, right + 1680, ntap + TAP_WIDTH + 400)
    for _, boxes in placed_groups:
        drawing.box(PSDM, boxes[0][0] - 125, y - 125, boxes[-1][2] + 125, max(box[3] for box in boxes) + 125)
        for model, layer in VT_LAYER.items():
            chosen = [box for box in boxes if box[4] == model]
            if chosen:
                drawing.box(layer, min(box[0] for box in chosen) - 180, y - 180,
                            max(box[2] for box in chosen) + 180, max(box[3] for box in chosen) + 180)

    # CHANNEL AND PORTS
    levels = channel.draw(drawing, channel_bottom)
    for net in ("EN", "VB", "VCAS", "IREF", "VSS"):
        drawing.label(MET1, net, min(stub[0] for stub in channel.stubs if stub[2] == net), levels[net])
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description="Draw lna_bias from the sizes in tools/lna_bias_netlist.py.")
    parser.add_argument("gds", nargs="?", default="build/gds/lna_bias.gds")
    draw(parser.parse_args().gds)


if __name__ == "__main__":
    main()
