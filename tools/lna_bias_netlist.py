#!/usr/bin/env python3
import argparse
from pathlib import Path

SIZES = dict(reference_units=5, base_units=10, base_length=2.5, unit_width=1.0, unit_length=2.5,
             tail_units=26, tail_width=2.0, tail_length=5.0, tail_feed_units=13,
             tail_feed_diode_width=20.0, tail_feed_out_width=40.0, feed_width=5.0, sum_width=20.0,
             out_finger_width=7.0, pmos_length=1.5, feed_diode_width=7.5, feed_out_width=60.0, cascode_top_width=16.0,
             cascode_bottom_width=2.0, cascode_bottom_length=0.8, header_width=50.0, replica_cascode_width=11.0,
             dac_cascode_width=10.0, dac_cascode_length=0.5, pmos_cascode_length=1.0,
             pmos_bias_width=1.0, pmos_bias_length=8.0, sink_width=16.0, sink_length=1.0)

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
          "plvt": "sky130_fd_pr__pfet_01v8_lvt", "phvt": "sky130_fd_pr__pfet_01v8_hvt"}

SWITCHES = {0: (0.5, 1), 1: (1, 1), 2: (2, 1), 3: (4, 2), 4: (8, 4)}  # width, fingers


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def junctions(width, fingers):
    """Drain and source areas and perimeters of one finger, with shared diffusion between fingers."""
    finger = width / fingers
    if fingers == 1:
        drains = sources = 1
    else:
        drains = (fingers + 1) // 2 if fingers % 2 else fingers // 2
        sources = fingers + 1 - drains
    return (number(drains * finger * 0.29 / fingers), number(sources * finger * 0.29 / fingers),
            number(drains * 2 * (finger + 0.29) / fingers), number(sources * 2 * (finger + 0.29) / fingers))


class Netlist:
    def __init__(self):
        self.lines = []

    def section(self, title):
        if self.lines:
            self.lines.append("")
        self.lines.append(f"* {title}")

    def comment(self, text):
        self.lines.append(f"* {text}")

    def fet(self, name, drain, gate, source, body, kind, width, length, fingers=1, units=1, note=None):
        # Fingers and units are both written as one finger with m, which multiplies the current,
        # and the kit's mult, which scales the mismatch draw. The kit scales its corner threshold
        # shift with the instance width, so a summed width with nf would not be the drawn device.
        drain_area, source_area, drain_perimeter, source_perimeter = junctions(width, fingers)
        count = fingers * units
        if note:
            self.comment(note)
        unit_text = f" m={count} mult={count}" if count > 1 else ""
        self.lines.append(f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} w={number(width / fingers)} "
                          f"l={number(length)}{unit_text} ad={drain_area} as={source_area} "
                          f"pd={drain_perimeter} ps={source_perimeter}")


