import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kuro import model
from kuro.model import Core, Detector, Device, ModelError, Overlap, Passives, Point, Shunt

CASES = Path(__file__).resolve().parent / "cases"
W = model.OMEGA
LOSSLESS = math.inf

# rounded from the model bench at tt, code 10
OVERLAP1 = Overlap(gs=126e-15, gd=126e-15, gb=0.0)
OVERLAP2 = Overlap(gs=87e-15, gd=87e-15, gb=0.0)
M1 = Device(gm=33.6e-3, gds=2.15e-3, gmb=5.9e-3, cgg=350e-15, cgs=-239e-15, cgd=0.3e-15, cdg=-101e-15,
            cdd=0.2e-15, cds=122e-15, csg=-150e-15, csd=-0.4e-15, css=183e-15, capbd=168e-15, capbs=227e-15,
            overlap=OVERLAP1, noise=6.4e-22)
M2 = Device(gm=33.6e-3, gds=1.31e-3, gmb=3.7e-3, cgg=228e-15, cgs=-155e-15, cgd=1.5e-15, cdg=-66e-15,
            cdd=-0.7e-15, cds=75e-15, csg=-99e-15, csd=-1.1e-15, css=113e-15, capbd=76e-15, capbs=121e-15,
            overlap=OVERLAP2, noise=6.4e-22)
POINT = Point(current=1.95e-3, m1=M1, m2=M2, bias_vb=Shunt(0.88e-3, 47e-15), bias_vcas=Shunt(0.28e-3, 97e-15))
WIRING = {("D1", "G"): 14.7e-15, ("D1", "S"): 52.3e-15, ("D1", "S2"): 0.3e-15, ("D1", "VSS"): 10.0e-15,
          ("D2", "S2"): 36.5e-15, ("D2", "VCAS"): 10.4e-15, ("D2", "VSS"): 5.1e-15, ("G", "S"): 17.4e-15,
          ("G", "VSS"): 15.2e-15, ("S", "VSS"): 6.6e-15, ("S2", "VCAS"): 13.1e-15, ("S2", "VSS"): 6.0e-15,
          ("VCAS", "VSS"): 11.3e-15}
LOADS = {"G": 6e-15, "S": 5e-15, "D1": 8e-15, "S2": 8e-15, "D2": 8e-15, "RFOUT_TAP": 4e-15}
CORE = Core(wiring=WIRING, c_m=Shunt(0, 102e-15), gate_m1=2.27, gate_m2=3.05, loads=LOADS)
BARE_CORE = Core(wiring={}, c_m=Shunt(0, 0), gate_m1=0.0, gate_m2=0.0)
PASSIVES = Passives(c_b=1.88e-12, c_x=10e-15, r_b=3.8e3, gate=Shunt(0, 0.1e-15), vb=Shunt(0, 3.23e-12),
                    vcas=Shunt(0, 3.22e-12), d2=Shunt(0.57e-3, 0.6e-15), c_o=0.52e-12,
                    rfout=Shunt(0.66e-3, 10e-15), r_tap=24.75)
DETECTOR = Detector(input=Shunt(0.63e-3, 0.48e-12), gain=2.85, offset=0.0)


def bare_device(gm, cgs):
    """gm and a gate-source capacitance alone."""
    return Device(gm=gm, gds=0, gmb=0, cgg=cgs, cgs=-cgs, cgd=0, cdg=0, cdd=0, cds=0, csg=-cgs, csd=0, css=cgs,
                  capbd=0, capbs=0, overlap=Overlap(0.0, 0.0, 0.0))


def bare_input(gm, cgs):
    """M1 with only gm and Cgs, a short for C_B and no R_B."""
    point = replace(POINT, m1=bare_device(gm, cgs), bias_vb=Shunt(0, 0))
    passives = replace(PASSIVES, c_b=1.0, c_x=0.0, r_b=1e18, gate=Shunt(0, 0), vb=Shunt(0, 1.0))
    return point, passives


# INPUT NETWORK

def test_degenerated_gate_has_real_part_gm_le_over_cgs():
    point, _ = bare_input(30e-3, 400e-15)
    stage = model.input_stage(point, BARE_CORE, LOSSLESS)
    z_gate = 1 / model.input_admittance(stage, 1e-3)
    l_e = model.INDUCTORS["L_E"]
    assert z_gate.real == pytest.approx(30e-3 * l_e / 400e-15, rel=1e-9)
    assert z_gate.imag == pytest.approx(W * l_e - 1 / (W * 400e-15), rel=1e-9)
    assert model.degenerated_input(point.m1, LOSSLESS) == pytest.approx(z_gate, rel=1e-9)


