#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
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

# GEOMETRY (nm)
END = 290  # contacted diffusion at the end of a finger or unit
INNER = 300  # contacted diffusion between two gates
ENDCAP = 130
PAD = 320  # metal landing of a via
TAP_WIDTH = 410
GAP = 800  # unit to unit, room for a poly contact between them
MARGIN = 600  # dummy row to ring
TRACK = 500  # track pitch beside the unit rows

# DAC ARRAY SLOTS
# One slot a unit (1 x 2.5 um), top row first, the ring of dummies included. LEG0 is the centre slot.
# The reference has two units beside LEG0, one two columns right of it, and two above and below the
# column left of it; the three dummies D inside mirror that triangle. Every other leg fills slots
# mirrored through the centre. HALF is two units in series: the lower one has its source on VSS,
# the upper one its source on the lower one's drain (HALF_MID).
DAC_SLOTS = [
    "D    D    D    D    D    D    D    D    D    D    D    D    D    D    D    D    D    D    D",
    "D    L4   BASE L4   L3   L4   L1   L3   REF  HALF D    L4   BASE L3   L4   L2   L4   BASE D",
    "D    BASE L4   L3   L2   L4   BASE D    REF  L0   REF  REF  BASE L4   L2   L3   L4   BASE D",
    "D    BASE L4   L2   L4   L3   BASE L4   REF  HALF D    L3   L1   L4   L3   L4   BASE L4   D",
    "D    D    D    D    D    D    D    D    D    D    D    D    D    D    D    D    D    D    D",
]
DAC_UNITS = {"REF": 5, "BASE": 10, "L0": 1, "L1": 2, "L2": 4, "L3": 8, "L4": 16, "HALF": 2}
DAC_DRAIN = {"REF": "IREF", "BASE": "LEG_BASE", "L0": "LEG0", "L1": "LEG1", "L2": "LEG2", "L3": "LEG3",
             "L4": "LEG4"}
DAC_ROW_Y = [1010, 4690, 11670, 18650, 25890]  # bottom row first
DAC_TRACKS = [  # above each unit row, bottom row first, lowest track first
    ["IREF", "LEG_BASE", "LEG1", "LEG2", "LEG3", "LEG4", "HALF_MID"],
    ["IREF", "LEG_BASE", "LEG0", "LEG2", "LEG3", "LEG4", "HALF_MID"],
    ["IREF", "LEG_BASE", "LEG1", "LEG2", "LEG3", "LEG4", "LEG_HALF"],
]
DAC_TRUNKS = ["IREF", "HALF_MID", "LEG_BASE", "LEG0", "LEG1", "LEG2", "LEG3", "LEG4", "LEG_HALF"]
UNIT_WIDTH, UNIT_LENGTH = 1000, 2500

# TAIL ARRAY SLOTS
# One slot a unit (2 x 5 um). OUT and REF alternate in pairs along the lower tail row, and the upper
# row is the lower one reversed. The row of the tail diode DIO sits above them.
TAIL_SLOTS = [
    "D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D",
    "D   DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO DIO D",
    "D   REF OUT OUT REF REF OUT OUT REF REF OUT OUT REF REF OUT OUT REF REF OUT OUT REF REF OUT OUT REF REF OUT D",
    "D   OUT REF REF OUT OUT REF REF OUT OUT REF REF OUT OUT REF REF OUT OUT REF REF OUT OUT REF REF OUT OUT REF D",
    "D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D",
]
TAIL_UNITS = {"OUT": 26, "REF": 26, "DIO": 26}
TAIL_ROW_Y = [1010, 7890, 14770, 22150, 28530]
TAIL_TRACKS = [  # below the lower tail row, between the tail rows, below the diode row
    (6990, {"ITAIL_OUT": 0, "ITAIL_REF": 500}),
    (13870, {"TAIL_OUT_SOURCE": 0, "TAIL_REF_SOURCE": 500}),
    (20750, {"ITAIL_OUT": 0, "ITAIL_REF": 500, "VTAIL": 1000}),
]
TAIL_TRUNKS = ["VTAIL", "ITAIL_OUT", "ITAIL_REF", "TAIL_OUT_SOURCE", "TAIL_REF_SOURCE"]
TAIL_WIDTH, TAIL_LENGTH = 2000, 5000

