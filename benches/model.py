import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuro import cal, measure, model, spice  # noqa: E402

FREQUENCY = model.FREQUENCY
STATES = 2 * model.CODES     # every code with HALF low, then with HALF high
PROBE_OHM = 1e9
GATE_STEPS = [step * 0.02 for step in range(-4, 5)]   # V on the M1 gate for its cubic term
# bench nodes, in the order of model.PASSIVE_NODES
PASSIVE_PORTS = ["QX", "QG", "QVB", "QVCAS", "QD2", "QRFOUT", "QTAP", "DIN"]

# LNA_CORE AND THE TOP AROUND IT
CORE_PORTS = ["G", "S", "D1", "S2", "D2", "VCAS", "TRIM0", "TRIM1", "TRIM2", "VSS"]
TRIM_PORTS = ("TRIM0", "TRIM1", "TRIM2")    # static, so AC ground like VSS
DEVICE_NODES = {"XM1": ["D1", "G", "S", "VSS"], "XM2": ["D2", "VCAS", "S2", "VSS"]}
GEOMETRY = ("w", "l", "m", "nf", "nrs", "nrd")
TOP_NODES = ("G", "S", "D1", "S2", "D2", "RFOUT_TAP")   # kuro_analog nets that the model carries
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
DET_LEVELS = {"low": 0.080, "high": 0.098}   # V at the pin, the steps of the det bench

TRIM_COLUMNS = ["shunt"] + [f"slice{k}" for k in range(model.TRIM_SLICES)] + ["fixed"] + [
    f"mim{k}" for k in range(model.TRIM_SLICES)]


def levels(trim=cal.MIDDLE_TRIM):
    """Supply, reference and logic levels, with the interstage trim at a code."""
    codes = "\n".join(f"Vcode{bit} CODE{bit} 0 0" for bit in range(5))
    return f"""Vsupply VDD 0 {{vdd}}
Iref VDD IREF 10u
Ven EN 0 {{vdd}}
Vhalf HALF 0 0
Vdeten DET_EN 0 {{vdd}}
* INTERSTAGE TRIM
{cal.trim_sources(trim)}{codes}"""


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


# the start of every control section: an operating point, and the supply that the state loop sets codes from
CONTROL_START = """.options num_threads=1 sparse
.control
set norefvalue
set wr_vecnames
set wr_singlescale
set appendwrite
op
set supply_value = "$&v(vdd)"
"""


def loop_control(body):
    """The start of the control section, then the state loop."""
    return CONTROL_START + state_loop(body)


def device_vectors(device):
    instance = f"@m.xcore.x{device}.msky130_fd_pr__nfet_01v8"
    lines = [f"  let {device}_{name} = {instance}[{name}]" for name in model.OPERATING_POINT]
    return "\n".join(lines) + f"\n  wrdata {device}.txt " + " ".join(f"{device}_{name}" for name in model.OPERATING_POINT)


def card_lines(device):
    """The model card and size of one core device, printed once."""
    instance = f"m.xcore.x{device}.msky130_fd_pr__nfet_01v8"
    size = " ".join(f"$&@{instance}[{name}]" for name in GEOMETRY)
    return f"""echo card {device}
showmod {instance} : {' '.join(model.CARD)} rsh
echo size {device} {size}"""


