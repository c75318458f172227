import math
from dataclasses import dataclass, field, replace

import numpy as np

from kuro.measure import BOLTZMANN, T0

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
Q_DESIGN = 10
CODES = 32
TARGET_DB = 14.0
TONE_DBM = -25.0          # loopback tone at RFIN during the search
CASCODE_SATURATION = 0.1  # V, drain-source voltage that M2 keeps at the bottom of the D2 swing
REFERENCE_EMF = 0.1782    # V peak at CALREF, behind 50 ohm and with 50 ohm to VSS
SHORT_SIEMENS = 1e6
TRIM_SLICES = 3
TRIM_CODES = 2 ** TRIM_SLICES

# The design's inductors, kept here and not read from spice/kuro.spice, so that a slip
# in the netlist shows up as a gain error against the transistors. Their Q is a parameter.
INDUCTORS = {"L_B": 7.0e-9, "L_E": 0.68e-9, "L_M": 3.0e-9, "L_C": 7.0e-9}

# node order of the passive block bench
PASSIVE_NODES = ("X", "G", "VB", "VCAS", "D2", "RFOUT", "TAP", "DET")


class ModelError(ValueError):
    """An input of the model is missing or cannot be used."""


def series_resistance(inductance, q):
    return OMEGA * inductance / q


def inductor(name, q):
    value = INDUCTORS[name]
    return 1j * OMEGA * value + series_resistance(value, q)


def finite(value, what):
    if not np.all(np.isfinite(value)):
        raise ModelError(f"{what} is not a finite number")
    return value


# ELEMENTS

@dataclass(frozen=True)
class Shunt:
    """A conductance and a capacitance in parallel."""
    g: float
    c: float

    @classmethod
    def from_admittance(cls, y):
        return cls(float(np.real(y)), float(np.imag(y)) / OMEGA)

    def admittance(self):
        return self.g + 1j * OMEGA * self.c


# ngspice's names for the operating point of a BSIM4 instance; c_xy is dQx/dVy
OPERATING_POINT = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css",
                   "capbd", "capbs")
CARD = ("cgso", "cgdo", "cgbo", "cf", "dlc", "dwc")
DIFFUSION = ("rsh", "nrs", "nrd")   # sheet resistance of the card, squares of the instance


@dataclass(frozen=True)
class Overlap:
    """Gate overlap and fringe capacitances, the model card's per-metre values times the device's size."""
    gs: float
    gd: float
    gb: float

    @classmethod
    def from_card(cls, card, width, length, fingers):
        """width and length of one finger, as the instance gives them; fingers is its m."""
        missing = [name for name in CARD if name not in card]
        if missing:
            raise ModelError(f"the model card has no {', '.join(missing)}")
        finite(np.array([card[name] for name in CARD] + [width, length, fingers]), "a model card value")
        width_cv = (width - 2 * card["dwc"]) * fingers
        length_cv = (length - 2 * card["dlc"]) * fingers
        return cls((card["cgso"] + card["cf"]) * width_cv, (card["cgdo"] + card["cf"]) * width_cv,
                   card["cgbo"] * length_cv)


