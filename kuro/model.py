import math
from dataclasses import dataclass, replace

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

# The design's inductors, kept here and not read from spice/kuro.spice, so that a slip
# in the netlist shows up as a gain error against the transistors.
INDUCTORS = {"L_B": 7.0e-9, "L_E": 0.68e-9, "L_M": 1.7e-9, "L_C": 7.0e-9}

# node order of the block benches
CORE_NODES = ("G", "S", "D1", "S2", "D2", "CAS", "VB", "VCAS")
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


@dataclass(frozen=True)
class Device:
    """Small-signal elements of one transistor with its wiring, body at VSS."""
    gm: float
    cm: float       # transcapacitance: the drain current is (gm - j w cm) vgs
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cds: float
    cdb: float
    csb: float
    noise: float = 0.0      # drain current noise, A^2/Hz

    @classmethod
    def from_admittance(cls, y, gate, source, drain, noise=0.0):
        """Elements from the nodal admittance of a multiport run, with every other port shorted.

        The gate row gives the gate capacitances, the source row the drain-source branch,
        and the drain row the transconductances. The diagonal terms give what is left to VSS.
        """
        g, s, d = gate, source, drain
        cgs = -y[g, s].imag / OMEGA
        cgd = -y[g, d].imag / OMEGA
        cgb = y[g, g].imag / OMEGA - cgs - cgd
        gds = -y[s, d].real
        cds = -y[s, d].imag / OMEGA
        gm = y[d, g].real
        cm = -y[d, g].imag / OMEGA - cgd
        gmb = -y[d, s].real - gds - gm
        cdb = y[d, d].imag / OMEGA - cgd - cds
        csb = (y[s, s].imag / OMEGA + cm) - cgs - cds
        values = [gm, cm, gmb, gds, cgs, cgd, cgb, cds, cdb, csb, noise]
        finite(np.array(values), "a device element")
        return cls(*[float(value) for value in values])

    def matrix(self):
        """Nodal admittance, rows and columns in the order gate, source, drain."""
        jw = 1j * OMEGA
        y_gs, y_gd, y_gb = jw * self.cgs, jw * self.cgd, jw * self.cgb
        y_ds, y_db, y_sb = self.gds + jw * self.cds, jw * self.cdb, jw * self.csb
        gm = self.gm - jw * self.cm
        return np.array([
            [y_gs + y_gd + y_gb, -y_gs, -y_gd],
            [-y_gs - gm, y_gs + y_ds + y_sb + gm + self.gmb, -y_ds],
            [-y_gd + gm, -y_ds - gm - self.gmb, y_gd + y_ds + y_db],
        ])


GATE, SOURCE, DRAIN = 0, 1, 2


@dataclass(frozen=True)
class Point:
    """The core and the bias outputs at one code."""
    current: float      # M1 drain current, A
    m1: Device
    m2: Device
    bias_vb: Shunt      # lna_bias output at VB
    bias_vcas: Shunt
    cubic: float = 0.0  # third-order coefficient of the drain current in the M1 gate voltage, A/V^3
    headroom: float = 0.0   # amplitude at D2 that keeps M2 in saturation, V

    @classmethod
    def from_admittance(cls, current, y, noise_m1, noise_m2):
        node = {name: k for k, name in enumerate(CORE_NODES)}
        return cls(
            current=current,
            m1=Device.from_admittance(y, node["G"], node["S"], node["D1"], noise_m1),
            m2=Device.from_admittance(y, node["CAS"], node["S2"], node["D2"], noise_m2),
            bias_vb=Shunt.from_admittance(y[node["VB"], node["VB"]]),
            bias_vcas=Shunt.from_admittance(y[node["VCAS"], node["VCAS"]]),
        )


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


def db(value):
    return 20 * math.log10(abs(value))


# GAIN

