import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kuro import model
from kuro.model import Device, Detector, ModelError, Passives, Point, Shunt

CASES = Path(__file__).resolve().parent / "cases"
W = model.OMEGA
LOSSLESS = math.inf

# rounded from the model bench at tt, code 10
M1 = Device(gm=33e-3, cm=0.1e-12, gmb=5.9e-3, gds=2.1e-3, cgs=381e-15, cgd=141e-15, cgb=127e-15,
            cds=53e-15, cdb=280e-15, csb=275e-15, noise=4e-22)
M2 = Device(gm=33e-3, cm=0.07e-12, gmb=3.7e-3, gds=1.3e-3, cgs=254e-15, cgd=96e-15, cgb=86e-15,
            cds=37e-15, cdb=80e-15, csb=149e-15, noise=4e-22)
POINT = Point(current=2.3e-3, m1=M1, m2=M2, bias_vb=Shunt(0.9e-3, 38e-15), bias_vcas=Shunt(0.3e-3, 88e-15))
PASSIVES = Passives(c_b=1.88e-12, c_x=10e-15, r_b=3.8e3, gate=Shunt(0, 0.1e-15), vb=Shunt(0, 3.23e-12),
                    vcas=Shunt(0, 3.22e-12), d2=Shunt(0.57e-3, 0.6e-15), c_o=0.52e-12,
                    rfout=Shunt(0.66e-3, 10e-15), r_tap=24.75)
DETECTOR = Detector(input=Shunt(0.63e-3, 0.48e-12), gain=2.85, offset=0.0)


def bare_input(gm, cgs):
    """M1 with only gm and Cgs, a short for C_B and no R_B."""
    device = Device(gm=gm, cm=0, gmb=0, gds=0, cgs=cgs, cgd=0, cgb=0, cds=0, cdb=0, csb=0)
    point = replace(POINT, m1=device, bias_vb=Shunt(0, 0))
    passives = replace(PASSIVES, c_b=1.0, c_x=0.0, r_b=1e18, gate=Shunt(0, 0), vb=Shunt(0, 1.0))
    return point, passives


# INPUT NETWORK

def test_degenerated_gate_has_real_part_gm_le_over_cgs():
    point, _ = bare_input(30e-3, 400e-15)
    stage = model.input_stage(point, LOSSLESS)
    z_gate = 1 / model.input_admittance(stage, 1e-3)
    l_e = model.INDUCTORS["L_E"]
    assert z_gate.real == pytest.approx(30e-3 * l_e / 400e-15, rel=1e-9)
    assert z_gate.imag == pytest.approx(W * l_e - 1 / (W * 400e-15), rel=1e-9)


def test_input_resonant_at_50_ohm_has_no_reflection():
    l_total = model.INDUCTORS["L_B"] + model.INDUCTORS["L_E"]
    cgs = 1 / (W ** 2 * l_total)
    gm = 50 * cgs / model.INDUCTORS["L_E"]
    point, passives = bare_input(gm, cgs)
    y_gate = model.input_admittance(model.input_stage(point, LOSSLESS), 1e-3)
    zin = model.rfin_impedance(point, passives, y_gate, LOSSLESS)
    assert zin == pytest.approx(50, abs=1e-6)
    assert model.db((zin - 50) / (zin + 50)) < -120


def test_inductor_losses_add_to_the_input_resistance():
    point, passives = bare_input(30e-3, 400e-15)
    y_gate = model.input_admittance(model.input_stage(point, 10), 1e-3)
    zin = model.rfin_impedance(point, passives, y_gate, 10)
    losses = sum(model.series_resistance(model.INDUCTORS[name], 10) for name in ("L_B", "L_E"))
    assert zin.real == pytest.approx(30e-3 * model.INDUCTORS["L_E"] / 400e-15 + losses, rel=1e-6)


# INTERSTAGE MATCH