def test_input_resonant_at_50_ohm_has_no_reflection():
    l_total = model.INDUCTORS["L_B"] + model.INDUCTORS["L_E"]
    cgs = 1 / (W ** 2 * l_total)
    gm = 50 * cgs / model.INDUCTORS["L_E"]
    point, passives = bare_input(gm, cgs)
    y_gate = model.input_admittance(model.input_stage(point, BARE_CORE, LOSSLESS), 1e-3)
    zin = model.rfin_impedance(point, BARE_CORE, passives, y_gate, LOSSLESS)
    assert zin == pytest.approx(50, abs=1e-6)
    assert model.db((zin - 50) / (zin + 50)) < -120


def test_inductor_losses_and_gate_resistance_add_to_the_input_resistance():
    point, passives = bare_input(30e-3, 400e-15)
    core = replace(BARE_CORE, gate_m1=2.0)
    y_gate = model.series(2.0, model.input_admittance(model.input_stage(point, core, 10), 1e-3))
    zin = model.rfin_impedance(point, core, passives, y_gate, 10)
    losses = sum(model.series_resistance(model.INDUCTORS[name], 10) for name in ("L_B", "L_E"))
    assert zin.real == pytest.approx(30e-3 * model.INDUCTORS["L_E"] / 400e-15 + losses + 2.0, rel=1e-6)


# DEVICES

def test_overlaps_are_the_card_times_the_width():
    card = {"cgso": 2.449068e-10, "cgdo": 2.449068e-10, "cgbo": 1e-13, "cf": 1.4067e-12, "dlc": 9.87908e-9, "dwc": 0.0}
    overlap = Overlap.from_card(card, 4e-6, 0.15e-6, 128)
    # as ngspice reports cgso and cgdo of M1, 128 fingers of 4 um
    assert overlap.gs == pytest.approx(1.26113e-13, rel=1e-5)
    assert overlap.gd == pytest.approx(1.26113e-13, rel=1e-5)
    assert overlap.gb == pytest.approx(1.6671e-18, rel=1e-4)


def test_branch_capacitances_add_overlaps_to_the_intrinsic_ones():
    assert M1.c_gd == pytest.approx(126e-15 - 0.3e-15)
    assert M1.c_gs == pytest.approx(126e-15 + 239e-15)
    assert M1.c_gb == pytest.approx(350e-15 - 239e-15 + 0.3e-15)
    assert M1.c_m == pytest.approx(0.3e-15 + 101e-15)
    y = M1.matrix()
    assert y[model.GATE, model.DRAIN] == pytest.approx(-1j * W * M1.c_gd)
    assert y[model.DRAIN, model.GATE] == pytest.approx(M1.gm - 1j * W * (M1.c_gd + M1.c_m))
    assert y[model.DRAIN, model.DRAIN].real == pytest.approx(M1.gds)


def test_a_swapped_sign_of_the_gate_drain_charge_shows():
    flipped = replace(M1, cgd=-M1.cgd, cdg=-M1.cdg)
    assert abs(flipped.matrix()[model.DRAIN, model.GATE] - M1.matrix()[model.DRAIN, model.GATE]) > 0.05 * M1.gm


@pytest.mark.parametrize("values", [
    {name: 1e-15 for name in model.OPERATING_POINT if name != "capbd"},
    dict({name: 1e-15 for name in model.OPERATING_POINT}, gm=math.nan),
    dict({name: 1e-15 for name in model.OPERATING_POINT}, gm=-1e-3),
])
def test_missing_or_garbled_operating_point_fails(values):
    with pytest.raises(ModelError):
        Device.from_operating_point(values, OVERLAP1)


def test_card_without_an_overlap_fails():
    with pytest.raises(ModelError):
        Overlap.from_card({"cgso": 2.4e-10, "cgbo": 1e-13, "cf": 1e-12, "dlc": 1e-8, "dwc": 0}, 4e-6, 0.15e-6, 128)


# INTERSTAGE MATCH