@dataclass(frozen=True)
class Device:
    """One transistor at its operating point, body at VSS.

    The charge derivatives are BSIM4's intrinsic ones as ngspice reports them (c_xy = dQx/dVy,
    so cgs and cgd are negative). BSIM4 adds the overlaps and the junctions apart when it loads
    its matrix, and so does matrix() here.
    """
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdg: float
    cdd: float
    cds: float
    csg: float
    csd: float
    css: float
    capbd: float    # drain junction
    capbs: float    # source junction
    overlap: Overlap
    r_source: float = 0.0   # diffusion resistance outside the intrinsic source, ohm
    r_drain: float = 0.0
    noise: float = 0.0      # drain current noise with gate and source held, A^2/Hz

    @classmethod
    def from_operating_point(cls, values, overlap, diffusion=(0.0, 0.0), noise=0.0):
        """values by ngspice's names (OPERATING_POINT), in S and F; diffusion is the source
        and drain resistance from diffusion_resistance."""
        missing = [name for name in OPERATING_POINT if name not in values]
        if missing:
            raise ModelError(f"the operating point has no {', '.join(missing)}")
        numbers = [float(values[name]) for name in OPERATING_POINT]
        finite(np.array(numbers + list(diffusion) + [noise]), "an operating-point value")
        if numbers[0] <= 0:
            raise ModelError(f"gm of {numbers[0]:g} S is not positive")
        if min(diffusion) < 0:
            raise ModelError(f"diffusion resistances {diffusion} ohm")
        return cls(*numbers, overlap=overlap, r_source=float(diffusion[0]), r_drain=float(diffusion[1]),
                   noise=float(noise))

    # BRANCH CAPACITANCES
    @property
    def c_gs(self):
        return -self.cgs + self.overlap.gs

    @property
    def c_gd(self):
        return -self.cgd + self.overlap.gd

    @property
    def c_gb(self):
        return self.cgg + self.cgs + self.cgd + self.overlap.gb

    @property
    def c_m(self):
        """Transcapacitance: the drain current lags by (gm - j w c_m) vgs."""
        return self.cgd - self.cdg

    @property
    def c_db(self):
        """Drain to VSS: the junction and the intrinsic drain-body part."""
        return self.capbd - (self.cdg + self.cdd + self.cds)

    def matrix(self):
        """Nodal admittance, rows and columns in the order gate, source, drain, with the
        diffusion resistances folded in."""
        matrix = self.intrinsic_matrix()
        for terminal, resistance in ((SOURCE, self.r_source), (DRAIN, self.r_drain)):
            if resistance > 0:
                outer = np.zeros((4, 4), dtype=complex)
                outer[:3, :3] = matrix
                outer[np.ix_([terminal, 3], [terminal, 3])] += np.array([[1, -1], [-1, 1]]) / resistance
                # the charges and the channel sit on the inner node, so swap it in before folding the outer one
                order = [0, 1, 2, 3]
                order[terminal], order[3] = 3, terminal
                matrix = fold(outer[np.ix_(order, order)], 3, 0.0)
        return matrix

    def intrinsic_matrix(self):
        """Nodal admittance inside the diffusion resistances, rows and columns gate, source, drain."""
        ov = self.overlap
        capacitance = np.array([
            [self.cgg + ov.gs + ov.gd + ov.gb, self.cgs - ov.gs, self.cgd - ov.gd],
            [self.csg - ov.gs, self.css + ov.gs + self.capbs, self.csd],
            [self.cdg - ov.gd, self.cds, self.cdd + ov.gd + self.capbd],
        ])
        through = self.gm + self.gds + self.gmb
        conductance = np.array([
            [0, 0, 0],
            [-self.gm, through, -self.gds],
            [self.gm, -through, self.gds],
        ])
        return conductance + 1j * OMEGA * capacitance


GATE, SOURCE, DRAIN = 0, 1, 2


def diffusion_resistance(card, fingers):
    """Source and drain diffusion resistances, rsh times the squares, of parallel fingers."""
    missing = [name for name in DIFFUSION if card.get(name) is None]
    if missing:
        raise ModelError(f"no {', '.join(missing)} for the diffusion resistance")
    finite(np.array([card[name] for name in DIFFUSION] + [fingers]), "a diffusion value")
    return card["rsh"] * card["nrs"] / fingers, card["rsh"] * card["nrd"] / fingers


@dataclass(frozen=True)
class Core:
    """What lna_core adds around M1 and M2, its wiring capacitors and C_M, and what kuro_analog
    puts around the core, the gate resistors and the wire loads between the blocks.

    wiring maps a pair of port names (VSS for ground) to farads. gate_m1 sits between the G
    net and the core's G port, gate_m2 between the VCAS net and the core's VCAS port. loads maps
    a net of kuro_analog (G, S, D1, S2, D2, RFOUT_TAP) to its capacitance to VSS.
    """
    wiring: dict
    c_m: Shunt
    gate_m1: float
    gate_m2: float
    loads: dict = field(default_factory=dict)

    def load(self, net):
        return 1j * OMEGA * self.loads.get(net, 0.0)

    def conductance(self, resistance):
        # A gate resistor of zero is a short, kept as a node with a large conductance.
        if not resistance >= 0:
            raise ModelError(f"a gate resistance of {resistance!r} ohm")
        return 1 / resistance if resistance > 0 else SHORT_SIEMENS

    def between(self, a, b):
        return sum(value for pair, value in self.wiring.items() if set(pair) == {a, b})

    def wiring_matrix(self, nodes):
        """Nodal admittance of the wiring among nodes, with wiring to VSS on the diagonal."""
        jw = 1j * OMEGA
        matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
        for k, a in enumerate(nodes):
            matrix[k, k] += jw * self.between(a, "VSS")
            for j, b in enumerate(nodes):
                if j != k:
                    y = jw * self.between(a, b)
                    matrix[k, k] += y
                    matrix[k, j] -= y
        return matrix