def test_lossless_l_match_current_gain_is_root_of_resistance_ratio():
    low = 15.0
    q_match = W * model.INDUCTORS["L_M"] / low
    high = low * (1 + q_match ** 2)
    c_shunt = q_match / (W * high)
    y_in, gain = model.interstage_match(c_shunt, 1 / low, LOSSLESS)
    assert 1 / y_in == pytest.approx(high, rel=1e-9)
    assert abs(gain) == pytest.approx(math.sqrt(high / low), rel=1e-9)


def test_l_match_loss_lowers_the_current_gain():
    _, lossless = model.interstage_match(150e-15, 1 / 15.0, LOSSLESS)
    _, lossy = model.interstage_match(150e-15, 1 / 15.0, 10)
    assert abs(lossy) < abs(lossless)


# WHOLE AMPLIFIER

def test_stages_agree_with_one_nodal_solve():
    """The same circuit with S and the M2 gate kept as nodes."""
    q = 10
    G, S, D1, S2, CAS, D2, RFOUT = range(7)
    matrix = np.zeros((7, 7), dtype=complex)

    def branch(a, b, y):
        matrix[a, a] += y
        matrix[b, b] += y
        matrix[a, b] -= y
        matrix[b, a] -= y

    m1 = replace(M1, cdb=0.0)
    matrix[np.ix_([G, S, D1], [G, S, D1])] += m1.matrix()
    matrix[np.ix_([CAS, S2, D2], [CAS, S2, D2])] += M2.matrix()
    norton, y_source = model.source_norton(POINT, PASSIVES, q)
    matrix[G, G] += y_source
    matrix[S, S] += 1 / model.inductor("L_E", q)
    matrix[D1, D1] += 1j * W * M1.cdb
    branch(D1, S2, 1 / model.inductor("L_M", q))
    matrix[CAS, CAS] += PASSIVES.vcas.admittance() + POINT.bias_vcas.admittance()
    matrix[D2, D2] += 1 / model.inductor("L_C", q) + PASSIVES.d2.admittance()
    y_rfout, z_co = model.output_network(PASSIVES, DETECTOR)
    branch(D2, RFOUT, 1 / z_co)
    matrix[RFOUT, RFOUT] += y_rfout
    currents = np.zeros(7, dtype=complex)
    currents[G] = norton
    s21 = 2 * np.linalg.solve(matrix, currents)[RFOUT]

    stages = model.small_signal(POINT, PASSIVES, DETECTOR, q)
    assert stages.gain_db == pytest.approx(model.db(s21), abs=1e-9)
    assert 10 < stages.gain_db < 20


def test_device_elements_survive_their_own_admittance():
    y = np.zeros((8, 8), dtype=complex)
    node = {name: k for k, name in enumerate(model.CORE_NODES)}
    order1 = [node["G"], node["S"], node["D1"]]
    order2 = [node["CAS"], node["S2"], node["D2"]]
    y[np.ix_(order1, order1)] += M1.matrix()
    y[np.ix_(order2, order2)] += M2.matrix()
    y[node["VB"], node["VB"]] = POINT.bias_vb.admittance()
    y[node["VCAS"], node["VCAS"]] = POINT.bias_vcas.admittance()
    point = Point.from_admittance(POINT.current, y, M1.noise, M2.noise)
    for built, original in ((point.m1, M1), (point.m2, M2)):
        for name in ("gm", "cm", "gmb", "gds", "cgs", "cgd", "cgb", "cds", "cdb", "csb"):
            assert getattr(built, name) == pytest.approx(getattr(original, name), rel=1e-9, abs=1e-21)
    assert point.bias_vb.c == pytest.approx(POINT.bias_vb.c, rel=1e-9)


# NOISE

def test_lossy_source_inductor_adds_its_resistance_over_50_ohm():
    terms = model.noise_terms(POINT, PASSIVES, DETECTOR, model.T0, q=10)
    r_lb = model.series_resistance(model.INDUCTORS["L_B"], 10)
    assert terms["L_B"] == pytest.approx(r_lb / 50, rel=1e-9)
    assert 10 * math.log10(1 + terms["L_B"]) == pytest.approx(10 * math.log10(1 + r_lb / 50), rel=1e-9)