@dataclass(frozen=True)
class Stages:
    gain_db: float
    s11_db: float
    zin: complex                # at RFIN
    gate_impedance: complex     # into the M1 gate, degenerated and with the Miller load
    transconductance: complex   # current into the interstage match per volt of source EMF
    match_current_gain: complex  # interstage L-match, M2 source current over its input current
    cascode_impedance: complex  # 1 / input admittance of M2 at its source
    tank: complex               # load on the M2 drain, L_C, R_C and the output match
    output_match: complex       # v(RFOUT) / v(D2)


def source_norton(point, passives, q):
    """Norton current per volt of source EMF and admittance at the gate.

    The source, L_B and the X node are reduced through C_B. R_B is a shunt at the gate,
    since VB is held by C_VB and the bias block.
    """
    jw = 1j * OMEGA
    z_source = SOURCE_OHM + inductor("L_B", q)
    emf_x = 1 / (1 + z_source * jw * passives.c_x)
    z_x = 1 / (1 / z_source + jw * passives.c_x)
    z_series = z_x + 1 / (jw * passives.c_b)
    y_bias = 1 / (passives.r_b + 1 / (passives.vb.admittance() + point.bias_vb.admittance()))
    return emf_x / z_series, 1 / z_series + y_bias + passives.gate.admittance()


def output_network(passives, detector):
    """Admittance at RFOUT to VSS, load included, and the series arm C_O."""
    y_detector = 1 / (passives.r_tap + 1 / detector.input.admittance())
    y_rfout = 1 / LOAD_OHM + passives.rfout.admittance() + y_detector
    return y_rfout, 1 / (1j * OMEGA * passives.c_o)


def input_stage(point, q):
    """M1 with L_E folded into its source, as a two-port from gate to drain.

    The drain capacitance to VSS (C_M, junction and wiring) is the shunt arm of the
    interstage match, so it is left out here.
    """
    return fold(replace(point.m1, cdb=0.0).matrix(), SOURCE, 1 / inductor("L_E", q))


def cascode_stage(point, passives):
    """M2 with its gate held by C_VCAS and the bias output, as a two-port from source to drain."""
    y_gate = passives.vcas.admittance() + point.bias_vcas.admittance()
    return fold(point.m2.matrix(), GATE, y_gate)


def interstage_match(c_shunt, y_cascode, q):
    """Input admittance and current gain of the L-match from the M1 drain to the M2 source.

    The current gain is the M2 source current over the current into the match. For a
    lossless match at its design frequency it is sqrt(R_high / R_low).
    """
    z_branch = inductor("L_M", q) + 1 / y_cascode
    y_shunt = 1j * OMEGA * c_shunt
    return y_shunt + 1 / z_branch, 1 / (1 + y_shunt * z_branch)


def small_signal(point, passives, detector, q=Q_DESIGN):
    """S21 and S11 at 2.44 GHz, with the quantities of each stage on the way."""
    # OUTPUT L-MATCH AND TANK
    y_rfout, z_co = output_network(passives, detector)
    z_match = z_co + 1 / y_rfout
    output_match = (1 / y_rfout) / z_match
    y_tank = 1 / inductor("L_C", q) + passives.d2.admittance() + 1 / z_match

    # CASCODE
    cascode = cascode_stage(point, passives)
    y_cascode = input_admittance(cascode, y_tank)
    cascode_gain = voltage_gain(cascode, y_tank)

    # INTERSTAGE L-MATCH
    y_match, match_current_gain = interstage_match(point.m1.cdb, y_cascode, q)

    # DEGENERATED INPUT STAGE
    # The drain current divides between the output admittance of M1 and the match.
    stage = input_stage(point, q)
    y_gate = input_admittance(stage, y_match)
    norton, y_source = source_norton(point, passives, q)
    v_gate = norton / (y_source + y_gate)
    short_circuit = -stage[1, 0] * v_gate
    transconductance = short_circuit * y_match / (stage[1, 1] + y_match)

    # THROUGH
    v_rfout = transconductance * match_current_gain / y_cascode * cascode_gain * output_match
    s21 = 2 * v_rfout

    # INPUT MATCH
    zin = rfin_impedance(point, passives, y_gate, q)
    s11 = (zin - SOURCE_OHM) / (zin + SOURCE_OHM)
    return Stages(db(s21), db(s11), zin, 1 / y_gate, transconductance, match_current_gain,
                  1 / y_cascode, y_tank, output_match)


