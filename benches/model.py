import csv
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuro import measure, model, spice  # noqa: E402

FREQUENCY = model.FREQUENCY
STATES = 2 * model.CODES     # every code with HALF low, then with HALF high
PROBE_OHM = 1e9
GATE_STEPS = [step * 0.02 for step in range(-4, 5)]   # V on the M1 gate for its cubic term
# bench nodes, in the order of model.CORE_NODES and model.PASSIVE_NODES
CORE_PORTS = ["G", "S", "D1", "S2", "D2", "CAS", "VB", "VCAS"]
PASSIVE_PORTS = ["QX", "QG", "QVB", "QVCAS", "QD2", "QRFOUT", "QTAP", "DIN"]
DET_LEVELS = {"low": 0.080, "high": 0.098}   # V at the pin, the steps of the det bench

LEVELS = """Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Ven EN 0 {vdd}
Vhalf HALF 0 0
Vdeten DET_EN 0 {vdd}
""" + "\n".join(f"Vcode{bit} CODE{bit} 0 0" for bit in range(5))


def state_loop(body):
    """A .control loop over the 32 codes with HALF low, then again with HALF high."""
    return f"""set code_value = 0
set half_value = 0
repeat {STATES}
  let rest = $code_value
  let bit = 0
  while bit < 5
    let level = $supply_value * (rest - 2 * floor(rest / 2))
    alter vcode$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let level = $supply_value * $half_value
  alter vhalf dc = $&level
{body}
  let next = $code_value + 1
  set code_value = "$&next"
  if $code_value > 31
    set code_value = 0
    set half_value = 1
  end
end"""


def loop_control(body):
    """The start of the control section: an operating point for the supply, then the state loop."""
    return f""".options num_threads=1 sparse
.control
set norefvalue
set wr_vecnames
set wr_singlescale
set appendwrite
op
set supply_value = "$&v(vdd)"
{state_loop(body)}"""