def test_noiseless_parts_give_zero_noise_figure():
    quiet = replace(POINT, m1=replace(M1, noise=0.0), m2=replace(M2, noise=0.0))
    passives = replace(PASSIVES, r_b=1e18, d2=Shunt(0, 0.6e-15), rfout=Shunt(0, 10e-15), r_tap=0.0)
    detector = replace(DETECTOR, input=Shunt(0, 0.48e-12))
    terms = model.noise_terms(quiet, passives, detector, 300.0, q=LOSSLESS)
    assert model.noise_figure_db(terms) == pytest.approx(0, abs=1e-9)


def test_channel_noise_raises_the_noise_figure():
    low = model.noise_terms(POINT, PASSIVES, DETECTOR, 300.0)
    high = model.noise_terms(replace(POINT, m1=replace(M1, noise=2 * M1.noise)), PASSIVES, DETECTOR, 300.0)
    assert high["M1"] == pytest.approx(2 * low["M1"], rel=1e-9)


# CALIBRATION

STEP_DB = 0.2


def table(threshold):
    # 0.04 dB off the grid, so no code sits on the threshold
    return threshold - 2.54 + STEP_DB * np.arange(model.CODES)


def test_search_picks_largest_code_at_or_under_the_threshold():
    gains = 10 + 0.25 * np.arange(model.CODES)
    assert model.sar_search(gains, 14.0) == 16
    assert model.sar_search(gains, 13.99) == 15
    assert model.sar_search(gains, 5.0) == 0
    assert model.sar_search(gains, 30.0) == 31


def test_an_offset_of_one_step_moves_one_code():
    threshold = model.balance_gain_db(PASSIVES, DETECTOR)
    gains = table(threshold)
    code = model.sar_search(gains, threshold)
    assert code == 12

    # the OUT pin amplitude at balance, and the comparator offset that moves it by one step
    z_detector = 1 / DETECTOR.input.admittance()
    tap = abs(z_detector / (PASSIVES.r_tap + z_detector))
    amplitude = tap * model.tone_emf() / 2 * 10 ** (threshold / 20)
    offset = amplitude * (10 ** (STEP_DB / 20) - 1) * DETECTOR.gain
    up = model.balance_gain_db(PASSIVES, DETECTOR, comparator_offset=offset)
    assert up == pytest.approx(threshold + STEP_DB, abs=1e-9)
    assert model.sar_search(gains, up) == code + 1
    offset = amplitude * (10 ** (-STEP_DB / 20) - 1) * DETECTOR.gain
    assert model.sar_search(gains, model.balance_gain_db(PASSIVES, DETECTOR, comparator_offset=offset)) == code - 1


def test_balance_sits_at_14_db_without_loading():
    unloaded = replace(DETECTOR, input=Shunt(0, 1e-21))
    assert model.balance_gain_db(PASSIVES, unloaded) == pytest.approx(14.0, abs=0.01)


def test_calibrated_gain_takes_the_half_lsb_point():
    points = [replace(POINT, m1=replace(M1, gm=M1.gm * (0.5 + 0.05 * code))) for code in range(model.CODES)]
    half = [replace(POINT, m1=replace(M1, gm=M1.gm * (0.525 + 0.05 * code))) for code in range(model.CODES)]
    kuro = model.Model(points, half, PASSIVES, DETECTOR, 300.0)
    result = kuro.calibrate(compression=0.0)
    low = kuro.gains_db(False)
    assert low[result.code] <= result.threshold_db < low[result.code + 1]
    assert result.gain_db == pytest.approx(kuro.gain_db(result.code, True))
    assert result.error_db == pytest.approx(result.gain_db - 14.0)


# WORST ERROR

def test_worst_error_in_either_order():
    transistor = np.full(model.CODES, 14.0)
    modelled = transistor.copy()
    modelled[3] += 0.2
    modelled[20] -= 0.3
    assert model.gain_error_db(modelled, transistor) == pytest.approx(0.3)
    assert model.gain_error_db(transistor, modelled) == pytest.approx(0.3)
    modelled[20] += 0.6
    assert model.gain_error_db(modelled, transistor) == pytest.approx(0.3)
    assert model.gain_error_db(transistor, modelled) == pytest.approx(0.3)