@dataclass(frozen=True)
class Trim:
    """The interstage shunt from D1 to VSS at every TRIM code, and the MIMs that make it.

    shunts holds the whole shunt part at codes 0 to 7. fixed is the fixed MIM alone and mims
    each slice's MIM alone. slices holds each slice (its MIM, its switch and the wiring on the
    switch node) with the switch off and then on.
    """
    shunts: tuple
    fixed: Shunt
    mims: tuple
    slices: tuple

    def __post_init__(self):
        if len(self.shunts) != TRIM_CODES or len(self.mims) != TRIM_SLICES or len(self.slices) != TRIM_SLICES:
            raise ModelError(f"{len(self.shunts)} trim codes, {len(self.mims)} slice MIMs and {len(self.slices)} "
                             f"slices, expected {TRIM_CODES}, {TRIM_SLICES} and {TRIM_SLICES}")
        if any(len(pair) != 2 for pair in self.slices):
            raise ModelError("each slice needs its switch off and on")
        values = [self.fixed, *self.shunts, *self.mims, *(state for pair in self.slices for state in pair)]
        finite(np.array([[shunt.g, shunt.c] for shunt in values]), "a trim admittance")
        if min(shunt.c for shunt in [self.fixed, *self.mims]) <= 0:
            raise ModelError("a MIM of the trim has no capacitance")
        steps = np.diff([shunt.c for shunt in self.shunts])
        if not np.all(steps > 0):
            raise ModelError(f"the shunt capacitance does not rise with the trim code (steps {steps * 1e15} fF)")

    def shunt(self, code, mim_factor=1.0):
        """The shunt at a code, with every MIM of it scaled by mim_factor.

        Slice k is its MIM Y_k in series with the rest of the slice, Z_k = 1/Y_slice - 1/Y_k,
        which the switch state sets. Scaling the MIMs adds (f - 1) Y_fixed and, for each slice,
        1/(1/(f Y_k) + Z_k) - Y_slice at the slice's state. The wiring from D1 to the switch node
        is taken into Z_k with the switch.
        """
        if code not in range(TRIM_CODES):
            raise ModelError(f"trim code {code!r}, expected 0 to {TRIM_CODES - 1}")
        if not mim_factor > 0:
            raise ModelError(f"a MIM factor of {mim_factor!r}")
        y = self.shunts[code].admittance() + (mim_factor - 1) * self.fixed.admittance()
        for bit, (mim, pair) in enumerate(zip(self.mims, self.slices)):
            y_slice = pair[code >> bit & 1].admittance()
            rest = 1 / y_slice - 1 / mim.admittance()
            y += 1 / (1 / (mim_factor * mim.admittance()) + rest) - y_slice
        return Shunt.from_admittance(y)


@dataclass(frozen=True)
class Point:
    """The devices and the bias outputs at one code."""
    current: float      # M1 drain current, A
    m1: Device
    m2: Device
    bias_vb: Shunt      # lna_bias output at VB
    bias_vcas: Shunt
    cubic: float = 0.0  # third-order coefficient of the drain current in the M1 gate voltage, A/V^3
    headroom: float = 0.0   # amplitude at D2 that keeps M2 in saturation, V


@dataclass(frozen=True)
class Passives:
    """lna_pass and the detector tap at the corner. R_C goes to VDD, which is AC ground."""
    c_b: float          # X to G
    c_x: float          # X to VSS
    r_b: float          # G to VB
    gate: Shunt         # G to VSS, the near half of R_B's capacitance
    vb: Shunt           # VB to VSS, C_VB
    vcas: Shunt         # VCAS to VSS, C_VCAS
    d2: Shunt           # D2 to VSS, R_C and its capacitance
    c_o: float          # D2 to RFOUT
    rfout: Shunt        # RFOUT to VSS, the bleed and the wiring
    r_tap: float        # RFOUT to the OUT rectifier

    @classmethod
    def from_admittance(cls, y):
        node = {name: k for k, name in enumerate(PASSIVE_NODES)}
        y_cb = -y[node["X"], node["G"]]
        y_rb = -y[node["G"], node["VB"]]
        y_co = -y[node["D2"], node["RFOUT"]]
        passives = cls(
            c_b=float(y_cb.imag / OMEGA),
            c_x=float((y[node["X"], node["X"]] - y_cb).imag / OMEGA),
            r_b=float(1 / y_rb.real),
            gate=Shunt.from_admittance(y[node["G"], node["G"]] - y_cb - y_rb),
            vb=Shunt.from_admittance(y[node["VB"], node["VB"]] - y_rb),
            vcas=Shunt.from_admittance(y[node["VCAS"], node["VCAS"]]),
            d2=Shunt.from_admittance(y[node["D2"], node["D2"]] - y_co),
            c_o=float(y_co.imag / OMEGA),
            rfout=Shunt.from_admittance(y[node["RFOUT"], node["RFOUT"]] - y_co),
            r_tap=float(1 / y[node["TAP"], node["TAP"]].real),
        )
        finite(np.array([passives.c_b, passives.r_b, passives.c_o, passives.r_tap]), "a passive element")
        return passives