def test_lossless_l_match_current_gain_is_root_of_resistance_ratio():
    low = 15.0
    q_match = W * model.INDUCTORS["L_M"] / low
    high = low * (1 + q_match ** 2)
    core = replace(BARE_CORE, c_m=Shunt(0, q_match / (W * high)))
    y_in, gain = model.interstage_match(core, 1 / low, LOSSLESS)
    assert 1 / y_in == pytest.approx(high, rel=1e-9)
    assert abs(gain) == pytest.approx(math.sqrt(high / low), rel=1e-9)


def test_l_match_loss_lowers_the_current_gain():
    core = replace(BARE_CORE, c_m=Shunt(0, 150e-15))
    _, lossless = model.interstage_match(core, 1 / 15.0, LOSSLESS)
    _, lossy = model.interstage_match(core, 1 / 15.0, 10)
    assert abs(lossy) < abs(lossless)


def test_d1_wiring_and_load_join_the_shunt_arm():
    alone = replace(BARE_CORE, c_m=Shunt(0, 150e-15))
    split = replace(BARE_CORE, c_m=Shunt(0, 100e-15), wiring={("D1", "VSS"): 30e-15}, loads={"D1": 20e-15})
    assert model.interstage_match(split, 1 / 15.0, 10)[0] == pytest.approx(
        model.interstage_match(alone, 1 / 15.0, 10)[0], rel=1e-12)


# WHOLE AMPLIFIER

def test_stages_agree_with_one_nodal_solve():
    """The cascade of stages and the Network of the noise terms are the same circuit."""
    net = model.Network(POINT, CORE, PASSIVES, DETECTOR, 10)
    s21 = 2 * net.solve(net.source())[net.RFOUT]
    stages = model.small_signal(POINT, CORE, PASSIVES, DETECTOR, 10)
    assert stages.gain_db == pytest.approx(model.db(s21), abs=1e-9)
    assert 12 < stages.gain_db < 16


def test_gate_resistance_costs_gain():
    with_gates = model.small_signal(POINT, CORE, PASSIVES, DETECTOR).gain_db
    shorted = model.small_signal(POINT, replace(CORE, gate_m1=0.0, gate_m2=0.0), PASSIVES, DETECTOR).gain_db
    assert 0.02 < shorted - with_gates < 0.5


def test_overlaps_move_the_gain_by_a_decibel():
    """The device check in test_device.py holds the overlaps to 1%, since without them the gain moves this much."""
    bare = replace(POINT, m1=replace(M1, overlap=Overlap(0, 0, 0)), m2=replace(M2, overlap=Overlap(0, 0, 0)))
    difference = (model.small_signal(bare, CORE, PASSIVES, DETECTOR).gain_db
                  - model.small_signal(POINT, CORE, PASSIVES, DETECTOR).gain_db)
    assert abs(difference) > 0.5


# NOISE

def test_lossy_source_inductor_adds_its_resistance_over_50_ohm():
    terms = model.noise_terms(POINT, CORE, PASSIVES, DETECTOR, model.T0, q=10)
    r_lb = model.series_resistance(model.INDUCTORS["L_B"], 10)
    assert terms["L_B"] == pytest.approx(r_lb / 50, rel=1e-9)


def test_gate_resistance_adds_its_resistance_over_the_source():
    """With no shunt at the G net, RG1 is in series with the source, so its term is RG1 over 50 ohm."""
    point, passives = bare_input(30e-3, 400e-15)
    core = replace(BARE_CORE, gate_m1=2.0)
    terms = model.noise_terms(point, core, passives, DETECTOR, model.T0, q=10)
    assert terms["RG1"] == pytest.approx(2.0 / 50, rel=1e-6)


def test_noiseless_parts_give_zero_noise_figure():
    quiet = replace(POINT, m1=replace(M1, noise=0.0), m2=replace(M2, noise=0.0))
    passives = replace(PASSIVES, r_b=1e18, d2=Shunt(0, 0.6e-15), rfout=Shunt(0, 10e-15), r_tap=0.0)
    detector = replace(DETECTOR, input=Shunt(0, 0.48e-12))
    terms = model.noise_terms(quiet, BARE_CORE, passives, detector, 300.0, q=LOSSLESS)
    assert model.noise_figure_db(terms) == pytest.approx(0, abs=1e-9)