# BAD INPUTS

def test_appended_runs_are_read():
    rows = model.read_appended(CASES / "model_runs.txt", ["drain", "supply"], 2)
    assert rows.shape == (2, 2)
    assert rows[1, 0] == pytest.approx(1.11541384e-03)


def test_appended_complex_runs_are_read():
    rows = model.read_appended(CASES / "model_runs_complex.txt", ["y_1_1", "y_2_1"], 2, complex_values=True)
    assert rows[0, 1] == pytest.approx(-1.0e-02 - 1.2e-19j)


@pytest.mark.parametrize("name, runs", [
    ("missing.txt", 2),
    ("model_runs.txt", 3),
    ("model_runs_garbled.txt", 2),
    ("model_runs_short_line.txt", 2),
    ("model_runs_nan.txt", 2),
])
def test_bad_run_file_raises(name, runs):
    with pytest.raises(ModelError):
        model.read_appended(CASES / name, ["drain", "supply"], runs)


def test_wrong_vectors_raise():
    with pytest.raises(ModelError):
        model.read_appended(CASES / "model_runs.txt", ["drain", "current"], 2)


@pytest.mark.parametrize("gains", [np.full(31, 14.0), np.append(np.full(31, 14.0), np.nan)])
def test_bad_gain_table_raises(gains):
    with pytest.raises(ModelError):
        model.sar_search(gains, 14.0)
    with pytest.raises(ModelError):
        model.gain_error_db(gains, np.full(model.CODES, 14.0))


def test_missing_bias_points_raise():
    with pytest.raises(ModelError):
        model.Model([POINT] * 31, [POINT] * 32, PASSIVES, DETECTOR, 300.0)


def test_garbled_admittance_raises():
    y = np.full((8, 8), np.nan, dtype=complex)
    with pytest.raises(ModelError):
        Point.from_admittance(1e-3, y, 0.0, 0.0)


# LINEARITY

def test_gate_source_voltage_drives_the_gate_capacitance():
    point, passives = bare_input(30e-3, 400e-15)
    net = model.Network(point, passives, DETECTOR, LOSSLESS)
    voltages = net.solve(net.source())
    gate_current = (model.fold(net.m1, model.SOURCE, net.y_e) @ voltages[[net.G, net.D1]])[0]
    assert gate_current == pytest.approx(1j * W * 400e-15 * net.gate_source(voltages), rel=1e-9)


def test_cubic_coefficient_of_a_known_polynomial_in_either_sign():
    voltages = np.linspace(-0.08, 0.08, 9)
    currents = 1e-3 + 0.03 * voltages + 0.1 * voltages ** 2 + 0.5 * voltages ** 3
    assert model.cubic_coefficient(voltages, currents) == pytest.approx(0.5, rel=1e-6)
    assert model.cubic_coefficient(-voltages, currents) == pytest.approx(0.5, rel=1e-6)
    assert model.cubic_coefficient(voltages, -currents) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("currents", [np.ones(5), np.array([1, 2, 3, np.nan, 5, 6, 7, 8, 9.0])])
def test_cubic_coefficient_short_or_garbled_fails(currents):
    with pytest.raises(ModelError):
        model.cubic_coefficient(np.linspace(-0.08, 0.08, currents.size), currents)


def test_intercept_falls_6_db_for_four_times_the_cubic():
    one = model.linearity(replace(POINT, cubic=-0.4, headroom=0.8), PASSIVES, DETECTOR)
    four = model.linearity(replace(POINT, cubic=-1.6, headroom=0.8), PASSIVES, DETECTOR)
    assert one.iip3_dbm - four.iip3_dbm == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_linearity_without_a_cubic_fails():
    with pytest.raises(ModelError):
        model.linearity(POINT, PASSIVES, DETECTOR)