# DEVICES OUTSIDE THE ARRAYS
# drain, gate, source, model, finger width and length (nm), fingers
DEVICES = {
    "MENN": ("EN_B", "EN", "VSS", "n", 1000, 150, 1),
    "MOFFIREF": ("IREF", "EN_B", "VSS", "n", 1000, 150, 1),
    "MOFFVB": ("VB", "EN_B", "VSS", "n", 2000, 150, 1),
    "MOFFVCAS": ("VCAS", "EN_B", "VSS", "n", 4000, 150, 1),
    "MOFFVTAIL": ("VTAIL", "EN_B", "VSS", "n", 1000, 150, 1),
    "MR1": ("REPLICA_MID", "VB", "VSS", "n", 4000, 150, 4),
    "MR2": ("OUTP", "VCAS", "REPLICA_MID", "n", 3665, 150, 3),
    "MSINKD": ("SINK", "SINK", "VSS", "n", 4000, 1000, 4),
    "MSINK": ("VB", "SINK", "VSS", "n", 4000, 1000, 4),
    "MFEED": ("FEED", "IREF", "VSS", "n", 5000, 2500, 1),
    "MFEEDT": ("TAIL_FEED", "IREF", "VSS", "n", 1000, 2500, 13),
    "MVPC": ("VPC", "IREF", "VSS", "n", 1000, 2500, 1),
    "MOFFVPC": ("VPC", "EN_B", "VSS", "n", 1000, 150, 1),
    "MNCAS": ("SUM", "VCAS", "SUMN", "n", 5000, 500, 2),
    "MCBOT": ("CASCODE_MID", "VCAS", "VSS", "n", 2000, 800, 1),
    "MCTOP": ("VCAS", "VCAS", "CASCODE_MID", "n", 4000, 150, 4),
    "MHEAD": ("VDD_SWITCHED", "EN_B", "VDD", "phvt", 10000, 150, 5),
    "MPSUM": ("SUMP", "SUM", "VDD_SWITCHED", "plvt", 10000, 1500, 2),
    "MPOUT": ("OUTP", "SUM", "VDD_SWITCHED", "plvt", 7000, 1500, 5),
    "MPSINK": ("SINK", "SUM", "VDD_SWITCHED", "plvt", 7000, 1500, 1),
    "MPSUMC": ("SUM", "VPC", "SUMP", "plvt", 10000, 1000, 2),
    "MPOUTC": ("VB", "VPC", "OUTP", "plvt", 7000, 1000, 4),
    "MPVPC": ("VPC", "VPC", "VDD_SWITCHED", "plvt", 1000, 8000, 1),
    "MPFEED": ("FEED", "FEED", "VDD_SWITCHED", "plvt", 7500, 1500, 1),
    "MPCAS": ("VCAS", "FEED", "VDD_SWITCHED", "plvt", 15000, 1500, 4),
    "MPTFEED": ("TAIL_FEED", "TAIL_FEED", "VDD_SWITCHED", "plvt", 10000, 1500, 2),
    "MPTAIL": ("VTAIL", "TAIL_FEED", "VDD_SWITCHED", "plvt", 10000, 1500, 4),
    "MOFFSUM": ("SUM", "EN", "VDD", "phvt", 1000, 150, 1),
    "MOFFFEED": ("FEED", "EN", "VDD", "phvt", 1000, 150, 1),
    "MOFFTFEED": ("TAIL_FEED", "EN", "VDD", "phvt", 1000, 150, 1),
    "MENP": ("EN_B", "EN", "VDD", "p", 2000, 150, 1),
    "MSWHALF": ("SUMN", "HALF", "LEG_HALF", "n", 420, 150, 1),
    "MSW0": ("SUMN", "CODE0", "LEG0", "n", 500, 150, 1),
    "MSW1": ("SUMN", "CODE1", "LEG1", "n", 1000, 150, 1),
    "MSW2": ("SUMN", "CODE2", "LEG2", "n", 2000, 150, 1),
    "MSW3": ("SUMN", "CODE3", "LEG3", "n", 2000, 150, 2),
    "MSW4": ("SUMN", "CODE4", "LEG4", "n", 2000, 150, 4),
    "MSWBASE": ("SUMN", "EN", "LEG_BASE", "n", 2000, 150, 4),
    "MSWTREF": ("TAIL_REF_SOURCE", "DET_EN", "VSS", "n", 5000, 150, 2),
    "MSWTOUT": ("TAIL_OUT_SOURCE", "DET_EN", "VSS", "n", 5000, 150, 2),
}
VT_LAYER = {"plvt": LVTN, "phvt": HVTP}

# PMOS mirrors, one finger an island, left to right; the right half has source and drain swapped
MIRRORS = [
    ["MPOUT", "MPSUM", "MPOUT", "MPOUT", "MPOUT", "MPSUM", "MPOUT"],
    ["MPCAS", "MPCAS", "MPFEED", "MPCAS", "MPCAS"],
    ["MPTAIL", "MPTFEED", "MPTAIL", "MPTAIL", "MPTFEED", "MPTAIL"],
]

# CHANNEL
# Met1 tracks between the arrays and the rows of devices, offset of each centre from the channel's bottom
CHANNEL_TRACKS = {"VSS": 800, "IREF": 1540, "VTAIL": 2040, "SUM": 2540, "EN": 3040, "VB": 3540, "VCAS": 4040,
                  "TAIL_FEED": 4540, "FEED": 5040, "EN_B": 5540, "CASCODE_MID": 6040, "REPLICA_MID": 6540,
                  "SUMN": 7040, "SUMP": 7540, "OUTP": 8040, "VPC": 8540, "SINK": 9040}