def test_channel_noise_raises_the_noise_figure():
    low = model.noise_terms(POINT, CORE, PASSIVES, DETECTOR, 300.0)
    high = model.noise_terms(replace(POINT, m1=replace(M1, noise=2 * M1.noise)), CORE, PASSIVES, DETECTOR, 300.0)
    assert high["M1"] == pytest.approx(2 * low["M1"], rel=1e-9)
    assert high["M2"] == pytest.approx(low["M2"], rel=1e-9)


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
    threshold = model.balance_gain_db(BARE_CORE, PASSIVES, DETECTOR)
    gains = table(threshold)
    code = model.sar_search(gains, threshold)
    assert code == 12

    # the OUT pin amplitude at balance, and the comparator offset that moves it by one step
    z_detector = 1 / DETECTOR.input.admittance()
    tap = abs(z_detector / (PASSIVES.r_tap + z_detector))
    amplitude = tap * model.tone_emf() / 2 * 10 ** (threshold / 20)
    offset = amplitude * (10 ** (STEP_DB / 20) - 1) * DETECTOR.gain
    up = model.balance_gain_db(BARE_CORE, PASSIVES, DETECTOR, comparator_offset=offset)
    assert up == pytest.approx(threshold + STEP_DB, abs=1e-9)
    assert model.sar_search(gains, up) == code + 1
    offset = amplitude * (10 ** (-STEP_DB / 20) - 1) * DETECTOR.gain
    assert model.sar_search(gains, model.balance_gain_db(BARE_CORE, PASSIVES, DETECTOR, comparator_offset=offset)) == code - 1


def test_balance_sits_at_14_db_without_loading():
    unloaded = replace(DETECTOR, input=Shunt(0, 1e-21))
    assert model.balance_gain_db(BARE_CORE, PASSIVES, unloaded) == pytest.approx(14.0, abs=0.01)


def test_calibrated_gain_takes_the_half_lsb_point():
    points = [replace(POINT, m1=replace(M1, gm=M1.gm * (0.5 + 0.05 * code))) for code in range(model.CODES)]
    half = [replace(POINT, m1=replace(M1, gm=M1.gm * (0.525 + 0.05 * code))) for code in range(model.CODES)]
    kuro = model.Model(points, half, CORE, PASSIVES, DETECTOR, 300.0)
    result = kuro.calibrate(compression=0.0)
    low = kuro.gains_db(False)
    assert low[result.code] <= result.threshold_db < low[result.code + 1]
    assert result.gain_db == pytest.approx(kuro.gain_db(result.code, True))
    assert result.error_db == pytest.approx(result.gain_db - 14.0)


# TRIM

# an ideal bank: fixed MIM, binary slice MIMs, each switch an on-resistance or an off capacitance
FIXED_F = 60e-15
SLICE_F = (20e-15, 40e-15, 80e-15)
SWITCH_ON_OHM = 30.0
SWITCH_OFF_F = 5e-15


def slice_admittance(mim, on, factor=1.0):
    rest = SWITCH_ON_OHM if on else 1 / (1j * W * SWITCH_OFF_F)
    return 1 / (1 / (1j * W * factor * mim) + rest)


def bank(factor=1.0):
    return [1j * W * factor * FIXED_F + sum(slice_admittance(mim, code >> k & 1, factor) for k, mim in enumerate(SLICE_F))
            for code in range(model.TRIM_CODES)]


def ideal_trim(shunts=None):
    shunts = bank() if shunts is None else shunts
    return model.Trim(shunts=tuple(Shunt.from_admittance(y) for y in shunts), fixed=Shunt(0, FIXED_F),
                      mims=tuple(Shunt(0, mim) for mim in SLICE_F),
                      slices=tuple((Shunt.from_admittance(slice_admittance(mim, False)),
                                    Shunt.from_admittance(slice_admittance(mim, True))) for mim in SLICE_F))


def test_trim_gives_the_measured_shunt_at_each_code():
    trim = ideal_trim()
    for code, y in enumerate(bank()):
        assert trim.shunt(code).admittance() == pytest.approx(y, rel=1e-12)


@pytest.mark.parametrize("factor", [0.85, 1.11])
def test_scaled_mims_give_the_bank_built_with_them(factor):
    trim = ideal_trim()
    for code, y in enumerate(bank(factor)):
        assert trim.shunt(code, factor).admittance() == pytest.approx(y, rel=1e-9)