@dataclass(frozen=True)
class Detector:
    """The OUT rectifier: input admittance, conversion gain and offset against REF."""
    input: Shunt
    gain: float         # mV/mV at 89 mV
    offset: float       # V of amplitude, REF hold less OUT hold at equal amplitude, over the gain


# NETWORK HELPERS

def fold(matrix, node, termination, currents=None):
    """Eliminate a node that goes to VSS through termination, and with it any current injected there."""
    keep = [k for k in range(len(matrix)) if k != node]
    pivot = matrix[node, node] + termination
    folded = matrix[np.ix_(keep, keep)] - np.outer(matrix[keep, node], matrix[node, keep]) / pivot
    if currents is None:
        return folded
    currents = np.asarray(currents, dtype=complex)
    return folded, currents[keep] - matrix[keep, node] * currents[node] / pivot


def input_admittance(two_port, load):
    """Admittance at port 1 with load on port 2."""
    return two_port[0, 0] - two_port[0, 1] * two_port[1, 0] / (two_port[1, 1] + load)


def voltage_gain(two_port, load):
    """v2 / v1 with load on port 2."""
    return -two_port[1, 0] / (two_port[1, 1] + load)


def series(resistance, admittance):
    """Admittance of a resistor in series with a load."""
    return admittance / (1 + resistance * admittance)


def db(value):
    return 20 * math.log10(abs(value))


# GAIN

@dataclass(frozen=True)
class Stages:
    gain_db: float
    s11_db: float
    zin: complex                # at RFIN
    gate_impedance: complex     # into the G net, gate resistor, degeneration and Miller load
    transconductance: complex   # current into the interstage match per volt of source EMF
    match_current_gain: complex  # interstage L-match, M2 source current over its input current
    cascode_impedance: complex  # 1 / input admittance of M2 at its source
    tank: complex               # load on the M2 drain, L_C, R_C and the output match
    output_match: complex       # v(RFOUT) / v(D2)


def degenerated_input(device, q):
    """Impedance into M1's gate with L_E in its source, from Cgs and gm alone.

    Z = gm L_E / Cgs + j w L_E + 1 / (j w Cgs) + the loss of L_E; input_stage carries the rest.
    """
    z_e = inductor("L_E", q)
    y_gs = 1j * OMEGA * device.c_gs
    return z_e + 1 / y_gs + device.gm * z_e / y_gs


def source_norton(point, core, passives, q):
    """Norton current per volt of source EMF and admittance at the G net, with its wire load.

    The source, L_B and the X node are reduced through C_B. R_B is a shunt at the gate,
    since VB is held by C_VB and the bias block.
    """
    jw = 1j * OMEGA
    z_source = SOURCE_OHM + inductor("L_B", q)
    emf_x = 1 / (1 + z_source * jw * passives.c_x)
    z_x = 1 / (1 / z_source + jw * passives.c_x)
    z_series = z_x + 1 / (jw * passives.c_b)
    return emf_x / z_series, 1 / z_series + bias_feed(point, passives) + passives.gate.admittance() + core.load("G")


def bias_feed(point, passives):
    """R_B to VB, held by C_VB and the bias block."""
    return 1 / (passives.r_b + 1 / (passives.vb.admittance() + point.bias_vb.admittance()))


def tap_admittance(core, detector):
    """The OUT rectifier's input with the wire load at the tap."""
    return detector.input.admittance() + core.load("RFOUT_TAP")


def output_network(core, passives, detector):
    """Admittance at RFOUT to VSS, load included, and the series arm C_O."""
    y_detector = 1 / (passives.r_tap + 1 / tap_admittance(core, detector))
    y_rfout = 1 / LOAD_OHM + passives.rfout.admittance() + y_detector
    return y_rfout, 1 / (1j * OMEGA * passives.c_o)


def input_stage(point, core, q):
    """M1 with its wiring among G, S and D1 and L_E folded into its source, as a two-port
    from the core's G port to D1.

    The wiring from D1 to VSS and C_M are the shunt arm of the interstage match, so they are left out here.
    """
    matrix = point.m1.matrix() + core.wiring_matrix(("G", "S", "D1"))
    matrix[DRAIN, DRAIN] -= 1j * OMEGA * core.between("D1", "VSS")
    return fold(matrix, SOURCE, 1 / inductor("L_E", q) + core.load("S"))


def cascode_gate(point, core, passives):
    """What holds the M2 gate: the gate resistor into C_VCAS and the bias output."""
    return series(core.gate_m2, passives.vcas.admittance() + point.bias_vcas.admittance())