def blocks_deck(env):
    """The core, bias and detector input at every code, then the passives once."""
    losses = {name: model.series_resistance(value, model.Q_DESIGN) for name, value in model.INDUCTORS.items()}
    ports = "\n".join(f"Vp{k} P{k} 0 dc 0 ac {1 if k == 1 else 0} portnum {k} z0 50\nCp{k} P{k} {node} 1u"
                      for k, node in enumerate(CORE_PORTS, start=1))
    passive_sources = "\n".join(f"Vq{k} {node} 0 dc 0 ac 0" for k, node in enumerate(PASSIVE_PORTS, start=1))
    core_y = " ".join(f"y_{row}_{column}" for row in range(1, 9) for column in range(1, 9))
    passive_i = " ".join(f"i(vq{k})" for k in range(1, 9))
    noise = ("onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8", "onoise_rprobe1",
             "onoise.m.xcore.xm2.msky130_fd_pr__nfet_01v8", "onoise_rprobe2")
    steps = []
    for k, step in enumerate(GATE_STEPS):
        steps += [f"  alter vstep dc = {step:.6g}", "  op", f'  set step{k} = "$&lfeedc#branch"']
    steps += ["  alter vstep dc = 0"] + [f"  let step{k} = $step{k}" for k in range(len(GATE_STEPS))]
    steps += ["  wrdata steps.txt " + " ".join(f"step{k}" for k in range(len(GATE_STEPS)))]
    gate_steps = "\n".join(steps)
    body = f"""  op
  let drain = lfeedc#branch
  let source2 = v(S2)
  wrdata bias.txt drain source2
  sp lin 1 {FREQUENCY} {FREQUENCY}
  wrdata core.txt {core_y}
  noise v(D1) vp1 lin 1 {FREQUENCY} {FREQUENCY} 1
  let m1 = {noise[0]}
  let probe1 = {noise[1]}
  wrdata noise_m1.txt m1 probe1
  noise v(D2) vp1 lin 1 {FREQUENCY} {FREQUENCY} 1
  let m2 = {noise[2]}
  let probe2 = {noise[3]}
  wrdata noise_m2.txt m2 probe2
{gate_steps}
  destroy all"""
    passive_columns = "\n".join(
        f"alter vq{k} ac = 1\nac lin 1 {FREQUENCY} {FREQUENCY}\nwrdata passives.txt {passive_i}\nalter vq{k} ac = 0"
        for k in range(1, 9))
    return spice.with_models(f"""KURO model blocks, the core, bias and detector input at every code and the passives
* SUPPLY, REFERENCE AND LOGIC LEVELS
{LEVELS}

* BIAS AND DETECTORS
* CALREF sees 25 ohm, as from the bench's 50 ohm source and termination
Xbias IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN VB VCAS TAIL_OUT TAIL_REF VDD 0 lna_bias
Xdetout DIN HOLD_OUT TAIL_OUT DET_EN VDD 0 det_rect
Xdetref CALREF HOLD_REF TAIL_REF DET_EN VDD 0 det_rect
Rref CALREF 0 25

* CORE
* Bias tees set the DC of the circuit, with the series resistance of each inductor in its feed.
Xcore G S D1 S2 D2 CAS 0 lna_core
* Vstep moves the M1 gate alone at DC, for the cubic term of the drain current
Vstep VB VBSTEP dc 0
LfeedG VBSTEP G 1m
LfeedS S FS 1m
RfeedS FS 0 {losses['L_E']:.6g}
LfeedM D1 FM 1m
RfeedM FM S2 {losses['L_M']:.6g}
LfeedC VDD FC 1m
RfeedC FC D2 {losses['L_C']:.6g}
LfeedCAS VCAS CAS 1m
* Probes across the channels, so that their noise has the same transfer as the channel noise
Rprobe1 D1 S {PROBE_OHM:g}
Rprobe2 D2 S2 {PROBE_OHM:g}

* PORTS
{ports}

* PASSIVES
* each node driven in turn, R_C's end at VDD held at AC ground as in the circuit,
* and the detector tap of spice/kuro.spice
Xpass QX QG QVB QVCAS QD2 QRFOUT VDD 0 lna_pass
XRT QTAP 0 sky130_fd_pr__res_generic_po w=2 l=1
{passive_sources}

{loop_control(body)}

* PASSIVES AND DETECTOR INPUT
alter vp1 ac = 0
{passive_columns}
.endc
.end
""", env)


def analog_deck(env):
    """Transistor S21 and S11 of kuro_analog at every code, HALF low and then high, detectors on."""
    body = f"""  op
  sp lin 1 {FREQUENCY} {FREQUENCY}
  wrdata analog.txt s_2_1 s_1_1
  noise v(RFOUT) v1 lin 1 {FREQUENCY} {FREQUENCY}
  let density = inoise_spectrum
  wrdata analog_noise.txt density
  destroy all"""
    return spice.with_models(f"""KURO model bench, transistor S-parameters of kuro_analog at every code
.include $ROOT/spice/kuro.spice

* SUPPLY, REFERENCE AND LOGIC LEVELS AFTER DONE
{LEVELS}
Vstrobe STROBE 0 0
Rref CALREF 0 25

* PORTS
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP VDD 0 kuro_analog

{loop_control(body)}
.endc
.end
""", env)


