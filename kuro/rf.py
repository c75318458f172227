from pathlib import Path

import numpy as np
import skrf

from kuro import cal, measure, spice

BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9


def analog_deck(title, code, half, env, analyses, supply=None, trim=cal.MIDDLE_TRIM):
    """kuro_analog held at a code with the detectors on, as after DONE, ports at RFIN and RFOUT.
    A supply other than the corner's moves the logic levels with it."""
    vdd = env["vdd"] if supply is None else supply
    bits = "\n".join(f"Vcode{bit} CODE{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    return spice.with_models(f"""{title}
.include $ROOT/spice/kuro.spice

* SUPPLY, REFERENCE AND LOGIC LEVELS AFTER DONE
Vsupply VDD 0 {vdd}
Iref VDD IREF 10u
Ven EN 0 {vdd}
Vhalf HALF 0 {vdd if half else 0}
Vdeten DET_EN 0 {vdd}
{cal.trim_sources(trim, vdd)}Vstrobe STROBE 0 0
{bits}

* CALIBRATION REFERENCE PORT, IDLE
Rref CALREF 0 25

{analyses}

Xdut RFIN RFOUT CALREF IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN STROBE CMP TRIM0 TRIM1 TRIM2 VDD 0 kuro_analog

.end
""", env)


def replica_device(netlist):
    """The instance name of the replica's lower device (MR1) in lna_bias, found by its nets, since
    the extracted netlist numbers its devices."""
    inside = False
    found = []
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "lna_bias"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx" and len(fields) > 5:
            drain, gate, source, model = (field.lower() for field in fields[1:4] + fields[5:6])
            if (drain, gate, source, model) == ("replica_mid", "vb", "vss", "sky130_fd_pr__nfet_01v8"):
                found.append(fields[0].lower())
    if len(found) != 1:
        raise measure.MeasureError(f"{netlist}: {len(found)} replica devices from replica_mid to VSS under VB")
    return found[0]


MIRROR = "@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]"


def sp_analyses(sweeps, replica=None):
    """Port sources and one .sp sweep per (name, spec) written as Touchstone; the drain currents of
    M1 and of the replica's MR1 where its instance is given."""
    currents = f" {MIRROR} @m.xdut.xbias.{replica}.msky130_fd_pr__nfet_01v8[id]" if replica else ""
    lines = ["V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50", "V2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50",
             ".options num_threads=1", ".control", "op", "print -i(Vsupply)" + currents]
    # wrs2p wants the reference resistance as a vector of the sp plot itself
    for name, spec in sweeps:
        lines += [f"sp {spec}", "let Rbase = 50", f"wrs2p {name}.s2p"]
    lines += [".endc"]
    return "\n".join(lines)


NOISE_SWEEP = (41, 2.3e9, 2.7e9)  # 10 MHz steps over the band plot, the centre is a point


def noise_analyses():
    """A 50 ohm source at the corner temperature and a noiseless 50 ohm load."""
    points, low, high = NOISE_SWEEP
    return "\n".join([
        "Vsrc src 0 dc 0 ac 1",
        "Rsrc src RFIN 50",
        "Rload RFOUT 0 50 noisy=0",
        ".options num_threads=1 sparse",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(RFOUT) Vsrc lin {points} {low} {high}",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        ".endc",
    ])


def read_network(path):
    try:
        return skrf.Network(str(path))
    except Exception as error:  # skrf raises many kinds on a bad file
        raise measure.MeasureError(f"{path}: {error}") from error


def band_figures(network):
    frequency = network.f
    s = network.s
    return {
        "gain_db": measure.at_frequency(frequency, measure.db20(s[:, 1, 0]), CENTRE),
        "s11_db": measure.worst_in_band(frequency, measure.db20(s[:, 0, 0]), *BAND),
    }


def mu_min(network):
    return float(np.min(measure.mu_factor(network.s)))


def small_signal(code, half, env, folder, replica, supply=None, wide=True):
    """Gain and worst S11 in band, the ratio of the M1 current to the replica's (instance replica of
    lna_bias), and where wide is set the least mu from 0.1 to 10 GHz, at one code."""
    sweeps = [("band", "lin 161 2.3e9 2.7e9")] + ([("wide", "dec 100 0.1e9 10e9")] if wide else [])
    deck = analog_deck(f"KURO small-signal at code {code}", code, half, env, sp_analyses(sweeps, replica), supply)
    log = spice.run(folder, deck)
    figures = band_figures(read_network(folder / "band.s2p"))
    if wide:
        figures["mu_min"] = mu_min(read_network(folder / "wide.s2p"))
    figures["supply_ma"] = printed(log, "-i(vsupply)", folder) * 1e3
    replica_current = printed(log, f"@m.xdut.xbias.{replica}.msky130_fd_pr__nfet_01v8[id]", folder)
    if replica_current <= 0:
        raise measure.MeasureError(f"{folder}/run.log: replica current {replica_current}")
    figures["mirror_ratio"] = printed(log, MIRROR, folder) / replica_current
    return figures


def noise_spectrum(path, source_kelvin):
    """Frequencies and IEEE noise figure of a noise.txt written by noise_analyses."""
    frequency, vectors = measure.read_wrdata(path, ["inoise_spectrum"])
    figure = [measure.noise_figure_db(density, source_kelvin=source_kelvin) for density in vectors["inoise_spectrum"]]
    return frequency, np.array(figure)


def noise_figure(code, half, env, folder, trim=cal.MIDDLE_TRIM):
    """Noise figure at the centre of the band, from a sweep across it."""
    deck = analog_deck(f"KURO noise at code {code}", code, half, env, noise_analyses(), trim=trim)
    spice.run(folder, deck)
    frequency, figure = noise_spectrum(Path(folder) / "noise.txt", env["temp"] + 273.15)
    return measure.at_frequency(frequency, figure, CENTRE)


def printed(log, name, folder):
    """The value of a 'print name' line of an ngspice log."""
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().lower() == name:
            try:
                return float(fields[1].split()[0])
            except (ValueError, IndexError) as error:
                raise measure.MeasureError(f"{folder}/run.log: {line.strip()}") from error
    raise measure.MeasureError(f"no {name} in {folder}/run.log")
