import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cut_array import cut_array  # noqa: E402

# LAYERS
DIFF, TAP = (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4, CAPM = (71, 20), (89, 44)
PIN, TEXT = 16, 5  # datatypes of pin shapes and labels on every metal

# CUTS (size, space)
LICON_CUT = (170, 170)
MCON_CUT = (170, 190)
VIA1_CUT = (150, 170)
VIA2_CUT = (200, 200)
VIA3_CUT = (200, 200)

# TRANSISTOR ARRAYS (nm)
FINGER = 4000  # finger width
LENGTH = 150
CONTACTED = 280  # source or drain diffusion between two gates
PITCH = LENGTH + CONTACTED
GAP = 550  # diffusion to diffusion across a shared gate bar
ROW = FINGER + GAP
ROWS = 4
SETBACK = 600  # source and drain metal from the diffusion edge
SPINE = 2400  # source and drain collectors, met2 to met4, sized for 7 mA
GATE_SPINE = 700
CLEAR = 400  # spine to spine, and gate spine to diffusion

DEVICE_FINGERS = {"M1": 128, "M2": 88}

# INTERSTAGE SHUNT AND TRIM BANK (nm)
# spice/lna_core.spice carries the same sizes. The fixed MIM sets the shunt arm at TRIM = 100,
# slice k is 2^k LSB, and each switch keeps its slice's Q over 20 at 2.44 GHz.
FIXED_CAP = (5700, 5700)  # width, height; about 69 fF, S11 within -10 dB at TRIM = 000 fast and hot
SLICES = [  # MIM width, MIM height, switch fingers
    (2000, 4030, 4),  # 1 LSB, about 15 fF at tt
    (3720, 4550, 8),
    (7160, 4850, 16),
]
SWITCH_FINGER = 2000  # Q over 30 at tt with 1.62 V on the gate, off capacitance about 0.24 of the MIM

# RING AND CAPACITORS
RING = 600
BOTTOM = 2000  # ring to the first diffusion row
CAP_PLATE = 140  # met3 beyond capm
CAP_CLEAR = 1600  # capm to met3 of another net
SWITCH_BOTTOM = 1100  # switch diffusion above the ring's lower side
SLICE_BOTTOM = 5000  # capm above the switch's gate bar and via2


# GATE RESISTANCE
# Typical values of the kit's Magic technology, extract section: ohm per square and ohm per cut
POLY_SHEET = 48.2
LICON_POLY = 152.0
MCON_CUT_OHM = 9.3
MET1_SHEET = 0.125


def gate_resistance(fingers):
    """Gate resistance in ohm of one device as transistor() draws it, seen from its gate port in the
    middle of the met1 spine. Extraction gives capacitance only and the kit's model has rgatemod = 0,
    so no bench would see it otherwise. Each row's channel draws an equal share of the gate current,
    and the result is the dissipated power over the square of the current."""
    per_row = fingers // ROWS
    x0 = SPINE + CLEAR + GATE_SPINE + CLEAR
    x1 = x0 + per_row * PITCH + CONTACTED

    # FINGER
    # 140 nm of poly from each bar to the diffusion, then the channel fed from both ends
    extension = POLY_SHEET * (GAP // 2 - 135) / LENGTH
    channel = POLY_SHEET * FINGER / LENGTH
    half_row = (extension + channel / 6) / per_row

    # BAR
    # licon, mcon and the met1 bar in series, the bar fed from the spine at one end
    corners, extent = cut_array(*LICON_CUT, x0 - 120, -85, x1 + 120, 85)
    licon = LICON_POLY / len(corners)
    mcon = MCON_CUT_OHM / len(cut_array(*MCON_CUT, extent[0] - 80, -85, extent[2] + 80, 85)[0])
    bar_metal = MET1_SHEET * (extent[2] + 80 - SPINE - CLEAR - GATE_SPINE) / 740 / 3
    feed = licon + mcon + bar_metal

    # NODES
    # spine points at the five bars (0 to 4), the port at bar 2; then the five bars; then the four rows
    bars, rows = ROWS + 1, ROWS
    count = 2 * bars + rows
    conductance = np.zeros((count, count))

    def resistor(a, b, ohm):
        for i, j in ((a, b), (b, a)):
            conductance[i, i] += 1 / ohm
            conductance[i, j] -= 1 / ohm

    spine_segment = MET1_SHEET * ROW / GATE_SPINE
    for bar in range(bars):
        if bar < bars - 1:
            resistor(bar, bar + 1, spine_segment)
        resistor(bar, bars + bar, feed)
    for row in range(rows):
        resistor(2 * bars + row, bars + row, half_row)
        resistor(2 * bars + row, bars + row + 1, half_row)

    # SOLVE
    port = bars // 2
    kept = [node for node in range(count) if node != port]
    current = np.zeros(count)
    current[2 * bars:] = 1 / rows
    voltage = np.linalg.solve(conductance[np.ix_(kept, kept)], current[kept])
    return float(current[kept] @ voltage)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, cut, x0, y0, x1, y1):
    size, _ = cut
    corners, extent = cut_array(*cut, x0, y0, x1, y1)
    for x, y in corners:
        box(cell, layer, x, y, x + size, y + size)
    return extent


def port(cell, layer, name, x0, y0, x1, y1):
    box(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=layer[0], texttype=TEXT))