def detector_deck(env):
    """OUT rectifier stepped through 80, 89.1 and 98 mV at its pin, REF held at 89.1 mV."""
    period = 1 / FREQUENCY
    window = 20 * period
    mid = model.REFERENCE_EMF / 2
    ends = {"low": 199.5e-9, "mid": 299.5e-9, "high": 399.5e-9}
    measures = "\n".join(f"meas tran {name} avg v(hold_out) from={end - window:.6e} to={end:.6e}"
                         for name, end in ends.items())
    return spice.with_models(f"""KURO model bench, detector conversion gain and offset at 89 mV
* SUPPLY, REFERENCE AND LOGIC LEVELS
{LEVELS}

* BIAS
* with the LNA's own decoupling on VB and VCAS
Xbias IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN VB VCAS TAIL_OUT TAIL_REF VDD 0 lna_bias
XCVB VB 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCVCAS VCAS 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* RF SOURCES
* twice the pin amplitude behind 50 ohm, with 50 ohm at the pin, as at CALREF
Vstair STAIR 0 pwl(0 {DET_LEVELS['low']} 200n {DET_LEVELS['low']} 200.5n {mid:.6g} 300n {mid:.6g} 300.5n {DET_LEVELS['high']})
Bout GEN_OUT 0 v=2*v(STAIR)*sin(2*pi*{FREQUENCY}*time)
Rgo GEN_OUT DOUT 50
Rto DOUT 0 50
Vref GEN_REF 0 sin(0 {model.REFERENCE_EMF} {FREQUENCY})
Rgr GEN_REF CALREF 50
Rtr CALREF 0 50

* DETECTORS
Xdetout DOUT HOLD_OUT TAIL_OUT DET_EN VDD 0 det_rect
Xdetref CALREF HOLD_REF TAIL_REF DET_EN VDD 0 det_rect

.options num_threads=1
.control
set norefvalue
set numdgt = 10
save v(hold_out) v(hold_ref)
tran 10p 400n 0 10p
{measures}
meas tran ref avg v(hold_ref) from={ends['mid'] - window:.6e} to={ends['mid']:.6e}
print low mid high ref
.endc
.end
""", env)


# READING THE RUNS