def test_with_ideal_switches_the_shunt_scales_with_its_mims():
    # a switch that shorts when on, and opens when off, leaves MIM capacitance alone
    shunts = [1j * W * (FIXED_F + sum(mim for k, mim in enumerate(SLICE_F) if code >> k & 1))
              for code in range(model.TRIM_CODES)]
    trim = model.Trim(shunts=tuple(Shunt.from_admittance(y) for y in shunts), fixed=Shunt(0, FIXED_F),
                      mims=tuple(Shunt(0, mim) for mim in SLICE_F),
                      slices=tuple((Shunt(0, 1e-24), Shunt(0, mim)) for mim in SLICE_F))
    assert trim.shunt(5, 1.1).c == pytest.approx(1.1 * (FIXED_F + 20e-15 + 80e-15), rel=1e-6)
    assert trim.shunt(0, 0.9).c == pytest.approx(0.9 * FIXED_F, rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda parts: {**parts, "shunts": parts["shunts"][:7]},
    lambda parts: {**parts, "shunts": parts["shunts"][::-1]},
    lambda parts: {**parts, "mims": parts["mims"][:2]},
    lambda parts: {**parts, "slices": tuple(pair[:1] for pair in parts["slices"])},
    lambda parts: {**parts, "fixed": Shunt(0, math.nan)},
    lambda parts: {**parts, "mims": (Shunt(0, 0.0),) + parts["mims"][1:]},
])
def test_garbled_trim_fails(change):
    trim = ideal_trim()
    parts = {"shunts": trim.shunts, "fixed": trim.fixed, "mims": trim.mims, "slices": trim.slices}
    with pytest.raises(ModelError):
        model.Trim(**change(parts))


@pytest.mark.parametrize("code, factor", [(8, 1.0), (-1, 1.0), (4, 0.0)])
def test_a_trim_code_or_factor_out_of_range_fails(code, factor):
    with pytest.raises(ModelError):
        ideal_trim().shunt(code, factor)


def test_less_shunt_at_d1_gives_more_gain():
    trim = ideal_trim()
    kuro = model.Model([POINT] * model.CODES, [POINT] * model.CODES, CORE, PASSIVES, DETECTOR, 300.0, trim)
    gains = [kuro.with_trim(code).gain_db(0) for code in range(model.TRIM_CODES)]
    assert np.all(np.diff(gains) < 0)
    assert kuro.with_trim(3).core.c_m == trim.shunt(3)
    assert kuro.with_trim(3).points == kuro.points


def test_a_model_without_a_trim_table_fails():
    kuro = model.Model([POINT] * model.CODES, [POINT] * model.CODES, CORE, PASSIVES, DETECTOR, 300.0)
    with pytest.raises(ModelError):
        kuro.with_trim(0)


def test_current_at_14_db_is_read_between_codes():
    points = [replace(POINT, current=1e-3 * (1 + 0.1 * code), m1=replace(M1, gm=M1.gm * (0.5 + 0.05 * code)))
              for code in range(model.CODES)]
    kuro = model.Model(points, points, CORE, PASSIVES, DETECTOR, 300.0)
    gains = kuro.gains_db()
    code = int(np.searchsorted(gains, 14.0)) - 1
    share = (14.0 - gains[code]) / (gains[code + 1] - gains[code])
    assert kuro.current_at_gain() == pytest.approx(points[code].current + share * 0.1e-3, rel=1e-12)
    with pytest.raises(ModelError):
        kuro.current_at_gain(gains[-1] + 1)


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
        model.Model([POINT] * 31, [POINT] * 32, CORE, PASSIVES, DETECTOR, 300.0)


# LINEARITY

def test_gate_source_voltage_drives_the_gate_capacitance():
    point, passives = bare_input(30e-3, 400e-15)
    net = model.Network(point, BARE_CORE, passives, DETECTOR, LOSSLESS)
    voltages = net.solve(net.source())
    gate_current = (point.m1.matrix() @ voltages[[net.G, net.S, net.D1]])[model.GATE]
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
    one = model.linearity(replace(POINT, cubic=-0.4, headroom=0.8), CORE, PASSIVES, DETECTOR)
    four = model.linearity(replace(POINT, cubic=-1.6, headroom=0.8), CORE, PASSIVES, DETECTOR)
    assert one.iip3_dbm - four.iip3_dbm == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_linearity_without_a_cubic_fails():
    with pytest.raises(ModelError):
        model.linearity(POINT, CORE, PASSIVES, DETECTOR)