def blocks_deck(env, core, q):
    """The devices, bias and detector input at every code, then the passives and C_M once, then the
    interstage shunt, its slices and its MIMs at every trim code."""
    losses = {name: model.series_resistance(value, q) for name, value in model.INDUCTORS.items()}
    passive_sources = "\n".join(f"Vq{k} {node} 0 dc 0 ac 0" for k, node in enumerate(PASSIVE_PORTS, start=1))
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
  let gate1 = v(G)
  let source1 = v(S)
  let drain1 = v(D1)
  wrdata bias.txt drain source2 gate1 source1 drain1
{device_vectors("m1")}
{device_vectors("m2")}
  alter vpvb ac = 1
  ac lin 1 {FREQUENCY} {FREQUENCY}
  let port = i(vpvb)
  wrdata bias_vb.txt port
  alter vpvb ac = 0
  alter vpvcas ac = 1
  ac lin 1 {FREQUENCY} {FREQUENCY}
  let port = i(vpvcas)
  wrdata bias_vcas.txt port
  noise v(D1) vpvcas lin 1 {FREQUENCY} {FREQUENCY} 1
  let m1 = {noise[0]}
  let probe1 = {noise[1]}
  wrdata noise_m1.txt m1 probe1
  noise v(D2) vpvcas lin 1 {FREQUENCY} {FREQUENCY} 1
  let m2 = {noise[2]}
  let probe2 = {noise[3]}
  wrdata noise_m2.txt m2 probe2
  alter vpvcas ac = 0
{gate_steps}
  destroy all"""
    passive_columns = "\n".join(
        f"alter vq{k} ac = 1\nac lin 1 {FREQUENCY} {FREQUENCY}\nwrdata passives.txt {passive_i}\nalter vq{k} ac = 0"
        for k in range(1, 9))
    parts = "\n".join(probe_lines(f"QP{k}", lines) for k, (_, lines) in enumerate(core.parts))
    part_sources = "\n".join(f"Vpart{k} QP{k} 0 dc 0 ac 0" for k in range(len(core.parts)))
    part_columns = "\n".join(
        f"alter vpart{k} ac = 1\nac lin 1 {FREQUENCY} {FREQUENCY}\nlet part = i(vpart{k})\n"
        f"wrdata core_parts.txt part\nalter vpart{k} ac = 0" for k in range(len(core.parts)))
    trim_probes = trim_parts(dict(core.parts)["shunt"])
    shunt_index = [name for name, _ in core.parts].index("shunt")
    trim_lines = "\n".join(f"V{probe} {probe} 0 dc 0 ac 0\n{lines}" for probe, lines in trim_probes.items())
    trim_sources = [f"vpart{shunt_index}"] + [f"v{probe.lower()}" for probe in trim_probes]
    trim_runs = []
    for code in range(model.TRIM_CODES):
        trim_runs += [f"alter vtrim{k} dc = {'$supply_value' if code >> k & 1 else 0}" for k in range(model.TRIM_SLICES)]
        trim_runs += [f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
        trim_runs += [f"let {column} = i({source})" for column, source in zip(TRIM_COLUMNS, trim_sources)]
        trim_runs += ["wrdata trim.txt " + " ".join(TRIM_COLUMNS)]
    trim_columns = "\n".join([f"alter {source} ac = 1" for source in trim_sources] + trim_runs)
    return spice.with_models(f"""KURO model blocks, the devices, bias and detector input at every code and the passives
* SUPPLY, REFERENCE AND LOGIC LEVELS
{levels()}

* BIAS AND DETECTORS
* CALREF sees 25 ohm, as from the bench's 50 ohm source and termination
Xbias IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN VB VCAS TAIL_OUT TAIL_REF VDD 0 lna_bias
Xdetout DIN HOLD_OUT TAIL_OUT DET_EN VDD 0 det_rect
Xdetref CALREF HOLD_REF TAIL_REF DET_EN VDD 0 det_rect
Rref CALREF 0 25

* CORE
* Bias tees set the DC of the circuit, with the series resistance of each inductor and the
* gate resistors in its feed.
Xcore G S D1 S2 D2 CAS TRIM0 TRIM1 TRIM2 0 lna_core
* Vstep moves the M1 gate alone at DC, for the cubic term of the drain current
Vstep VB VBSTEP dc 0
LfeedG VBSTEP FG 1m
RG1 FG G {core.gate_m1:.6g}
LfeedS S FS 1m
RfeedS FS 0 {losses['L_E']:.6g}
LfeedM D1 FM 1m
RfeedM FM S2 {losses['L_M']:.6g}
LfeedC VDD FC 1m
RfeedC FC D2 {losses['L_C']:.6g}
LfeedCAS VCAS FCAS 1m
RG2 FCAS CAS {core.gate_m2:.6g}
* Gates and sources held at RF, so that each drain noise is the short-circuit one
CholdG G 0 1u
CholdS S 0 1u
CholdCAS CAS 0 1u
CholdS2 S2 0 1u
* Probes across the channels, so that their noise has the same transfer as the channel noise
Rprobe1 D1 S {PROBE_OHM:g}
Rprobe2 D2 S2 {PROBE_OHM:g}

* BIAS OUTPUT PORTS
Vpvb PVB 0 dc 0 ac 0
Cpvb PVB VB 1u
Vpvcas PVCAS 0 dc 0 ac 0
Cpvcas PVCAS VCAS 1u