def transistor(cell, left, fingers, source, gate, drain):
    """Draws a device from its source spine on the left, through its gate spine and ROWS rows of
    fingers, to its drain spine on the right. Returns the drain spine and the top of the metal."""
    source_spine = (left, left + SPINE)
    gate_spine = (source_spine[1] + CLEAR, source_spine[1] + CLEAR + GATE_SPINE)
    x0 = gate_spine[1] + CLEAR
    x1 = x0 + fingers * PITCH + CONTACTED
    drain_spine = (x1 + CLEAR + 60, x1 + CLEAR + 60 + SPINE)
    y0 = BOTTOM
    top = y0 + (ROWS - 1) * ROW + FINGER

    # ROWS
    for row in range(ROWS):
        bottom = y0 + row * ROW
        box(cell, DIFF, x0, bottom, x1, bottom + FINGER)
        for finger in range(fingers):
            poly = x0 + CONTACTED + finger * PITCH
            box(cell, POLY, poly, bottom - 410, poly + LENGTH, bottom + FINGER + 410)

        # Source metal covers only the upper half of its finger and drain metal only the lower
        # half, so that they never run side by side, and both stop short of the gate bars.
        # Local interconnect carries the rest of the finger.
        upper = (bottom + FINGER // 2 + 100, bottom + FINGER - SETBACK)
        lower = (bottom + SETBACK, bottom + FINGER // 2 - 100)
        for region in range(fingers + 1):
            centre = x0 + region * PITCH + CONTACTED // 2
            low, high = upper if region % 2 == 0 else lower
            contacts = cuts(cell, LICON, LICON_CUT, centre - 85, bottom + 60, centre + 85, bottom + FINGER - 60)
            box(cell, LI, centre - 85, contacts[1] - 80, centre + 85, contacts[3] + 80)
            cuts(cell, MCON, MCON_CUT, centre - 85, low + 60, centre + 85, high - 60)
            box(cell, MET1, centre - 130, low, centre + 130, high)
            cuts(cell, VIA1, VIA1_CUT, centre - 75, low + 85, centre + 75, high - 85)

        # STRAPS
        # A row carries a quarter of up to 7 mA. met2 alone takes about 0.65 mA/um, so met3
        # (1.5 mA/um) doubles each strap over the part nearer its spine, where the current has
        # gathered. The met3 of source and drain then meet only in the middle of the row.
        last_source = x0 + fingers // 2 * 2 * PITCH + CONTACTED // 2 + 130
        first_drain = x0 + PITCH + CONTACTED // 2 - 130
        halfway = (x0 + x1) // 2
        share = (x1 - x0) // 20 // 5 * 5
        box(cell, MET2, source_spine[0], upper[0], last_source, upper[1])
        box(cell, MET2, first_drain, lower[0], drain_spine[1], lower[1])
        box(cell, MET3, source_spine[0], upper[0] + 50, halfway + share, upper[1])
        box(cell, MET3, halfway - share, lower[0], drain_spine[1], lower[1] - 50)
        cuts(cell, VIA2, VIA2_CUT, source_spine[1] + 285, upper[0] + 135, halfway + share - 85, upper[1] - 85)
        cuts(cell, VIA2, VIA2_CUT, halfway - share + 85, lower[0] + 85, drain_spine[0] - 285, lower[1] - 135)

    # GATE BARS
    for bar in range(ROWS + 1):
        centre = y0 + bar * ROW - GAP // 2
        box(cell, POLY, x0 - 200, centre - 135, x1 + 200, centre + 135)
        contacts = cuts(cell, LICON, LICON_CUT, x0 - 120, centre - 85, x1 + 120, centre + 85)
        box(cell, NPC, contacts[0] - 100, centre - 185, contacts[2] + 100, centre + 185)
        box(cell, LI, contacts[0] - 80, centre - 85, contacts[2] + 80, centre + 85)
        cuts(cell, MCON, MCON_CUT, contacts[0] - 80, centre - 85, contacts[2] + 80, centre + 85)
        box(cell, MET1, gate_spine[0], centre - 370, contacts[2] + 80, centre + 370)

    # SPINES
    low, high = y0 - GAP // 2 - 370, top + GAP // 2 + 370
    box(cell, MET1, gate_spine[0], low, gate_spine[1], high)
    for spine in (source_spine, drain_spine):
        for layer in (MET2, MET3, MET4):
            box(cell, layer, spine[0], low, spine[1], high)
        cuts(cell, VIA2, VIA2_CUT, spine[0] + 85, low + 85, spine[1] - 85, high - 85)
        cuts(cell, VIA3, VIA3_CUT, spine[0] + 90, low + 90, spine[1] - 90, high - 90)
    box(cell, NSDM, x0 - 125, y0 - 125, x1 + 125, top + 125)

    middle = (low + high) // 2
    port(cell, MET1, gate, gate_spine[0], middle - 500, gate_spine[1], middle + 500)
    port(cell, MET4, source, source_spine[0], middle - 500, source_spine[1], middle + 500)
    if drain:
        port(cell, MET4, drain, drain_spine[0], middle - 500, drain_spine[1], middle + 500)
    return drain_spine, high


def capacitor(cell, x0, drain_spine):
    """Draws the fixed MIM beside the M1 drain spine, with its top plate (met4) on D1 and its bottom
    plate (met3) taken down to the ring. Returns its right edge."""
    width, height = FIXED_CAP
    middle = BOTTOM + ((ROWS - 1) * ROW + FINGER) // 2
    y0 = middle - height // 2
    x1, y1 = x0 + width, y0 + height
    box(cell, CAPM, x0, y0, x1, y1)
    box(cell, MET3, x0 - CAP_PLATE, 800, x1 + CAP_PLATE, y1 + CAP_PLATE)
    cuts(cell, VIA3, VIA3_CUT, x0 + 200, y0 + 200, x1 - 200, y1 - 200)
    box(cell, MET4, x0 + 60, y0 + 60, x1 - 60, y1 - 60)

    # BOTTOM PLATE TO RING
    box(cell, MET2, x0 - CAP_PLATE, 0, x1 + CAP_PLATE, 1500)
    cuts(cell, VIA1, VIA1_CUT, x0, 85, x1, RING - 85)
    cuts(cell, VIA2, VIA2_CUT, x0, 900, x1, 1400)

    # TOP PLATE TO D1
    low, high = middle - 2000, middle + 2000
    box(cell, MET4, drain_spine[0], low, x0 + 600, high)
    port(cell, MET4, "D1", drain_spine[0], low, drain_spine[1], high)
    return x1 + CAP_PLATE


def switch(cell, x0, fingers, gate):
    """Draws a trim switch on one row of fingers above the ring's lower side, drains between source
    fingers. Sources run down into the ring, the gate bar on top is the gate's port, and the drains
    meet on a met2 strap. Returns the strap's window for the via2 to the slice."""
    y0, y1 = SWITCH_BOTTOM, SWITCH_BOTTOM + SWITCH_FINGER
    x1 = x0 + fingers * PITCH + CONTACTED
    box(cell, DIFF, x0, y0, x1, y1)
    box(cell, NSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    for finger in range(fingers):
        poly = x0 + CONTACTED + finger * PITCH
        box(cell, POLY, poly, y0 - 130, poly + LENGTH, y1 + 410)

    # SOURCES AND DRAINS
    # Drain metal stays on the upper part of the row and source metal on the lower part, to keep
    # the off capacitance low.
    drain_metal = (y1 - 1300, y1 - 400)
    for region in range(fingers + 1):
        centre = x0 + region * PITCH + CONTACTED // 2
        contacts = cuts(cell, LICON, LICON_CUT, centre - 85, y0 + 60, centre + 85, y1 - 60)
        box(cell, LI, centre - 85, contacts[1] - 80, centre + 85, contacts[3] + 80)
        if region % 2 == 0:
            cuts(cell, MCON, MCON_CUT, centre - 85, contacts[1], centre + 85, drain_metal[0] - 260)
            box(cell, MET1, centre - 130, RING // 2, centre + 130, drain_metal[0] - 200)
        else:
            cuts(cell, MCON, MCON_CUT, centre - 85, drain_metal[0] + 60, centre + 85, drain_metal[1] - 60)
            box(cell, MET1, centre - 130, drain_metal[0], centre + 130, drain_metal[1])
            cuts(cell, VIA1, VIA1_CUT, centre - 75, drain_metal[0] + 85, centre + 75, drain_metal[1] - 85)
    strap = (x0 + PITCH + CONTACTED // 2 - 130, drain_metal[0], x1 - PITCH - CONTACTED // 2 + 130, drain_metal[1])
    box(cell, MET2, *strap)

    # GATE BAR
    centre = y1 + GAP // 2
    box(cell, POLY, x0 - 200, centre - 135, x1 + 200, centre + 135)
    contacts = cuts(cell, LICON, LICON_CUT, x0 - 120, centre - 85, x1 + 120, centre + 85)
    box(cell, NPC, contacts[0] - 100, centre - 185, contacts[2] + 100, centre + 185)
    box(cell, LI, contacts[0] - 80, centre - 85, contacts[2] + 80, centre + 85)
    cuts(cell, MCON, MCON_CUT, contacts[0] - 80, centre - 85, contacts[2] + 80, centre + 85)
    box(cell, MET1, contacts[0] - 140, centre - 370, contacts[2] + 140, centre + 370)
    port(cell, MET1, gate, contacts[0] - 140, centre - 370, contacts[2] + 140, centre + 370)
    return strap


def bank(cell, x0, fixed_right):
    """Draws the trim slices from the largest, next to the fixed MIM, each over its own switch.
    The top plates join the fixed MIM's on met4, and each bottom plate (met3) reaches down to its
    switch's drain strap. Returns the right edge."""
    bridge_top = SLICE_BOTTOM + min(height for _, height, _ in SLICES) - 60
    left = x0
    for bit in reversed(range(len(SLICES))):
        width, height, fingers = SLICES[bit]
        column = max(width, fingers * PITCH + CONTACTED)
        capm_left = left + (column - width) // 2
        capm = (capm_left, SLICE_BOTTOM, capm_left + width, SLICE_BOTTOM + height)
        box(cell, CAPM, *capm)
        cuts(cell, VIA3, VIA3_CUT, capm[0] + 200, capm[1] + 200, capm[2] - 200, capm[3] - 200)
        box(cell, MET4, capm[0] + 60, capm[1] + 60, capm[2] - 60, capm[3] - 60)
        box(cell, MET3, capm[0] - CAP_PLATE, capm[1] - CAP_PLATE, capm[2] + CAP_PLATE, capm[3] + CAP_PLATE)

        # SWITCH
        strap = switch(cell, left + (column - fingers * PITCH - CONTACTED) // 2, fingers, f"TRIM{bit}")
        box(cell, MET3, strap[0], strap[1], strap[2], capm[1])
        cuts(cell, VIA2, VIA2_CUT, strap[0] + 85, strap[1] + 85, strap[2] - 85, strap[3] - 85)
        left += column + CAP_CLEAR

    # TOP PLATES TO D1
    box(cell, MET4, fixed_right - CAP_PLATE - 600, SLICE_BOTTOM + 60, left - CAP_CLEAR - 60, bridge_top)
    return left - CAP_CLEAR + CAP_PLATE


def ring(cell, width, height):
    sides = [(0, 0, width, RING), (0, height - RING, width, height),
             (0, 0, RING, height), (width - RING, 0, width, height)]
    for x0, y0, x1, y1 in sides:
        for layer in (TAP, LI, MET1):
            box(cell, layer, x0, y0, x1, y1)
        box(cell, PSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)

    # The upright sides leave out the corners, where the lying sides already hold cuts.
    for x0, y0, x1, y1 in sides[:2]:
        cuts(cell, LICON, LICON_CUT, x0 + 60, y0 + 60, x1 - 60, y1 - 60)
        cuts(cell, MCON, MCON_CUT, x0 + 60, y0 + 60, x1 - 60, y1 - 60)
    for x0, y0, x1, y1 in sides[2:]:
        cuts(cell, LICON, LICON_CUT, x0 + 60, RING + 300, x1 - 60, height - RING - 300)
        cuts(cell, MCON, MCON_CUT, x0 + 60, RING + 300, x1 - 60, height - RING - 300)
    port(cell, MET1, "VSS", 0, 0, width, RING)


def lna_core():
    cell = gdstk.Cell("lna_core")
    d1, _ = transistor(cell, RING + 800, DEVICE_FINGERS["M1"] // ROWS, "S", "G", None)
    fixed = capacitor(cell, d1[1] + CAP_CLEAR, d1)
    right = bank(cell, fixed - CAP_PLATE + CAP_CLEAR, fixed)
    d2, top = transistor(cell, right + 1400, DEVICE_FINGERS["M2"] // ROWS, "S2", "VCAS", "D2")
    ring(cell, d2[1] + 800 + RING, top + 400 + RING)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Writes the lna_core layout.")
    parser.add_argument("gds", nargs="?", default="build/gds/lna_core.gds")
    parser.add_argument("--gate-resistance", action="store_true", help="print the estimates and stop")
    args = parser.parse_args()
    if args.gate_resistance:
        for name, fingers in DEVICE_FINGERS.items():
            print(f"{name} = {gate_resistance(fingers):.3f} ohm")
        return
    path = Path(args.gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    library.add(lna_core())
    library.write_gds(path)


if __name__ == "__main__":
    main()