WIDE_TRACK = 800  # VSS
ROW_ABOVE_CHANNEL = 11500  # channel bottom to the diffusion of the device rows
STRAP_MET1 = (-1400, -1080)  # under the row's diffusion
STRAP_MET2 = (-2000, -1680)
MET2_LANDING = -750


# SLOT CHECK
def centroid(slots, group):
    """Mean (column, row) of a group's slots, from the array's centre."""
    rows = [row.split() for row in slots]
    places = [(column, row) for row, names in enumerate(rows) for column, name in enumerate(names) if name == group]
    return (sum(place[0] for place in places) / len(places) - (len(rows[0]) - 1) / 2,
            sum(place[1] for place in places) / len(places) - (len(rows) - 1) / 2)


def check_slots():
    for slots, units in ((DAC_SLOTS, DAC_UNITS), (TAIL_SLOTS, TAIL_UNITS)):
        rows = [row.split() for row in slots]
        if len({len(row) for row in rows}) != 1:
            raise SystemExit("slot rows differ in length")
        names = [name for row in rows for name in row]
        for group, count in units.items():
            if names.count(group) != count:
                raise SystemExit(f"{group} has {names.count(group)} slots, not {count}")
        if any(name != "D" for name in rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows]):
            raise SystemExit("the outer slots must be dummies")
    for group in DAC_UNITS:
        if centroid(DAC_SLOTS, group) != (0, 0):
            raise SystemExit(f"{group} is off the DAC array's centre by {centroid(DAC_SLOTS, group)}")
    if centroid(TAIL_SLOTS, "OUT") != centroid(TAIL_SLOTS, "REF") or centroid(TAIL_SLOTS, "OUT")[0] != 0:
        raise SystemExit("the tails do not share a centroid on the centre column")
    if centroid(TAIL_SLOTS, "DIO")[0] != 0:
        raise SystemExit("the tail diode is off the centre column")


# PRIMITIVES
def snap(value):
    return 5 * round(value / 5)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1):
        size, space = {LICON: (170, 170), MCON: (170, 190)}[layer]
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
        """Licons and li along the long side, and met1 over mcons on a horizontal strip if metal;
        returns the licons' extent."""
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

    def ring(self, x0, y0, x1, y1):
        """P-tap ring with li all round and met1 on its top side."""
        self.tap_strip(x0, y0, x1, y0 + TAP_WIDTH, PSDM, metal=False)
        self.tap_strip(x0, y1 - TAP_WIDTH, x1, y1, PSDM)
        self.tap_strip(x0, y0 + TAP_WIDTH, x0 + TAP_WIDTH, y1 - TAP_WIDTH, PSDM)
        self.tap_strip(x1 - TAP_WIDTH, y0 + TAP_WIDTH, x1, y1 - TAP_WIDTH, PSDM)
        for left in (x0 + 120, x1 - 290):
            self.box(LI, left, y0 + 120, left + 170, y1 - 120)
        for bottom in (y0 + 120, y1 - 290):
            self.box(LI, x0 + 120, bottom, x1 - 120, bottom + 170)


# UNIT ARRAYS
def unit(drawing, x, y, width, length):
    """One unit with its gate across; returns the li of its bottom and top contacts."""
    drawing.box(DIFF, x, y, x + width, y + 2 * END + length)
    drawing.box(POLY, x - ENDCAP, y + END, x + width + ENDCAP, y + END + length)
    contacts = []
    for low in (y, y + END + length):
        left, bottom, right, top = drawing.cuts(LICON, x + 60, low + 60, x + width - 60, low + END - 60)
        drawing.box(LI, left - 80, bottom, right + 80, top)
        contacts.append((left - 80, bottom, right + 80, top))
    return contacts