* PASSIVES
* each node driven in turn, R_C's end at VDD held at AC ground as in the circuit,
* and the detector tap of spice/kuro.spice
Xpass QX QG QVB QVCAS QD2 QRFOUT VDD 0 lna_pass
XRT QTAP 0 sky130_fd_pr__res_generic_po w=2 l=1
{passive_sources}

* PARTS OF THE CORE OTHER THAN ITS DEVICES AND WIRING, EACH FROM D1 TO VSS
{parts}
{part_sources}

* TRIM SLICES AND MIMS ALONE
{trim_lines}

{CONTROL_START}{card_lines("m1")}
{card_lines("m2")}
{state_loop(body)}

* PASSIVES, DETECTOR INPUT AND CORE PARTS
{passive_columns}
{part_columns}

* SHUNT AT EVERY TRIM CODE
* The probes share no node but ground and the TRIM sources, so one run drives them all.
{trim_columns}
.endc
.end
""", env)


def analog_deck(env, trim=cal.MIDDLE_TRIM):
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
{levels(trim)}
Vstrobe STROBE 0 0
Rref CALREF 0 25

* PORTS
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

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
{levels()}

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


# CORE NETLIST

@dataclass(frozen=True)
class CoreNetlist:
    wiring: dict        # (node, node): farads
    parts: list         # (name, its element lines) of each part from D1 to VSS
    gate_m1: float
    gate_m2: float
    loads: dict         # kuro_analog's wire loads, node: farads


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise model.ModelError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES[match[2] or ""]


def subcircuit(path, name):
    """The lines of one subcircuit, continuations joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise model.ModelError(f"{path}: {error}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise model.ModelError(f"{path}: {len(starts)} subcircuits named {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[starts[0]].split()[2:], body
        body.append(line)
    raise model.ModelError(f"{path}: {name} has no .ends")


def core_netlist(path, gate_resistance):
    """lna_core as signoff gives it: M1 and M2 where their names hold, the wiring capacitors among
    the ports, and the shunt arm at D1 (the fixed MIM, the trim slices with their switches and the
    wiring on the switch nodes) as one part."""
    ports, body = subcircuit(path, "lna_core")
    if ports != CORE_PORTS:
        raise model.ModelError(f"{path}: lna_core ports {ports}, expected {CORE_PORTS}")
    wiring, shunt, devices = {}, [], {}
    for line in body:
        words = line.split()
        name = words[0].upper()
        if name.startswith("C") and len(words) == 4 and set(words[1:3]) <= set(CORE_PORTS):
            pair = tuple("VSS" if node in TRIM_PORTS else node for node in words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + spice_number(words[3])
        elif name in DEVICE_NODES and len(words) > 5 and "fet" in words[5].lower():
            devices[name] = words[1:5]
        elif shunt_element(words):
            shunt.append(line)
        else:
            raise model.ModelError(f"{path}: lna_core line not understood: {line}")
    for device, nodes in DEVICE_NODES.items():
        if devices.get(device) != nodes:
            raise model.ModelError(f"{path}: lna_core has no {device} on {' '.join(nodes)}")
    unknown = {node for pair in wiring for node in pair} - set(CORE_PORTS)
    if unknown:
        raise model.ModelError(f"{path}: wiring on nodes {sorted(unknown)} inside lna_core")
    if not any(line.split()[0].upper() == "XCM" for line in shunt):
        raise model.ModelError(f"{path}: lna_core has no XCM")
    parts = [("shunt", shunt)]
    return CoreNetlist(wiring, parts, gate_resistance["M1"], gate_resistance["M2"], top_elements()["loads"])


def shunt_element(words):
    """True for the fixed MIM, a trim slice, a trim switch, or wiring on a switch node."""
    name = words[0].upper()
    if name.startswith("C"):
        return len(words) == 4 and not set(words[1:3]) <= set(CORE_PORTS)
    nets = [word for word in words[1:] if "=" not in word]
    if not name.startswith("X") or len(nets) < 3:
        return False
    model_name = nets[-1].lower()
    if "cap_mim" in model_name:
        return len(nets) == 3 and nets[0] == "D1" and nets[1] not in CORE_PORTS[:-1]
    if "fet" in model_name and len(nets) == 5:
        drain, gate, source, body = nets[:4]
        return gate in TRIM_PORTS and body == "VSS" and {drain, source} & {"VSS"} and not {drain, source} & set(CORE_PORTS[:-1])
    return False


def probe_lines(probe, lines, grounded=()):
    """The elements with D1 on the probe node. Each slice is its MIM in series with its switch,
    which the operating point makes an on-resistance or an off capacitance. TRIM nets stay the
    bench's own, and other ports that wiring reaches from a switch node, and the nets in grounded,
    are taken as AC ground."""
    def node(net):
        if net == "D1":
            return probe
        if net in TRIM_PORTS:
            return net
        return "0" if net in CORE_PORTS or net in grounded else f"{probe}_{net}"

    written = []
    for line in lines:
        words = line.split()
        count = len(element_nets(words))
        nets = [node(net) for net in words[1:1 + count]]
        written.append(" ".join([f"{words[0]}_{probe.lower()}", *nets, *words[1 + count:]]))
    return "\n".join(written)


def element_nets(words):
    """The nets of a capacitor or a subcircuit instance, before its model and parameters."""
    if words[0].upper().startswith("C"):
        return words[1:3]
    return [word for word in words[1:] if "=" not in word][:-1]


def trim_parts(lines):
    """Probes of the shunt's pieces: each slice alone (its MIM, its switch and the wiring on its
    switch node, the other switch nodes grounded), the fixed MIM alone and each slice MIM alone,
    by probe node in the order of TRIM_COLUMNS after the slices."""
    switches, mims = {}, {}
    for line in lines:
        words = line.split()
        nets = element_nets(words)
        kind = [word for word in words[1:] if "=" not in word][-1].lower() if words[0].upper().startswith("X") else ""
        if "fet" in kind:
            switches[nets[1]] = next(net for net in (nets[0], nets[2]) if net != "VSS")
        elif "cap_mim" in kind:
            mims[nets[1]] = line
    nodes = [switches.get(port) for port in TRIM_PORTS]
    if None in nodes or "VSS" not in mims or any(node not in mims for node in nodes):
        raise model.ModelError(f"the shunt has no fixed MIM, or a TRIM pin without its switch and slice: {lines}")
    probes = {}
    for k, node in enumerate(nodes):
        own = [line for line in lines if node in element_nets(line.split())]
        probes[f"QS{k}"] = probe_lines(f"QS{k}", own, grounded=set(nodes) - {node})
    probes["QMF"] = probe_lines("QMF", [mims["VSS"]])
    for k, node in enumerate(nodes):
        probes[f"QM{k}"] = probe_lines(f"QM{k}", [mims[node]], grounded={node})
    return probes


def gate_resistances():
    """M1's and M2's gate resistance from the drawn geometry, checked against RG1 and RG2 of kuro_analog."""
    sys.path.insert(0, str(spice.ROOT / "tools"))
    from draw_lna_core import DEVICE_FINGERS, gate_resistance

    drawn = {device: gate_resistance(fingers) for device, fingers in DEVICE_FINGERS.items()}
    top = top_elements()
    for device, resistor in (("M1", "RG1"), ("M2", "RG2")):
        if resistor not in top["resistors"]:
            raise model.ModelError(f"kuro_analog has no {resistor}")
        if abs(top["resistors"][resistor] - drawn[device]) > 1e-3:
            raise model.ModelError(f"{resistor} is {top['resistors'][resistor]:g} ohm in kuro_analog, "
                                   f"and the drawn {device} gives {drawn[device]:.4g} ohm")
    return drawn


def top_elements():
    """The gate resistors and the wire loads to VSS that kuro_analog puts around the blocks."""
    _, body = subcircuit(spice.ROOT / "spice" / "kuro.spice", "kuro_analog")
    resistors, loads = {}, {}
    for line in body:
        words = line.split()
        name = words[0].upper()
        if name in ("RG1", "RG2"):
            resistors[name] = spice_number(words[3])
        elif name.startswith("CW"):
            if len(words) != 4 or words[2] != "VSS":
                raise model.ModelError(f"kuro_analog wire load not understood: {line}")
            loads[words[1]] = loads.get(words[1], 0.0) + spice_number(words[3])
    unknown = set(loads) - set(TOP_NODES)
    if unknown:
        raise model.ModelError(f"kuro_analog has wire loads on {sorted(unknown)}, which the model does not place")
    return {"resistors": resistors, "loads": loads}


def model_card(log, key):
    """Overlaps and diffusion resistances of one device, from the showmod and size lines that card_lines prints."""
    match = re.search(rf"^card {key}\n(.*?)^size {key} ([^\n]*)$", log, re.M | re.S)
    if not match:
        raise model.ModelError(f"no model card of {key} in the log")
    card = {}
    for line in match[1].splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in model.CARD + ("rsh",):
            card[words[0]] = spice_number(words[1])
    words = match[2].split()
    if len(words) != len(GEOMETRY):
        raise model.ModelError(f"size of {key} is {match[2]!r}")
    size = dict(zip(GEOMETRY, [spice_number(word) for word in words]))
    if size["nf"] != 1:
        raise model.ModelError(f"{key} has nf = {size['nf']:g}; the overlaps take one finger an instance")
    overlap = model.Overlap.from_card(card, size["w"], size["l"], size["m"])
    diffusion = model.diffusion_resistance({"rsh": card.get("rsh"), "nrs": size["nrs"], "nrd": size["nrd"]}, size["m"])
    return overlap, diffusion


def block_model(folder, kelvin, vdd, detector_log, netlist):
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    cards = {key: model_card(log, key) for key in ("m1", "m2")}
    core_parts = core_netlist(netlist, gate_resistances())
    bias = model.read_appended(folder / "bias.txt", ["drain", "source2", "gate1", "source1", "drain1"], STATES)
    drain = bias[:, 0]
    # M2 leaves saturation once D2 swings down to its source plus about 0.1 V
    headroom = vdd - bias[:, 1] - model.CASCODE_SATURATION
    operating = {key: model.read_appended(folder / f"{key}.txt", [f"{key}_{name}" for name in model.OPERATING_POINT],
                                          STATES) for key in ("m1", "m2")}
    noise = {"m1": model.read_appended(folder / "noise_m1.txt", ["m1", "probe1"], STATES),
             "m2": model.read_appended(folder / "noise_m2.txt", ["m2", "probe2"], STATES)}
    bias_vb = -model.read_appended(folder / "bias_vb.txt", ["port"], STATES, complex_values=True)[:, 0]
    bias_vcas = -model.read_appended(folder / "bias_vcas.txt", ["port"], STATES, complex_values=True)[:, 0]
    steps = model.read_appended(folder / "steps.txt", [f"step{k}" for k in range(len(GATE_STEPS))], STATES)

    def device(key, k):
        values = dict(zip(model.OPERATING_POINT, operating[key][k]))
        overlap, diffusion = cards[key]
        return model.Device.from_operating_point(values, overlap, diffusion, channel_noise(*noise[key][k], kelvin))

    points = [model.Point(current=drain[k], m1=device("m1", k), m2=device("m2", k),
                          bias_vb=model.Shunt.from_admittance(bias_vb[k]),
                          bias_vcas=model.Shunt.from_admittance(bias_vcas[k]),
                          cubic=model.cubic_coefficient(GATE_STEPS, steps[k]), headroom=headroom[k])
              for k in range(STATES)]

    # each run drives one node, and the currents into the circuit give one column of Y
    columns = model.read_appended(folder / "passives.txt", [f"i(vq{k})" for k in range(1, 9)], 8,
                                  complex_values=True)
    passive_y = -columns.T
    passives = model.Passives.from_admittance(passive_y)
    parts = -model.read_appended(folder / "core_parts.txt", ["part"], len(core_parts.parts),
                                 complex_values=True)[:, 0]
    core = model.Core(wiring=core_parts.wiring, c_m=model.Shunt.from_admittance(parts[0]),
                      gate_m1=core_parts.gate_m1, gate_m2=core_parts.gate_m2, loads=core_parts.loads)
    trim = trim_table(folder / "trim.txt", parts[[name for name, _ in core_parts.parts].index("shunt")])

    holds = printed(detector_log, ["low", "mid", "high", "ref"], "detector")
    gain = (holds["high"] - holds["low"]) / (DET_LEVELS["high"] - DET_LEVELS["low"])
    if not gain > 0:
        raise model.ModelError(f"detector conversion gain {gain:g} is not positive")
    det = model.PASSIVE_NODES.index("DET")
    detector = model.Detector(model.Shunt.from_admittance(passive_y[det, det]), gain,
                              (holds["ref"] - holds["mid"]) / gain)
    return model.Model(points[:model.CODES], points[model.CODES:], core, passives, detector, kelvin, trim)


def trim_table(path, middle):
    """The shunt, its slices and its MIMs from the trim runs, one run a code. Slice k is off at
    code 0 and on at the last code. The shunt at the middle code must be the shunt part that the
    bench's own TRIM levels gave."""
    y = -model.read_appended(path, TRIM_COLUMNS, model.TRIM_CODES, complex_values=True)
    column = {name: k for k, name in enumerate(TRIM_COLUMNS)}
    shunts = tuple(model.Shunt.from_admittance(value) for value in y[:, column["shunt"]])
    if abs(y[cal.MIDDLE_TRIM, column["shunt"]] - middle) > 1e-6 * abs(middle):
        raise model.ModelError(f"{path}: the shunt at the middle trim is {shunts[cal.MIDDLE_TRIM]}, and the "
                               f"shunt part at the bench's TRIM levels {model.Shunt.from_admittance(middle)}")
    slices = tuple((model.Shunt.from_admittance(y[0, column[f"slice{k}"]]),
                    model.Shunt.from_admittance(y[-1, column[f"slice{k}"]])) for k in range(model.TRIM_SLICES))
    mims = tuple(model.Shunt.from_admittance(y[cal.MIDDLE_TRIM, column[f"mim{k}"]])
                 for k in range(model.TRIM_SLICES))
    return model.Trim(shunts, model.Shunt.from_admittance(y[cal.MIDDLE_TRIM, column["fixed"]]), mims, slices)


def transistor_runs(folder):
    s = model.read_appended(folder / "analog.txt", ["s_2_1", "s_1_1"], STATES, complex_values=True)
    noise = model.read_appended(folder / "analog_noise.txt", ["density"], STATES)[:, 0]
    gains = 20 * np.log10(np.abs(s[:, 0]))
    s11 = 20 * np.log10(np.abs(s[:, 1]))
    nf = np.array([measure.noise_figure_db(density) for density in noise])
    return {"gain": (gains[:model.CODES], gains[model.CODES:]), "s11": s11, "nf": nf}


# MAIN

def inductor_q():
    """The inductors' Q, as signoff sets it for the whole circuit (--at inductor_q=...)."""
    text = os.environ.get("SIGNOFF_INDUCTOR_Q", str(model.Q_DESIGN))
    try:
        q = float(text)
    except ValueError as error:
        raise model.ModelError(f"SIGNOFF_INDUCTOR_Q is {text!r}") from error
    if not q > 0:
        raise model.ModelError(f"inductor Q of {q:g}")
    return q


def bench_trim():
    """The TRIM code of the transistor deck and of the model it is compared with (--at trim=N);
    the block runs stay at the middle code."""
    # signoff gives the value as a float, 0.0 for 0
    text = os.environ.get("SIGNOFF_TRIM", str(cal.MIDDLE_TRIM))
    try:
        value = float(text)
    except ValueError as error:
        raise model.ModelError(f"SIGNOFF_TRIM is {text!r}") from error
    if value not in range(model.TRIM_CODES):
        raise model.ModelError(f"trim code {text}, expected 0 to {model.TRIM_CODES - 1}")
    return int(value)


def trim_figures(kuro, code, q):
    """Search, calibrated gain, noise figure and S11 at TRIM 000, 100 and 111, the gain there at the
    bench's calibrated code, and the trim that the radio would keep."""
    figures, codes = {}, {}
    for trim in range(model.TRIM_CODES):
        trimmed = kuro.with_trim(trim)
        calibration = trimmed.calibrate(q=q)
        codes[trim] = calibration.code
        if trim not in (0, cal.MIDDLE_TRIM, model.TRIM_CODES - 1):
            continue
        name = f"trim{trim:03b}"
        figures.update({
            f"code_{name}": calibration.code,
            f"cal_gain_{name}_db": calibration.gain_db,
            f"gain_at_code_{name}_db": trimmed.gain_db(code, True, q),
            f"nf_{name}_db": trimmed.noise_figure_db(calibration.code, True, q),
            f"s11_{name}_db": trimmed.stages(calibration.code, True, q).s11_db,
            f"shunt_{name}_ff": trimmed.core.c_m.c * 1e15,
        })
    figures["trim_kept"] = cal.kept_trim(codes)
    return figures


def main():
    env = spice.environment()
    folder = env["folder"]
    kelvin = env["temp"] + 273.15
    q = inductor_q()
    trim = bench_trim()

    core = core_netlist(env["netlist"], gate_resistances())
    spice.run(folder / "blocks", blocks_deck(env, core, q))
    detector_log = spice.run(folder / "detector", detector_deck(env))
    spice.run(folder / "analog", analog_deck(env, trim))

    middle = block_model(folder / "blocks", kelvin, env["vdd"], detector_log, env["netlist"])
    kuro = middle.with_trim(trim)
    transistor = transistor_runs(folder / "analog")

    # GAIN AGAINST THE TRANSISTORS
    low, high = kuro.gains_db(False, q), kuro.gains_db(True, q)
    error = low - transistor["gain"][0]
    worst = int(np.argmax(np.abs(error)))

    # CALIBRATION AND NOISE
    calibration = kuro.calibrate(q=q)
    code = calibration.code
    linear = kuro.linearity(code, q=q)
    state = model.CODES + code
    stages = kuro.stages(code, True, q)
    terms = kuro.noise_terms(code, True, q)
    point = kuro.points[True][code]
    m1, m2 = point.m1, point.m2

    figures = {
        "gain_err_db": model.gain_error_db(low, transistor["gain"][0]),
        "gain_err_worst_code": worst,
        "gain_err_worst_signed_db": error[worst],
        "gain_err_half_db": model.gain_error_db(high, transistor["gain"][1]),
        "gain_err_mean_db": np.mean(error),
        "gain_code0_db": low[0],
        "transistor_code0_db": transistor["gain"][0][0],
        "gain_at_code_db": low[code],
        "transistor_at_code_db": transistor["gain"][0][code],
        "gain_code31_db": low[31],
        "transistor_code31_db": transistor["gain"][0][31],
        "code": code,
        "cal_gain_db": calibration.gain_db,
        "transistor_cal_db": transistor["gain"][1][code],
        "cal_error_db": calibration.error_db,
        "balance_db": calibration.threshold_db,
        "code_small_signal": kuro.calibrate(q=q, compression=0.0).code,
        "compression_db": linear.compression_db,
        "iip3_dbm": linear.iip3_dbm,
        "p1db_dbm": linear.p1db_dbm,
        "nf_db": model.noise_figure_db(terms),
        "transistor_nf_db": transistor["nf"][state],
        "s11_db": stages.s11_db,
        "transistor_s11_db": transistor["s11"][state],
        "inductor_q": q,
        "det_gain_mv_mv": kuro.detector.gain,
        "det_offset_mv": kuro.detector.offset * 1e3,
        "current_code0_ma": kuro.points[False][0].current * 1e3,
        "current_ma": point.current * 1e3,
        "current_code31_ma": kuro.points[False][31].current * 1e3,
        "gm1_ms": m1.gm * 1e3,
        "cgs1_ff": m1.c_gs * 1e15,
        "cgd1_ff": m1.c_gd * 1e15,
        "cgb1_ff": m1.c_gb * 1e15,
        "cgso1_ff": m1.overlap.gs * 1e15,
        "cgdo1_ff": m1.overlap.gd * 1e15,
        "capbd1_ff": m1.capbd * 1e15,
        "ro1_ohm": 1 / m1.gds,
        "gm2_ms": m2.gm * 1e3,
        "cgs2_ff": m2.c_gs * 1e15,
        "c_m_ff": kuro.core.c_m.c * 1e15,
        "wiring_ff": sum(kuro.core.wiring.values()) * 1e15,
        "gate_m1_ohm": kuro.core.gate_m1,
        "gate_m2_ohm": kuro.core.gate_m2,
        "degeneration_ohm": m1.gm * model.INDUCTORS["L_E"] / m1.c_gs,
        "degenerated_input_re_ohm": model.degenerated_input(m1, q).real,
        "gate_re_ohm": stages.gate_impedance.real,
        "match_current_gain": abs(stages.match_current_gain),
    }
    figures.update({f"nf_term_{name.lower()}": value for name, value in terms.items()})
    figures["trim"] = trim
    figures.update(trim_figures(middle, code, q))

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