def cascode_stage(point, core, passives):
    """M2 with its wiring, gate folded into what holds it, as a two-port from source to drain."""
    matrix = point.m2.matrix() + core.wiring_matrix(("VCAS", "S2", "D2"))
    matrix[SOURCE, SOURCE] += core.load("S2")
    return fold(matrix, GATE, cascode_gate(point, core, passives))


def interstage_match(core, y_cascode, q):
    """Input admittance and current gain of the L-match from the M1 drain to the M2 source.

    The shunt arm is C_M with the D1 wiring, the series arm L_M with the wiring across it. The
    current gain is the M2 source current over the current into the match. For a lossless
    match at its design frequency it is sqrt(R_high / R_low).
    """
    y_series = 1 / inductor("L_M", q) + 1j * OMEGA * core.between("D1", "S2")
    z_branch = 1 / y_series + 1 / y_cascode
    y_shunt = core.c_m.admittance() + 1j * OMEGA * core.between("D1", "VSS") + core.load("D1")
    return y_shunt + 1 / z_branch, 1 / (1 + y_shunt * z_branch)


def small_signal(point, core, passives, detector, q=Q_DESIGN):
    """S21 and S11 at 2.44 GHz, with the quantities of each stage on the way."""
    # OUTPUT L-MATCH AND TANK
    y_rfout, z_co = output_network(core, passives, detector)
    z_match = z_co + 1 / y_rfout
    output_match = (1 / y_rfout) / z_match
    y_tank = 1 / inductor("L_C", q) + passives.d2.admittance() + core.load("D2") + 1 / z_match

    # CASCODE
    cascode = cascode_stage(point, core, passives)
    y_cascode = input_admittance(cascode, y_tank)
    cascode_gain = voltage_gain(cascode, y_tank)

    # INTERSTAGE L-MATCH
    y_match, match_current_gain = interstage_match(core, y_cascode, q)

    # DEGENERATED INPUT STAGE
    # The gate resistor divides the G net's voltage onto the core's G port, and the drain
    # current divides between the output admittance of M1 and the match.
    stage = input_stage(point, core, q)
    y_core_gate = input_admittance(stage, y_match)
    y_gate = series(core.gate_m1, y_core_gate)
    norton, y_source = source_norton(point, core, passives, q)
    v_gate = norton / (y_source + y_gate) * y_gate / y_core_gate
    short_circuit = -stage[1, 0] * v_gate
    transconductance = short_circuit * y_match / (stage[1, 1] + y_match)

    # THROUGH
    v_rfout = transconductance * match_current_gain / y_cascode * cascode_gain * output_match
    s21 = 2 * v_rfout

    # INPUT MATCH
    zin = rfin_impedance(point, core, passives, y_gate, q)
    s11 = (zin - SOURCE_OHM) / (zin + SOURCE_OHM)
    return Stages(db(s21), db(s11), zin, 1 / y_gate, transconductance, match_current_gain,
                  1 / y_cascode, y_tank, output_match)


def rfin_impedance(point, core, passives, y_gate, q):
    """Impedance at RFIN, from the admittance into the G net."""
    jw = 1j * OMEGA
    z_gate = 1 / (y_gate + bias_feed(point, passives) + passives.gate.admittance() + core.load("G"))
    return inductor("L_B", q) + 1 / (jw * passives.c_x + 1 / (1 / (jw * passives.c_b) + z_gate))


def gain_error_db(model_db, transistor_db):
    """Largest model error against the transistors over the codes, either sign."""
    difference = checked_gains(model_db) - checked_gains(transistor_db)
    return float(np.max(np.abs(difference)))


# NOISE