def array(drawing, x, slots, row_y, width, length):
    """Units, ring, dummy ties and gates of one array; returns the ring, the column positions, the contacts
    {(row, column): (bottom, top)} of every slot, rows counted from the bottom, and the gate contacts. The
    gates of each run of units between dummies are joined in poly and contacted in the gap at its right."""
    rows = [row.split() for row in slots][::-1]
    columns = len(rows[0])
    column_x = [x + TAP_WIDTH + GAP + column * (width + GAP) for column in range(columns)]
    height = 2 * END + length
    x0, x1 = x, column_x[-1] + width + GAP + TAP_WIDTH
    y1 = row_y[-1] + height + MARGIN + TAP_WIDTH
    drawing.ring(x0, 0, x1, y1)
    drawing.box(NSDM, column_x[0] - 125, row_y[0] - 125, column_x[-1] + width + 125, row_y[-1] + height + 125)
    ring_li = (x0 + 120, x1 - 120)
    contacts, gate_lines = {}, []
    for row, names in enumerate(rows):
        y, gate_y = row_y[row], row_y[row] + END + length // 2
        for column, name in enumerate(names):
            contacts[row, column] = unit(drawing, column_x[column], y, width, length)
        if row in (0, len(rows) - 1):
            # DUMMY ROW
            # Poly runs the whole row, and one li plate ties its gates, sources and drains to the ring.
            drawing.box(POLY, column_x[0], y + END, column_x[-1] + width, y + END + length)
            for contact in (column_x[0] - 275, column_x[-1] + width + 275):
                drawing.box(POLY, min(contact, column_x[0]), gate_y - 165,
                            max(contact, column_x[-1] + width), gate_y + 165)
                drawing.poly_contact(contact, gate_y)
            drawing.box(LI, ring_li[0], y + 60, ring_li[1], y + height - 60)
            continue
        for column, name in enumerate(names):
            left_edge, right_edge = column_x[column], column_x[column] + width
            if name == "D":
                # DUMMY IN A UNIT ROW
                # Gate contacted in the gap towards the ring, or right of an inner dummy, and one li plate over
                # drain, gate contact and source, which the ring or the VSS bar ties down.
                contact = left_edge - 275 if column == 0 else right_edge + 275
                drawing.box(POLY, min(contact, left_edge), gate_y - 165, max(contact, right_edge), gate_y + 165)
                drawing.poly_contact(contact, gate_y)
                if column == 0:
                    span = (ring_li[0], right_edge + 5)
                elif column == columns - 1:
                    span = (left_edge - 5, ring_li[1])
                else:
                    span = (left_edge - 5, right_edge + 440)
                drawing.box(LI, span[0], y + 60, span[1], y + height - 60)
                continue
            if names[column + 1] != "D":
                drawing.box(POLY, right_edge, y + END, column_x[column + 1], y + END + length)
                continue
            # end of a run of units
            contact = right_edge + 275
            drawing.box(POLY, right_edge, gate_y - 165, contact, gate_y + 165)
            drawing.poly_contact(contact, gate_y)
            drawing.mcon(contact, gate_y)
            drawing.via1(contact, gate_y)
            gate_lines.append((contact, gate_y))
    return (x0, 0, x1, y1), column_x, contacts, gate_lines


def riser(drawing, x, contact, level, tracks, net):
    """Li from a unit's contact to its met1 track at level, landed there on an mcon."""
    drawing.box(LI, x - 85, min(contact[1], level - 85), x + 85, max(contact[3], level + 85))
    drawing.box(MCON, x - 85, level - 85, x + 85, level + 85)
    tracks.setdefault((net, level), []).append(x)