def rfin_impedance(point, passives, y_gate, q):
    """Impedance at RFIN, from the admittance into the M1 gate."""
    jw = 1j * OMEGA
    y_rb = 1 / (passives.r_b + 1 / (passives.vb.admittance() + point.bias_vb.admittance()))
    z_gate = 1 / (y_gate + y_rb + passives.gate.admittance())
    return inductor("L_B", q) + 1 / (jw * passives.c_x + 1 / (1 / (jw * passives.c_b) + z_gate))


def gain_error_db(model_db, transistor_db):
    """Largest model error against the transistors over the codes, either sign."""
    difference = checked_gains(model_db) - checked_gains(transistor_db)
    return float(np.max(np.abs(difference)))


# NOISE

class Network:
    """The circuit at its five RF nodes (G, D1, S2, D2, RFOUT), with M1's source folded into L_E
    and the M2 gate into the cascode, as in small_signal. The source drives G through its Norton
    current."""

    G, D1, S2, D2, RFOUT = range(5)

    def __init__(self, point, passives, detector, q=Q_DESIGN):
        jw = 1j * OMEGA
        G, D1, S2, D2, RFOUT = range(5)
        self.y_rfout, z_co = output_network(passives, detector)
        self.y_tank = 1 / inductor("L_C", q) + passives.d2.admittance()
        self.norton, y_source = source_norton(point, passives, q)
        self.m1 = replace(point.m1, cdb=0.0).matrix()
        self.y_e = 1 / inductor("L_E", q)
        self.y_lm = 1 / inductor("L_M", q)

        matrix = np.zeros((5, 5), dtype=complex)
        matrix[np.ix_([G, D1], [G, D1])] += fold(self.m1, SOURCE, self.y_e)
        matrix[G, G] += y_source
        matrix[D1, D1] += jw * point.m1.cdb
        matrix[np.ix_([D1, S2], [D1, S2])] += self.y_lm * np.array([[1, -1], [-1, 1]])
        matrix[np.ix_([S2, D2], [S2, D2])] += cascode_stage(point, passives)
        matrix[D2, D2] += self.y_tank
        matrix[np.ix_([D2, RFOUT], [D2, RFOUT])] += np.array([[1, -1], [-1, 1]]) / z_co
        matrix[RFOUT, RFOUT] += self.y_rfout
        self.matrix = matrix

    def solve(self, currents):
        return np.linalg.solve(self.matrix, currents)

    def injected(self, pairs):
        currents = np.zeros(5, dtype=complex)
        for node, value in pairs:
            currents[node] += value
        return currents

    def through_source_node(self, currents_gsd):
        """Currents at M1's gate, source and drain, with the source folded into L_E."""
        _, left = fold(self.m1, SOURCE, self.y_e, currents_gsd)
        return self.injected([(self.G, left[0]), (self.D1, left[1])])

    def gate_source(self, voltages, currents_gsd=(0, 0, 0)):
        """M1's gate-source voltage, from the node voltages and any current injected at M1."""
        v_gate, v_drain = voltages[self.G], voltages[self.D1]
        v_source = (currents_gsd[SOURCE] - self.m1[SOURCE, GATE] * v_gate - self.m1[SOURCE, DRAIN] * v_drain) / (
            self.m1[SOURCE, SOURCE] + self.y_e)
        return v_gate - v_source

    def channel(self):
        """Currents of a unit source from M1's drain to its source."""
        return self.through_source_node([0, 1, -1])

    def source(self):
        """Currents of one volt of source EMF."""
        return self.injected([(self.G, self.norton)])