class Network:
    """The model's whole circuit as one nodal matrix, every node of small_signal kept. The
    source drives the G net through its Norton current."""

    NODES = ("GX", "G", "S", "D1", "S2", "VCAS", "VC", "D2", "RFOUT")
    GX, G, S, D1, S2, VCAS, VC, D2, RFOUT = range(9)

    def __init__(self, point, core, passives, detector, q=Q_DESIGN):
        GX, G, S, D1, S2, VCAS, VC, D2, RFOUT = range(9)
        jw = 1j * OMEGA
        self.y_rfout, z_co = output_network(core, passives, detector)
        self.y_tank = 1 / inductor("L_C", q) + passives.d2.admittance() + core.load("D2")
        self.norton, self.y_source = source_norton(point, core, passives, q)
        self.y_e = 1 / inductor("L_E", q)
        self.y_lm = 1 / inductor("L_M", q)
        matrix = np.zeros((9, 9), dtype=complex)

        def branch(a, b, y):
            matrix[np.ix_([a, b], [a, b])] += y * np.array([[1, -1], [-1, 1]])

        # CORE
        nodes = {"G": G, "S": S, "D1": D1, "S2": S2, "D2": D2, "VCAS": VCAS}
        order = list(nodes.values())
        matrix[np.ix_(order, order)] += core.wiring_matrix(tuple(nodes))
        matrix[np.ix_([G, S, D1], [G, S, D1])] += point.m1.matrix()
        matrix[np.ix_([VCAS, S2, D2], [VCAS, S2, D2])] += point.m2.matrix()
        matrix[D1, D1] += core.c_m.admittance() + core.load("D1")
        matrix[S, S] += core.load("S")
        matrix[S2, S2] += core.load("S2")

        # AROUND IT
        matrix[GX, GX] += self.y_source
        branch(GX, G, core.conductance(core.gate_m1))
        matrix[S, S] += self.y_e
        branch(D1, S2, self.y_lm)
        branch(VCAS, VC, core.conductance(core.gate_m2))
        matrix[VC, VC] += passives.vcas.admittance() + point.bias_vcas.admittance()
        matrix[D2, D2] += self.y_tank
        branch(D2, RFOUT, 1 / z_co)
        matrix[RFOUT, RFOUT] += self.y_rfout
        self.matrix = matrix

    def solve(self, currents):
        return np.linalg.solve(self.matrix, currents)

    def injected(self, pairs):
        currents = np.zeros(len(self.NODES), dtype=complex)
        for node, value in pairs:
            currents[node] += value
        return currents

    def gate_source(self, voltages):
        """M1's gate-source voltage."""
        return voltages[self.G] - voltages[self.S]

    def channel(self):
        """Currents of a unit source from M1's drain to its source."""
        return self.injected([(self.S, 1), (self.D1, -1)])

    def source(self):
        """Currents of one volt of source EMF."""
        return self.injected([(self.GX, self.norton)])


def noise_terms(point, core, passives, detector, temperature, q=Q_DESIGN):
    """Noise factor terms, each source's output noise over that of the 50 ohm source at 290 K.

    Every loss is thermal at the corner temperature, and the detector input counts as a
    resistor. The channel noise of M1 and M2 is each device's drain noise with its gate and
    source held, taken as one source from drain to source. The bias block's own noise at VB
    and VCAS is left out. The 50 ohm load is noiseless, as in the rf bench.
    """
    kt = 4 * BOLTZMANN * temperature
    net = Network(point, core, passives, detector, q)

    # SOURCES AND DENSITIES
    r_lb = series_resistance(INDUCTORS["L_B"], q)
    r_le = series_resistance(INDUCTORS["L_E"], q)
    r_lm = series_resistance(INDUCTORS["L_M"], q)
    z_vb = 1 / (passives.vb.admittance() + point.bias_vb.admittance())
    sources = {
        "source": (net.source(), 4 * BOLTZMANN * T0 * SOURCE_OHM),
        "L_B": (net.source(), kt * r_lb),
        "R_B": (net.injected([(net.GX, 1 / (passives.r_b + z_vb))]), kt * passives.r_b),
        "RG1": (net.injected([(net.GX, 1), (net.G, -1)]), kt * resistor_noise(core.gate_m1)),
        "L_E": (net.injected([(net.S, net.y_e)]), kt * r_le),
        "M1": (net.channel(), point.m1.noise),
        "L_M": (net.injected([(net.D1, -net.y_lm), (net.S2, net.y_lm)]), kt * r_lm),
        "M2": (net.injected([(net.S2, 1), (net.D2, -1)]), point.m2.noise),
        "RG2": (net.injected([(net.VC, 1), (net.VCAS, -1)]), kt * resistor_noise(core.gate_m2)),
        "tank": (net.injected([(net.D2, 1)]), kt * net.y_tank.real),
        "output": (net.injected([(net.RFOUT, 1)]), kt * (net.y_rfout.real - 1 / LOAD_OHM)),
    }
    power = {name: abs(net.solve(currents)[net.RFOUT]) ** 2 * density for name, (currents, density) in sources.items()}
    reference = power.pop("source")
    return {name: value / reference for name, value in power.items()}


def resistor_noise(resistance):
    """Norton noise conductance of a resistor; a gate resistor of zero is a short and makes none."""
    return 1 / resistance if resistance > 0 else 0.0


def noise_figure_db(terms):
    return 10 * math.log10(1 + sum(terms.values()))


# LINEARITY

@dataclass(frozen=True)
class Linearity:
    iip3_dbm: float
    cubic_p1db_dbm: float   # input power, from the cubic term alone; nan where it only expands
    swing_dbm: float        # input power at which D2 swings down to M2's saturation
    compression_db: float   # small-signal gain less the gain at the loopback tone, as cal prints it

    @property
    def p1db_dbm(self):
        """The lower of the two limits, taking the headroom as a hard clip."""
        return self.swing_dbm if math.isnan(self.cubic_p1db_dbm) else min(self.cubic_p1db_dbm, self.swing_dbm)