def draw_tracks(drawing, tracks, trunk_x, trunks):
    for (net, level), xs in tracks.items():
        drawing.box(MET1, min(xs) - 250, level - PAD // 2, trunk_x[net] + PAD // 2, level + PAD // 2)
        drawing.via1(trunk_x[net], level)
        trunks[net].append(level)


def draw_trunks(drawing, trunk_x, trunks, top, gate_net):
    """Met2 trunks right of an array; the gate net's trunk runs up to top, where it meets the channel."""
    for net, levels in trunks.items():
        high = top if net == gate_net else max(levels)
        drawing.box(MET2, trunk_x[net] - PAD // 2, min(levels) - PAD // 2, trunk_x[net] + PAD // 2, high + PAD // 2)


def dac_array(drawing):
    ring, column_x, contacts, gate_lines = array(drawing, 0, DAC_SLOTS, DAC_ROW_Y, UNIT_WIDTH, UNIT_LENGTH)
    rows = [row.split() for row in DAC_SLOTS][::-1]
    trunk_x = {net: ring[2] + 760 + 600 * rank for rank, net in enumerate(DAC_TRUNKS)}
    trunks = {net: [] for net in DAC_TRUNKS}
    tracks = {}

    # DRAINS AND VSS BARS
    # Every unit has its source at the bottom, on a met1 VSS bar along the row, and its drain at the top,
    # on an li riser to its track above the row. The upper HALF unit's source goes down to HALF_MID instead.
    bars = []
    for row in (1, 2, 3):
        level = {net: DAC_ROW_Y[row] + 2 * END + UNIT_LENGTH + 400 + TRACK * rank
                 for rank, net in enumerate(DAC_TRACKS[row - 1])}
        below = {net: DAC_ROW_Y[row - 1] + 2 * END + UNIT_LENGTH + 400 + TRACK * rank
                 for rank, net in enumerate(DAC_TRACKS[row - 2])} if row > 1 else {}
        bar = DAC_ROW_Y[row] + END // 2
        bars.append(bar)
        for column, name in enumerate(rows[row]):
            source, drain = contacts[row, column]
            middle = column_x[column] + UNIT_WIDTH // 2
            if name == "HALF" and row == 3:
                riser(drawing, middle, source, below["HALF_MID"], tracks, "HALF_MID")
            else:
                drawing.cuts(MCON, column_x[column] + 60, source[1], column_x[column] + UNIT_WIDTH - 60, source[3])
            if name == "D":
                continue
            net = "HALF_MID" if name == "HALF" and row == 1 else "LEG_HALF" if name == "HALF" else DAC_DRAIN[name]
            riser(drawing, middle, drain, level[net], tracks, net)
        for side in (ring[0] + 120, ring[2] - 290):
            drawing.cuts(MCON, side, bar - 85, side + 170, bar + 85)
        drawing.box(MET1, ring[0] - 500 - PAD // 2, bar - 300, ring[2] - 60, bar + 300)
    draw_tracks(drawing, tracks, trunk_x, trunks)

    # GATES
    for contact, gate_y in gate_lines:
        drawing.box(MET2, contact, gate_y - PAD // 2, trunk_x["IREF"], gate_y + PAD // 2)
        trunks["IREF"].append(gate_y)

    # VSS
    vss_x = ring[0] - 500
    for bar in bars:
        drawing.via1(vss_x, bar)
    ring_metal = ring[3] - 205
    drawing.box(MET1, vss_x - PAD // 2, ring_metal - 115, ring[0] + 1000, ring_metal + 115)
    drawing.via1(vss_x, ring_metal)
    return ring, trunk_x, trunks, (vss_x, min(bars))


def tail_array(drawing, x):
    ring, column_x, contacts, gate_lines = array(drawing, x, TAIL_SLOTS, TAIL_ROW_Y, TAIL_WIDTH, TAIL_LENGTH)
    rows = [row.split() for row in TAIL_SLOTS][::-1]
    trunk_x = {net: ring[2] + 760 + 600 * rank for rank, net in enumerate(TAIL_TRUNKS)}
    trunks = {net: [] for net in TAIL_TRUNKS}
    tracks = {}

    # RISERS
    # Lower tail row: drain at the bottom, source at the top. Upper row: source at the bottom, drain at the top.
    # Diode row: drain at the bottom, source at the top on li to the dummy row above. Risers from two unit
    # rows into one channel are set 250 nm apart sideways.
    for row, bottom_net, top_net in ((1, "ITAIL_{}", "TAIL_{}_SOURCE"), (2, "TAIL_{}_SOURCE", "ITAIL_{}"),
                                      (3, "VTAIL", "VSS")):
        for column, name in enumerate(rows[row]):
            if name == "D":
                continue
            bottom, top = contacts[row, column]
            middle = column_x[column] + TAIL_WIDTH // 2
            base, ranks = TAIL_TRACKS[row - 1]
            net = bottom_net.format(name)
            riser(drawing, middle + (250 if row > 1 else 0), bottom, base + ranks[net], tracks, net)
            if row == 3:
                drawing.box(LI, middle - 85, top[1], middle + 85, TAIL_ROW_Y[4] + 60 + 170)
                continue
            base, ranks = TAIL_TRACKS[row]
            net = top_net.format(name)
            riser(drawing, middle - 250, top, base + ranks[net], tracks, net)
    draw_tracks(drawing, tracks, trunk_x, trunks)

    # GATES
    for contact, gate_y in gate_lines:
        drawing.box(MET2, contact, gate_y - PAD // 2, trunk_x["VTAIL"], gate_y + PAD // 2)
        trunks["VTAIL"].append(gate_y)
    return ring, trunk_x, trunks


# DEVICE ROWS
def contact_column(drawing, x, y0, y1):
    """Licons, li, mcons and met1 over one source or drain; returns the extent of the met1."""
    left, bottom, right, top = drawing.cuts(LICON, x - 85, y0 + 60, x + 85, y1 - 60)
    drawing.box(LI, left, bottom - 80, right, top + 80)
    _, bottom, _, top = drawing.cuts(MCON, left, bottom - 80, right, top + 80)
    drawing.box(MET1, x - 115, bottom - 60, x + 115, top + 60)
    return bottom - 60, top + 60


def fet(drawing, x, y, width, length, nets):
    """Diffusion from (x, y) with vertical gates reaching down to a gate bar. Returns the columns
    (x, net, met1 bottom, met1 top), the gate centres and the right edge."""
    columns, gates, cursor = [], [], x
    for index, net in enumerate(nets):
        step = END if index in (0, len(nets) - 1) else INNER
        columns.append((cursor + step // 2, net, *contact_column(drawing, cursor + step // 2, y, y + width)))
        cursor += step
        if index < len(nets) - 1:
            drawing.box(POLY, cursor, y - 170, cursor + length, y + width + ENDCAP)
            gates.append(cursor + length // 2)
            cursor += length
    drawing.box(DIFF, x, y, cursor, y + width)
    return columns, gates, cursor


def gate_bar(drawing, gates, y, pad):
    """Poly bar under the diffusion, contacted under every gate, with a met1 pad at x = pad."""
    drawing.box(POLY, min(gates) - 140, y - 500, pad + 140, y - 170)
    for x in sorted(set(gates) | {pad}):
        drawing.box(LICON, x - 85, y - 420, x + 85, y - 250)
    drawing.box(LI, min(gates) - 165, y - 420, pad + 165, y - 250)
    drawing.box(NPC, min(gates) - 185, y - 520, pad + 185, y - 150)
    drawing.mcon(pad, y - 335)
    return pad, y - 335


def alternating(name):
    drain, _, source, _, _, _, fingers = DEVICES[name]
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def group(drawing, stubs, x, y, islands, up, rails, met2=(), raise_to=None):
    """Islands (device, nets, gap before it) on one gate bar. Columns of net up run to rails[up]; every
    other net runs down to a met1 strap, or to a met2 strap if listed in met2, and drops to its channel
    track at the strap's left end (met1) or middle (met2). A net in raise_to goes up to that height instead.
    Returns the islands' boxes and the next free x."""
    columns, gates, boxes, cursor = [], [], [], x
    for name, nets, gap in islands:
        _, _, _, model, width, length, _ = DEVICES[name]
        cursor += gap
        found, centres, right = fet(drawing, cursor, y, width, length, nets)
        columns += found
        gates += centres
        boxes.append((cursor, y, right, y + width, model))
        cursor = right
    gate = DEVICES[islands[0][0]][1]
    pad = gate_bar(drawing, gates, y, cursor + 450)
    for column_x, net, low, high in columns:
        if net == up:
            drawing.box(MET1, column_x - 115, low, column_x + 115, rails[up])

    # STRAPS
    def xs(net):
        return [column[0] for column in columns if column[1] == net]

    down = {column[1] for column in columns} - {up}
    met2_left = min((min(xs(net)) - 115 for net in met2), default=None)
    for column_x, net, low, high in columns:
        if net in met2:
            drawing.box(MET1, column_x - 115, y + MET2_LANDING, column_x + 115, low)
            drawing.via1(column_x, y + MET2_LANDING)
            drawing.box(MET2, column_x - PAD // 2, y + STRAP_MET2[0], column_x + PAD // 2, y + MET2_LANDING)
        elif net in down:
            drawing.box(MET1, column_x - 115, y + STRAP_MET1[0], column_x + 115, low)
    middle = y + sum(STRAP_MET1) // 2
    for net in sorted(down - set(met2)):
        left, right = min(xs(net)) - 115, max(xs(net)) + 115
        if net == gate:
            right = pad[0] + PAD // 2
            drawing.box(MET1, pad[0] - PAD // 2, y + STRAP_MET1[0], pad[0] + PAD // 2, pad[1])
        if met2_left is not None and right > met2_left:
            left = min(left, met2_left - 500 - PAD // 2)
        if raise_to and net in raise_to:
            left = min(left, min(column[0] for column in columns) - 800)
        drawing.box(MET1, left, y + STRAP_MET1[0], right, y + STRAP_MET1[1])
        stub = left + PAD // 2
        if raise_to and net in raise_to:
            drawing.via1(stub, middle)
            drawing.box(MET2, stub - PAD // 2, middle, stub + PAD // 2, raise_to[net])
            drawing.via1(stub, raise_to[net])
        else:
            stubs.append((stub, middle, net, True))
    for net in met2:
        places = sorted(xs(net))
        drawing.box(MET2, places[0] - 115, y + STRAP_MET2[0], places[-1] + 115, y + STRAP_MET2[1])
        stubs.append((places[len(places) // 2], y + sum(STRAP_MET2) // 2, net, False))
    if gate not in down:
        stubs.append((pad[0], pad[1], gate, True))
    return boxes, pad[0] + 300


def simple(name, gap=0):
    return name, alternating(name), gap


def mirror(names):
    islands = []
    for index, name in enumerate(names):
        drain, _, source = DEVICES[name][:3]
        nets = [source, drain] if index < len(names) / 2 else [drain, source]
        islands.append((name, nets, 500 if index else 0))
    return islands


# SWITCHES
def switch_column(drawing, x, y, names, inner, trunk_x, trunks, outer_x):
    """Switches stacked upwards from y. The inner terminal (drain or source) reaches its trunk on met3,
    over the other trunks, and the outer one a met2 line at outer_x. Returns the gate pads, the span of
    the outer line and the column's top."""
    pads, outer, cursor, right_edge = {}, [], y, x
    for name in names:
        drain, gate, source, _, finger, length, fingers = DEVICES[name]
        inner_net, outer_net = (drain, source) if inner == "drain" else (source, drain)
        base = cursor + 1000
        nets = [inner_net if index % 2 == 0 else outer_net for index in range(fingers + 1)]
        columns, gates, right = fet(drawing, x, base, finger, length, nets)
        pads[name] = gate_bar(drawing, gates, base, right + 450)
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


def draw_channel(drawing, stubs, bottom):
    levels = {net: bottom + offset for net, offset in CHANNEL_TRACKS.items()}
    spans = [(x, min(y, levels[net]) - PAD // 2, max(y, levels[net]) + PAD // 2, net) for x, y, net, _ in stubs]
    for index, (x, low, high, net) in enumerate(spans):
        for other in spans[index + 1:]:
            if net != other[3] and abs(x - other[0]) < PAD + 140 and low < other[2] + 140 and other[1] < high + 140:
                raise SystemExit(f"channel stubs of {net} and {other[3]} collide at x = {x} and {other[0]} nm")
    for net, level in levels.items():
        places = [stub[0] for stub in stubs if stub[2] == net]
        half = WIDE_TRACK // 2 if net == "VSS" else PAD // 2
        drawing.box(MET1, min(places) - PAD // 2, level - half, max(places) + PAD // 2, level + half)
    for x, y, net, from_met1 in stubs:
        if from_met1:
            drawing.via1(x, y)
        drawing.box(MET2, x - PAD // 2, min(y, levels[net]), x + PAD // 2, max(y, levels[net]))
        drawing.via1(x, levels[net])
    return levels


# CELL
def draw(path):
    check_slots()
    drawing, stubs = Drawing("lna_bias"), []

    # DAC
    dac_ring, dac_trunk_x, dac_trunks, dac_vss = dac_array(drawing)
    dac_switches = ["MSWHALF", "MSW0", "MSW1", "MSW2", "MSW3", "MSW4", "MSWBASE"]
    switch_x = max(dac_trunk_x.values()) + 1200
    sum_x = switch_x + 2 * END + 4 * 150 + 3 * INNER + 1150
    pads, sum_span, switch_top = switch_column(drawing, switch_x, 0, dac_switches, "source", dac_trunk_x, dac_trunks,
                                               sum_x)
    for name in dac_switches:
        gate = DEVICES[name][1]
        if gate == "EN":
            drawing.via1(*pads[name])
            stubs.append((*pads[name], "EN", False))
        else:
            drawing.label(MET1, gate, *pads[name])
    drawing.box(MET2, sum_x - PAD // 2, sum_span[0] - PAD // 2, sum_x + PAD // 2, sum_span[1] + PAD // 2)
    stubs.append((sum_x, sum_span[1], "SUMN", False))
    stubs.append((*dac_vss, "VSS", False))

    # DETECTOR TAILS
    tail_ring, tail_trunk_x, tail_trunks = tail_array(drawing, sum_x + 2500)
    band_top = max(dac_ring[3], switch_top, tail_ring[3])
    draw_trunks(drawing, dac_trunk_x, dac_trunks, band_top, "IREF")
    stubs.append((dac_trunk_x["IREF"], band_top, "IREF", False))
    tail_switches = ["MSWTREF", "MSWTOUT"]
    tail_switch_x = max(tail_trunk_x.values()) + 1200
    tail_vss_x = tail_switch_x + 2 * END + 2 * 150 + INNER + 1150
    stack = sum(DEVICES[name][4] + 2020 for name in tail_switches) + 400 * (len(tail_switches) - 1)
    tail_pads, tail_vss_span, _ = switch_column(drawing, tail_switch_x, (tail_ring[1] + tail_ring[3] - stack) // 2,
                                                tail_switches, "drain", tail_trunk_x, tail_trunks, tail_vss_x)
    low_pad, high_pad = tail_pads["MSWTREF"], tail_pads["MSWTOUT"]
    drawing.via1(*low_pad)
    drawing.via1(*high_pad)
    drawing.box(MET2, low_pad[0] - PAD // 2, low_pad[1], high_pad[0] + PAD // 2, high_pad[1])
    drawing.label(MET1, "DET_EN", *low_pad)
    draw_trunks(drawing, tail_trunk_x, tail_trunks, band_top, "VTAIL")
    stubs.append((tail_trunk_x["VTAIL"], band_top, "VTAIL", False))
    for net in ("ITAIL_OUT", "ITAIL_REF"):
        drawing.label(MET2, net, tail_trunk_x[net], min(tail_trunks[net]))
    drawing.box(MET2, tail_vss_x - PAD // 2, tail_vss_span[0] - PAD // 2, tail_vss_x + PAD // 2,
                tail_vss_span[1] + PAD // 2)
    stubs.append((tail_vss_x, tail_vss_span[1], "VSS", False))
    ring_metal = tail_ring[3] - 205
    drawing.box(MET1, tail_ring[0] - 500 - PAD // 2, ring_metal - 115, tail_ring[0] + 1000, ring_metal + 115)
    stubs.append((tail_ring[0] - 500, ring_metal, "VSS", True))

    channel_bottom = band_top + 600
    y = channel_bottom + ROW_ABOVE_CHANNEL

    # NMOS ROW
    nmos = [([simple("MENN")], ()),
            ([simple("MOFFIREF"), simple("MOFFVB", 600), simple("MOFFVCAS", 600), simple("MOFFVTAIL", 600),
              simple("MOFFVPC", 600)], ()),
            ([simple("MR1")], ()),
            ([simple("MR2")], ("OUTP",)),
            ([simple("MNCAS")], ("SUM",)),
            ([simple("MFEED"), simple("MFEEDT", 600), simple("MVPC", 600)], ()),
            ([simple("MSINKD")], ()),
            ([simple("MSINK")], ()),
            ([simple("MCBOT"), simple("MCTOP", 600)], ("CASCODE_MID",))]
    tallest = max(DEVICES[island[0]][4] for islands, _ in nmos for island in islands)
    rail = y + tallest + 400
    left = cursor = 1500
    for islands, met2 in nmos:
        _, cursor = group(drawing, stubs, cursor, y, islands, "VSS", {"VSS": rail + 205}, met2)
        cursor += 1500
    nmos_right = cursor - 1500
    drawing.box(NSDM, left - 125, y - 125, nmos_right - 300 + 125, y + tallest + 125)
    drawing.tap_strip(left - 1000, rail, nmos_right, rail + TAP_WIDTH, PSDM)
    drawing.via1(left - 600, rail + 205)
    stubs.append((left - 600, rail + 205, "VSS", False))

    # PMOS ROW
    # Fingers keep the schematic's widths, because the models are binned by finger width: 5 um fingers in
    # place of 10 um ones moved the supply current of the core bench by 3%.
    pmos = [([simple("MHEAD")], "VDD_SWITCHED", ()),
            (mirror(MIRRORS[0]), "VDD_SWITCHED", ("OUTP",)),
            ([simple("MPSINK")], "VDD_SWITCHED", ()),
            ([simple("MPSUMC")], "VDD_SWITCHED", ("SUM",)),
            ([simple("MPOUTC")], "VDD_SWITCHED", ("VB",)),
            ([simple("MPVPC")], "VDD_SWITCHED", ()),
            (mirror(MIRRORS[1]), "VDD_SWITCHED", ("VCAS",)),
            (mirror(MIRRORS[2]), "VDD_SWITCHED", ("VTAIL",)),
            ([simple("MOFFSUM"), simple("MOFFFEED", 600), simple("MOFFTFEED", 600), simple("MENP", 1200)], "VDD", ())]
    tallest = max(DEVICES[island[0]][4] for islands, _, _ in pmos for island in islands)
    strap = y + tallest + 300
    ntap = strap + 1400
    rails = {"VDD_SWITCHED": strap + 400, "VDD": ntap + 205}
    left = cursor = nmos_right + 4000
    placed = []
    for islands, up, met2 in pmos:
        raise_to = {"VDD": ntap + 205} if islands[0][0] == "MHEAD" else None
        boxes, cursor = group(drawing, stubs, cursor, y, islands, up, rails, met2, raise_to)
        placed.append((up, boxes))
        cursor += 2000
    right = cursor - 2000
    switched = [box for up, boxes in placed if up == "VDD_SWITCHED" for box in boxes]
    drawing.box(MET1, min(box[0] for box in switched) - 200, strap, max(box[2] for box in switched) + 200, strap + 800)
    drawing.tap_strip(left - 1700, ntap, right + 1500, ntap + TAP_WIDTH, NSDM)
    drawing.label(MET1, "VDD", left, ntap + 205)
    # N-taps beside every group keep the tall fingers within 15 um of a tap.
    for side in [left - 1200] + [max(box[2] for box in boxes) + 800 for _, boxes in placed]:
        _, _, _, top = drawing.tap_strip(side, y, side + TAP_WIDTH, ntap, NSDM)
        drawing.box(LI, side + 120, top, side + 290, ntap + 290)
    drawing.box(NWELL, left - 1880, y - 800, right + 1680, ntap + TAP_WIDTH + 400)
    for _, boxes in placed:
        drawing.box(PSDM, boxes[0][0] - 125, y - 125, boxes[-1][2] + 125, max(box[3] for box in boxes) + 125)
        for model, layer in VT_LAYER.items():
            chosen = [box for box in boxes if box[4] == model]
            if chosen:
                drawing.box(layer, min(box[0] for box in chosen) - 180, y - 180,
                            max(box[2] for box in chosen) + 180, max(box[3] for box in chosen) + 180)

    # CHANNEL AND PORTS
    levels = draw_channel(drawing, stubs, channel_bottom)
    for net in ("EN", "VB", "VCAS", "IREF", "VSS"):
        drawing.label(MET1, net, min(stub[0] for stub in stubs if stub[2] == net), levels[net])
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description="Draw lna_bias.")
    parser.add_argument("gds", nargs="?", default="build/gds/lna_bias.gds")
    draw(parser.parse_args().gds)


if __name__ == "__main__":
    main()