def noise_terms(point, passives, detector, temperature, q=Q_DESIGN):
    """Noise factor terms, each source's output noise over that of the 50 ohm source at 290 K.

    Every loss is thermal at the corner temperature, and the detector input counts as a
    resistor. The channel noise of M1 and M2 is the drain noise of the block run, all the
    device's generators taken as one source from drain to source. The bias block's own noise
    at VB and VCAS is left out. The 50 ohm load is noiseless, as in the rf bench.
    """
    kt = 4 * BOLTZMANN * temperature
    net = Network(point, passives, detector, q)
    G, D1, S2, D2, RFOUT = range(5)

    # SOURCES AND DENSITIES
    r_lb = series_resistance(INDUCTORS["L_B"], q)
    r_le = series_resistance(INDUCTORS["L_E"], q)
    r_lm = series_resistance(INDUCTORS["L_M"], q)
    z_vb = 1 / (passives.vb.admittance() + point.bias_vb.admittance())
    sources = {
        "source": (net.source(), 4 * BOLTZMANN * T0 * SOURCE_OHM),
        "L_B": (net.source(), kt * r_lb),
        "R_B": (net.injected([(G, 1 / (passives.r_b + z_vb))]), kt * passives.r_b),
        "L_E": (net.through_source_node([0, net.y_e, 0]), kt * r_le),
        "M1": (net.channel(), point.m1.noise),
        "L_M": (net.injected([(D1, -net.y_lm), (S2, net.y_lm)]), kt * r_lm),
        "M2": (net.injected([(S2, 1), (D2, -1)]), point.m2.noise),
        "tank": (net.injected([(D2, 1)]), kt * net.y_tank.real),
        "output": (net.injected([(RFOUT, 1)]), kt * (net.y_rfout.real - 1 / LOAD_OHM)),
    }
    power = {name: abs(net.solve(currents)[RFOUT]) ** 2 * density for name, (currents, density) in sources.items()}
    reference = power.pop("source")
    return {name: value / reference for name, value in power.items()}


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


def linearity(point, passives, detector, q=Q_DESIGN):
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
    net = Network(point, passives, detector, q)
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


def balance_gain_db(passives, detector, comparator_offset=0.0):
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
    tap = abs(z_detector / (passives.r_tap + z_detector))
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

    def __init__(self, points, half_points, passives, detector, temperature):
        if len(points) != CODES or len(half_points) != CODES:
            raise ModelError(f"{len(points)} and {len(half_points)} bias points, expected {CODES} each")
        self.points = {False: list(points), True: list(half_points)}
        self.passives = passives
        self.detector = detector
        self.temperature = temperature

    def stages(self, code, half=False, q=Q_DESIGN):
        return small_signal(self.points[half][code], self.passives, self.detector, q)

    def gain_db(self, code, half=False, q=Q_DESIGN):
        return self.stages(code, half, q).gain_db

    def gains_db(self, half=False, q=Q_DESIGN):
        return np.array([self.gain_db(code, half, q) for code in range(CODES)])

    def noise_terms(self, code, half=False, q=Q_DESIGN):
        return noise_terms(self.points[half][code], self.passives, self.detector, self.temperature, q)

    def noise_figure_db(self, code, half=False, q=Q_DESIGN):
        return noise_figure_db(self.noise_terms(code, half, q))

    def linearity(self, code, half=False, q=Q_DESIGN):
        return linearity(self.points[half][code], self.passives, self.detector, q)

    def tone_gains_db(self, q=Q_DESIGN):
        """Gain at the loopback tone, which the search compares, with M1's compression at each code."""
        return np.array([self.gain_db(code, False, q) - self.linearity(code, False, q).compression_db
                         for code in range(CODES)])

    def calibrate(self, comparator_offset=0.0, q=Q_DESIGN, compression=None):
        """The search at the tone and the gain after DONE.

        compression gives the small-signal less tone gain at each code (HALF low), for example
        from a transient run; None takes M1's cubic term, and zero the small-signal gains.
        """
        threshold = balance_gain_db(self.passives, self.detector, comparator_offset)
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