def cubic_coefficient(voltages, currents):
    """a3 of i(v) = a0 + a1 v + a2 v^2 + a3 v^3 + ..., from a sixth-order fit around v = 0.

    The drain current's sign does not matter: the coefficient is taken relative to a1, and
    returned with the sign that a1 has when it is positive.
    """
    voltages, currents = np.asarray(voltages, dtype=float), np.asarray(currents, dtype=float)
    if voltages.shape != currents.shape or voltages.size < 7:
        raise ModelError(f"{currents.size} currents at {voltages.size} gate steps, expected at least 7 of each")
    finite(currents, "a drain current")
    coefficients = np.polynomial.polynomial.polyfit(voltages, currents, 6)
    if coefficients[1] == 0:
        raise ModelError("the drain current does not move with the gate")
    return float(coefficients[3] * np.sign(coefficients[1]))


def emf_dbm(emf):
    """Available power of a source EMF amplitude into 50 ohm."""
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHM) / 1e-3)


def linearity(point, core, passives, detector, q=Q_DESIGN):
    """Intercept, 1 dB compression and compression at the tone, from M1's cubic term.

    M1's drain current carries a3 v^3 of its gate-source voltage v. At a tone of EMF E the
    gate sees v = H E, and the cubic term adds (3/4) a3 |v|^2 v at the fundamental, a current
    from drain to source that the network carries to RFOUT like the channel noise. The two-tone
    product at 2 f1 - f2 is (3/4) a3 |v|^2 v of each tone's amplitude, so IIP3 is where it
    would equal the fundamental. M2's own distortion, the second-order products and the
    rectifier's own load are left out; M2's headroom is given apart, as the input power at
    which the D2 swing reaches it.
    """
    if point.cubic == 0:
        raise ModelError("no cubic coefficient for this point")
    net = Network(point, core, passives, detector, q)
    RFOUT = net.RFOUT
    source, channel = net.source(), net.channel()
    through = net.solve(source)[RFOUT]
    gate = net.gate_source(net.solve(source))
    # the distortion current's own effect on v is of fifth order and left out
    distortion = net.solve(channel)[RFOUT] * 0.75 * point.cubic * abs(gate) ** 2 * gate

    def compression(emf):
        return -db(1 + distortion * emf ** 2 / through)

    iip3_emf = math.sqrt(abs(through / distortion))
    # the cubic term alone, so the 1 dB point lies below the intercept where the sign compresses
    low, high = 0.0, iip3_emf
    if compression(high) < 1:
        p1db = math.nan
    else:
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if compression(middle) < 1 else (low, middle)
        p1db = emf_dbm(low)
    if point.headroom <= 0:
        raise ModelError("no headroom for M2 at this point")
    swing = point.headroom / abs(net.solve(source)[net.D2])
    return Linearity(emf_dbm(iip3_emf), p1db, emf_dbm(swing), compression(tone_emf()))


# CALIBRATION