def build(sizes):
    net = Netlist()
    net.comment("Written by tools/lna_bias_netlist.py; change the sizes there.")
    net.lines.append(".subckt lna_bias IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN VB VCAS "
                     "ITAIL_OUT ITAIL_REF VDD VSS")
    unit_width, unit_length = sizes["unit_width"], sizes["unit_length"]

    net.section("ENABLE")
    net.fet("MENN", "EN_B", "EN", "VSS", "VSS", "n", 1, 0.15)
    net.fet("MENP", "EN_B", "EN", "VDD", "VDD", "p", 2, 0.15)
    net.fet("MHEAD", "VDD_SWITCHED", "EN_B", "VDD", "VDD", "phvt", sizes["header_width"], 0.15, fingers=5,
            note="hvt header, because the lvt mirrors leak up to 1 nA/um at ff_hot")

    net.section("POWER-DOWN CLAMPS")
    net.fet("MOFFIREF", "IREF", "EN_B", "VSS", "VSS", "n", 1, 0.15)
    net.fet("MOFFVB", "VB", "EN_B", "VSS", "VSS", "n", 2, 0.15)
    net.fet("MOFFVCAS", "VCAS", "EN_B", "VSS", "VSS", "n", 4, 0.15)
    net.fet("MOFFSUM", "SUM", "EN", "VDD", "VDD", "phvt", 1, 0.15)
    net.fet("MOFFFEED", "FEED", "EN", "VDD", "VDD", "phvt", 1, 0.15)
    net.fet("MOFFTFEED", "TAIL_FEED", "EN", "VDD", "VDD", "phvt", 1, 0.15)
    net.fet("MOFFVTAIL", "VTAIL", "EN_B", "VSS", "VSS", "n", 1, 0.15)
    net.fet("MOFFVPC", "VPC", "EN_B", "VSS", "VSS", "n", 1, 0.15)

    net.section("REFERENCE")
    net.comment("The reference, the base and the DAC legs are all built from one 1 um unit,")
    net.comment("because the current of a 1 um device against a wide one moves by 15% over the corners.")
    net.comment("Each group of parallel units is one instance here, and one device a unit in the layout.")
    net.fet("MREF", "IREF", "IREF", "VSS", "VSS", "n", unit_width, unit_length, units=sizes["reference_units"])

    net.section("DAC BASE")
    net.fet("MBASE", "LEG_BASE", "IREF", "VSS", "VSS", "n", unit_width, sizes["base_length"], units=sizes["base_units"])
    net.fet("MSWBASE", "SUMN", "EN", "LEG_BASE", "VSS", "n", 8, 0.15, fingers=4)

    for bit, weight in enumerate([1, 2, 4, 8, 16]):
        net.section(f"DAC BIT {bit}")
        if bit == 0:
            net.comment("2.5 um2 a unit for 1.9% sigma, 0.11 LSB sigma at the major carry")
        net.fet(f"MU{bit}", f"LEG{bit}", "IREF", "VSS", "VSS", "n", unit_width, unit_length, units=weight)
        width, fingers = SWITCHES[bit]
        net.fet(f"MSW{bit}", "SUMN", f"CODE{bit}", f"LEG{bit}", "VSS", "n", width, 0.15, fingers=fingers)

    net.section("DAC HALF LSB")
    net.comment("two units in series for about half a unit's current")
    net.fet("MUHALF0", "HALF_MID", "IREF", "VSS", "VSS", "n", unit_width, unit_length)
    net.fet("MUHALF1", "LEG_HALF", "IREF", "HALF_MID", "VSS", "n", unit_width, unit_length)
    net.fet("MSWHALF", "SUMN", "HALF", "LEG_HALF", "VSS", "n", 0.42, 0.15)

    net.section("DAC CASCODE")
    net.fet("MNCAS", "SUM", "VCAS", "SUMN", "VSS", "n", sizes["dac_cascode_width"], sizes["dac_cascode_length"],
            fingers=2, note="holds the units' drains off VDD, which SUM follows")

    net.section("PMOS MIRROR")
    net.fet("MPSUM", "SUMP", "SUM", "VDD_SWITCHED", "VDD", "plvt", sizes["sum_width"], sizes["pmos_length"], fingers=2,
            note="lvt for headroom over VB at ss_cold, the output to diode ratio scales I0 and I_LSB")
    net.fet("MPOUT", "OUTP", "SUM", "VDD_SWITCHED", "VDD", "plvt", 5 * sizes["out_finger_width"], sizes["pmos_length"],
            fingers=5, note="one finger more than the replica takes, for the current that MSINK pulls from VB")
    net.fet("MPSINK", "SINK", "SUM", "VDD_SWITCHED", "VDD", "plvt", sizes["out_finger_width"], sizes["pmos_length"])
    net.fet("MPSUMC", "SUM", "VPC", "SUMP", "VDD", "plvt", sizes["sum_width"], sizes["pmos_cascode_length"], fingers=2,
            note="cascodes from VPC keep both mirror devices about 0.5 V under VDD at any supply")
    net.fet("MPOUTC", "VB", "VPC", "OUTP", "VDD", "plvt", 4 * sizes["out_finger_width"], sizes["pmos_cascode_length"],
            fingers=4, note="wide, so that OUTP sits low enough for the replica to track M2")

    net.section("VB SINK")
    net.comment("A copy of one mirror finger, sunk at VB, discharges VB as fast as the old replica diode did.")
    net.fet("MSINKD", "SINK", "SINK", "VSS", "VSS", "n", sizes["sink_width"], sizes["sink_length"], fingers=4)
    net.fet("MSINK", "VB", "SINK", "VSS", "VSS", "n", sizes["sink_width"], sizes["sink_length"], fingers=4)

    net.section("PMOS CASCODE BIAS")
    net.fet("MVPC", "VPC", "IREF", "VSS", "VSS", "n", unit_width, unit_length)
    net.fet("MPVPC", "VPC", "VPC", "VDD_SWITCHED", "VDD", "plvt", sizes["pmos_bias_width"], sizes["pmos_bias_length"],
            note="long diode, about 0.5 V across the mirror devices at tt")

    net.section("REPLICA")
    net.fet("MR1", "REPLICA_MID", "VB", "VSS", "VSS", "n", 16, 0.15, fingers=4, note="M1 and M2 over 32")
    net.fet("MR2", "OUTP", "VCAS", "REPLICA_MID", "VSS", "n", sizes["replica_cascode_width"], 0.15, fingers=3,
            note="drain near VDD like M2's, so that D1 and REPLICA_MID move alike with the supply")

    net.section("CASCODE BIAS")
    net.fet("MFEED", "FEED", "IREF", "VSS", "VSS", "n", sizes["feed_width"], unit_length)
    net.fet("MPFEED", "FEED", "FEED", "VDD_SWITCHED", "VDD", "plvt", sizes["feed_diode_width"], sizes["pmos_length"])
    net.fet("MPCAS", "VCAS", "FEED", "VDD_SWITCHED", "VDD", "plvt", sizes["feed_out_width"], sizes["pmos_length"],
            fingers=4, note="100 uA brings 3.5 pF to 1.25 V in 45 ns")
    net.fet("MCTOP", "VCAS", "VCAS", "CASCODE_MID", "VSS", "n", sizes["cascode_top_width"], 0.15, fingers=4,
            note="M2 fingers and density at code 0 over a triode device at about 0.45 V")
    net.fet("MCBOT", "CASCODE_MID", "VCAS", "VSS", "VSS", "n", sizes["cascode_bottom_width"],
            sizes["cascode_bottom_length"])

    net.section("DETECTOR TAIL BIAS")
    net.comment("The tails have a gate of their own, so that their 520 um2 does not slow IREF at wake-up.")
    net.fet("MFEEDT", "TAIL_FEED", "IREF", "VSS", "VSS", "n", unit_width * sizes["tail_feed_units"], unit_length,
            fingers=sizes["tail_feed_units"],
            note="13 fingers of the unit's size, 26 uA, so that TAIL_FEED and VTAIL slew in well under the two wait cycles")
    net.fet("MPTFEED", "TAIL_FEED", "TAIL_FEED", "VDD_SWITCHED", "VDD", "plvt", sizes["tail_feed_diode_width"],
            sizes["pmos_length"], fingers=2, note="1:2, 52 uA into the diode, the current of one tail")
    net.fet("MPTAIL", "VTAIL", "TAIL_FEED", "VDD_SWITCHED", "VDD", "plvt", sizes["tail_feed_out_width"],
            sizes["pmos_length"], fingers=4)
    net.fet("MTDIODE", "VTAIL", "VTAIL", "VSS", "VSS", "n", sizes["tail_width"], sizes["tail_length"],
            units=sizes["tail_units"], note="a copy of one tail, so each tail carries the diode's current at any corner")

    net.section("DETECTOR TAILS")
    net.comment("26 units of 2 x 5 um, 260 um2 a tail: 0.3% ratio sigma against 0.6% for")
    net.comment("65 um2 tails. The unit has the reference unit's W/L for the same 0.3 V of saturation headroom.")
    for side in ("OUT", "REF"):
        net.fet(f"MT{side}", f"ITAIL_{side}", "VTAIL", f"TAIL_{side}_SOURCE", "VSS", "n",
                sizes["tail_width"], sizes["tail_length"], units=sizes["tail_units"])
    net.fet("MSWTOUT", "TAIL_OUT_SOURCE", "DET_EN", "VSS", "VSS", "n", 10, 0.15, fingers=2)
    net.fet("MSWTREF", "TAIL_REF_SOURCE", "DET_EN", "VSS", "VSS", "n", 10, 0.15, fingers=2)

    net.lines += ["", ".ends lna_bias"]
    return "\n".join(net.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write spice/lna_bias.spice from the sizes above.")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "spice" / "lna_bias.spice"))
    args = parser.parse_args()
    Path(args.out).write_text(build(SIZES))


if __name__ == "__main__":
    main()