def printed(log, names, folder):
    values = {}
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in names:
            try:
                values[fields[0].strip()] = float(fields[1].split()[0])
            except (ValueError, IndexError) as error:
                raise model.ModelError(f"{folder}/run.log: {line.strip()}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise model.ModelError(f"{folder}/run.log has no {', '.join(missing)}")
    return values


def channel_noise(device, probe, kelvin):
    """Drain noise in A^2/Hz from the output noise of the device and of its probe resistor."""
    return 4 * model.BOLTZMANN * kelvin / PROBE_OHM * (device / probe) ** 2


def block_model(folder, kelvin, vdd, detector_log):
    core_names = [f"y_{row}_{column}" for row in range(1, 9) for column in range(1, 9)]
    core = model.read_appended(folder / "core.txt", core_names, STATES, complex_values=True)
    bias = model.read_appended(folder / "bias.txt", ["drain", "source2"], STATES)
    drain = bias[:, 0]
    # M2 leaves saturation once D2 swings down to its source plus about 0.1 V
    headroom = vdd - bias[:, 1] - model.CASCODE_SATURATION
    noise_m1 = model.read_appended(folder / "noise_m1.txt", ["m1", "probe1"], STATES)
    noise_m2 = model.read_appended(folder / "noise_m2.txt", ["m2", "probe2"], STATES)
    steps = model.read_appended(folder / "steps.txt", [f"step{k}" for k in range(len(GATE_STEPS))], STATES)
    points = [replace(model.Point.from_admittance(drain[k], core[k].reshape(8, 8),
                                                  channel_noise(*noise_m1[k], kelvin), channel_noise(*noise_m2[k], kelvin)),
                      cubic=model.cubic_coefficient(GATE_STEPS, steps[k]), headroom=headroom[k])
              for k in range(STATES)]

    # each run drives one node, and the currents into the circuit give one column of Y
    columns = model.read_appended(folder / "passives.txt", [f"i(vq{k})" for k in range(1, 9)], 8,
                                  complex_values=True)
    passive_y = -columns.T
    passives = model.Passives.from_admittance(passive_y)

    holds = printed(detector_log, ["low", "mid", "high", "ref"], "detector")
    gain = (holds["high"] - holds["low"]) / (DET_LEVELS["high"] - DET_LEVELS["low"])
    if not gain > 0:
        raise model.ModelError(f"detector conversion gain {gain:g} is not positive")
    det = model.PASSIVE_NODES.index("DET")
    detector = model.Detector(model.Shunt.from_admittance(passive_y[det, det]), gain,
                              (holds["ref"] - holds["mid"]) / gain)
    return model.Model(points[:model.CODES], points[model.CODES:], passives, detector, kelvin)


def transistor_runs(folder):
    s = model.read_appended(folder / "analog.txt", ["s_2_1", "s_1_1"], STATES, complex_values=True)
    noise = model.read_appended(folder / "analog_noise.txt", ["density"], STATES)[:, 0]
    gains = 20 * np.log10(np.abs(s[:, 0]))
    s11 = 20 * np.log10(np.abs(s[:, 1]))
    nf = np.array([measure.noise_figure_db(density) for density in noise])
    return {"gain": (gains[:model.CODES], gains[model.CODES:]), "s11": s11, "nf": nf}


# MAIN

def main():
    env = spice.environment()
    folder = env["folder"]
    kelvin = env["temp"] + 273.15

    spice.run(folder / "blocks", blocks_deck(env))
    detector_log = spice.run(folder / "detector", detector_deck(env))
    spice.run(folder / "analog", analog_deck(env))

    kuro = block_model(folder / "blocks", kelvin, env["vdd"], detector_log)
    transistor = transistor_runs(folder / "analog")

    # GAIN AGAINST THE TRANSISTORS
    low, high = kuro.gains_db(False), kuro.gains_db(True)

    # CALIBRATION AND NOISE
    calibration = kuro.calibrate()
    code = calibration.code
    linear = kuro.linearity(code)
    state = model.CODES + code
    stages = kuro.stages(code, True)
    terms = kuro.noise_terms(code, True)
    point = kuro.points[True][code]
    m1, m2 = point.m1, point.m2

    figures = {
        "gain_err_db": model.gain_error_db(low, transistor["gain"][0]),
        "gain_err_half_db": model.gain_error_db(high, transistor["gain"][1]),
        "gain_err_mean_db": np.mean(low - transistor["gain"][0]),
        "gain_code0_db": low[0],
        "transistor_code0_db": transistor["gain"][0][0],
        "gain_at_code_db": low[code],
        "transistor_at_code_db": transistor["gain"][0][code],
        "gain_code31_db": low[31],
        "transistor_code31_db": transistor["gain"][0][31],
        "code": code,
        "gain_cal_db": calibration.gain_db,
        "transistor_cal_db": transistor["gain"][1][code],
        "cal_error_db": calibration.error_db,
        "balance_db": calibration.threshold_db,
        "code_small_signal": kuro.calibrate(compression=0.0).code,
        "compression_db": linear.compression_db,
        "iip3_dbm": linear.iip3_dbm,
        "p1db_dbm": linear.p1db_dbm,
        "nf_db": model.noise_figure_db(terms),
        "transistor_nf_db": transistor["nf"][state],
        "s11_db": stages.s11_db,
        "transistor_s11_db": transistor["s11"][state],
        "det_gain_mv_mv": kuro.detector.gain,
        "det_offset_mv": kuro.detector.offset * 1e3,
        "current_code0_ma": kuro.points[False][0].current * 1e3,
        "current_ma": point.current * 1e3,
        "current_code31_ma": kuro.points[False][31].current * 1e3,
        "gm1_ms": m1.gm * 1e3,
        "cgs1_ff": m1.cgs * 1e15,
        "cgd1_ff": m1.cgd * 1e15,
        "cgb1_ff": m1.cgb * 1e15,
        "ro1_ohm": 1 / m1.gds,
        "cd1_ff": m1.cdb * 1e15,
        "gm2_ms": m2.gm * 1e3,
        "degeneration_ohm": m1.gm * model.INDUCTORS["L_E"] / m1.cgs,
        "gate_re_ohm": stages.gate_impedance.real,
        "match_current_gain": abs(stages.match_current_gain),
    }
    figures.update({f"nf_term_{name.lower()}": value for name, value in terms.items()})

    with open(folder / "model_gain.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "model_gain_db", "transistor_gain_db"])
        for k in range(model.CODES):
            writer.writerow([k, f"{low[k]:.4f}", f"{transistor['gain'][0][k]:.4f}"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, measure.MeasureError) as error:
        sys.exit(f"model bench: {error}")