def tone_emf():
    """EMF amplitude of the loopback tone, from its available power into 50 ohm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (TONE_DBM / 10))


def balance_gain_db(core, passives, detector, comparator_offset=0.0):
    """S21 at which the OUT rectifier's amplitude equals REF's plus the offsets.

    comparator_offset is the hold difference (OUT less REF, V) at which the comparator
    switches. REF sees the reference EMF through 50 ohm with 50 ohm at the pin, and OUT
    sees RFOUT through the tap. Both amplitudes include the rectifier's own load, taken
    at small signal. The amplifier is taken as linear at the tone, so its compression
    there is left out.
    """
    z_detector = 1 / detector.input.admittance()
    z_reference = 1 / (1 / SOURCE_OHM + 1 / z_detector)
    reference = REFERENCE_EMF * abs(z_reference / (SOURCE_OHM + z_reference))
    z_tap = 1 / tap_admittance(core, detector)
    tap = abs(z_tap / (passives.r_tap + z_tap))
    balance = reference + comparator_offset / detector.gain + detector.offset
    if balance <= 0:
        raise ModelError(f"an offset of {comparator_offset * 1e3:.3g} mV leaves no amplitude to balance")
    return 20 * math.log10(2 * balance / (tap * tone_emf()))


def sar_search(gains_db, threshold_db):
    """The SAR keeps a trial bit where the OUT rectifier is below REF, from the MSB down."""
    gains_db = checked_gains(gains_db)
    code = 0
    for bit in reversed(range(5)):
        trial = code | 1 << bit
        if gains_db[trial] <= threshold_db:
            code = trial
    return code


def checked_gains(gains_db):
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.shape != (CODES,):
        raise ModelError(f"{gains_db.size} gains, expected one for each of the {CODES} codes")
    return finite(gains_db, "a gain")


@dataclass(frozen=True)
class Calibration:
    code: int
    gain_db: float      # at DONE, the half-LSB leg on
    error_db: float     # against the 14 dB target
    threshold_db: float


class Model:
    """Gain, noise figure and calibration of KURO from its block runs at one corner."""

    def __init__(self, points, half_points, core, passives, detector, temperature, trim=None):
        if len(points) != CODES or len(half_points) != CODES:
            raise ModelError(f"{len(points)} and {len(half_points)} bias points, expected {CODES} each")
        self.points = {False: list(points), True: list(half_points)}
        self.core = core
        self.passives = passives
        self.detector = detector
        self.temperature = temperature
        self.trim = trim

    def with_trim(self, code, mim_factor=1.0):
        """The same model with the interstage shunt of another TRIM code, its MIMs scaled by mim_factor."""
        if self.trim is None:
            raise ModelError("the model has no trim table")
        core = replace(self.core, c_m=self.trim.shunt(code, mim_factor))
        return Model(self.points[False], self.points[True], core, self.passives, self.detector, self.temperature,
                     self.trim)

    def stages(self, code, half=False, q=Q_DESIGN):
        return small_signal(self.points[half][code], self.core, self.passives, self.detector, q)

    def gain_db(self, code, half=False, q=Q_DESIGN):
        return self.stages(code, half, q).gain_db

    def gains_db(self, half=False, q=Q_DESIGN):
        return np.array([self.gain_db(code, half, q) for code in range(CODES)])

    def current_at_gain(self, target_db=TARGET_DB, half=False, q=Q_DESIGN):
        """M1's current where the gain against code crosses target_db, between codes."""
        gains = self.gains_db(half, q)
        currents = np.array([point.current for point in self.points[half]])
        if not np.all(np.diff(gains) > 0) or not gains[0] <= target_db <= gains[-1]:
            raise ModelError(f"gain from {gains[0]:.3f} to {gains[-1]:.3f} dB does not rise through {target_db} dB")
        return float(np.interp(target_db, gains, currents))

    def noise_terms(self, code, half=False, q=Q_DESIGN):
        return noise_terms(self.points[half][code], self.core, self.passives, self.detector, self.temperature, q)

    def noise_figure_db(self, code, half=False, q=Q_DESIGN):
        return noise_figure_db(self.noise_terms(code, half, q))

    def linearity(self, code, half=False, q=Q_DESIGN):
        return linearity(self.points[half][code], self.core, self.passives, self.detector, q)

    def tone_gains_db(self, q=Q_DESIGN):
        """Gain at the loopback tone, which the search compares, with M1's compression at each code."""
        return np.array([self.gain_db(code, False, q) - self.linearity(code, False, q).compression_db
                         for code in range(CODES)])

    def calibrate(self, comparator_offset=0.0, q=Q_DESIGN, compression=None):
        """The search at the tone and the gain after DONE.

        compression gives the small-signal less tone gain at each code (HALF low), for example
        from a transient run; None takes M1's cubic term, and zero the small-signal gains.
        """
        threshold = balance_gain_db(self.core, self.passives, self.detector, comparator_offset)
        gains = self.tone_gains_db(q) if compression is None else self.gains_db(False, q) - compression
        code = sar_search(gains, threshold)
        gain = self.gain_db(code, True, q)
        return Calibration(code, gain, gain - TARGET_DB, threshold)


# BLOCK RUN FILES

def read_appended(path, names, rows, complex_values=False):
    """Rows of an ngspice wrdata file appended once a run, each a header and one line of values.

    names are the vectors after the scale. wrdata gives a complex vector two columns under
    the same name, real then imaginary. Returns an array of rows by vectors.
    """
    columns = [name for name in names for _ in range(2 if complex_values else 1)]
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error}") from error
    if len(lines) != 2 * rows:
        raise ModelError(f"{path}: {len(lines) / 2:g} runs, expected {rows}")
    table = []
    for header, values in zip(lines[0::2], lines[1::2]):
        if [name.lower() for name in header[1:]] != [name.lower() for name in columns]:
            raise ModelError(f"{path}: vectors {header[1:]}, expected {columns}")
        if len(values) != len(header):
            raise ModelError(f"{path}: {len(values)} values under {len(header)} names")
        try:
            table.append([float(value) for value in values[1:]])
        except ValueError as error:
            raise ModelError(f"{path}: {error}") from error
    table = finite(np.array(table), f"a value of {path}")
    return table[:, 0::2] + 1j * table[:, 1::2] if complex_values else table
