import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuro import cal, measure, rf  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMPERATURES = {"tt": 25.0, "ss_cold": -40.0, "ff_hot": 85.0}
OUT = ROOT / "doc" / "plots"


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name):
    OUT.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(OUT / name, metadata={"Software": "tools/datasheet_plots.py"})
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


def need(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}; run make check (and make model-record) first")
    return path


# GAIN AGAINST CODE

def read_gain_table(path):
    with open(need(path)) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 32:
        raise SystemExit(f"{path}: {len(rows)} codes, expected 32")
    try:
        return (np.array([int(row["code"]) for row in rows]),
                np.array([float(row["model_gain_db"]) for row in rows]),
                np.array([float(row["transistor_gain_db"]) for row in rows]))
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{path}: {error}") from error


def gain_against_code(spec):
    fig, axis = figure()
    for corner in CORNERS:
        code, model, transistor = read_gain_table(spec / "model" / corner / "model_gain.csv")
        axis.plot(code, transistor, "o", ms=3, color=COLOURS[corner], label=f"{corner} transistors")
        axis.plot(code, model, "-", color=COLOURS[corner], label=f"{corner} model")
    axis.axhline(14, color="k", lw=0.8, ls="--")
    axis.set_xlabel("bias code")
    axis.set_ylabel("S21 at 2.44 GHz (dB)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, "gain_against_code.png")


# S-PARAMETERS AND NOISE

def band_figure(fig, axis, label, name, columns=1):
    axis.axvspan(2.40, 2.48, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(label)
    axis.legend(fontsize=7, ncol=columns)
    save(fig, name)


def s_parameters(spec):
    fig, axis = figure()
    for corner in CORNERS:
        network = rf.read_network(need(spec / "rf" / corner / "calibrated" / "band.s2p"))
        frequency = network.f / 1e9
        axis.plot(frequency, measure.db20(network.s[:, 1, 0]), color=COLOURS[corner], label=f"S21 {corner}")
        axis.plot(frequency, measure.db20(network.s[:, 0, 0]), "--", color=COLOURS[corner], label=f"S11 {corner}")
    band_figure(fig, axis, "dB", "s_parameters.png", columns=2)


def noise_figure(spec):
    fig, axis = figure()
    for corner in CORNERS:
        frequency, nf = rf.noise_spectrum(need(spec / "rf" / corner / "noise" / "noise.txt"),
                                          TEMPERATURES[corner] + 273.15)
        axis.plot(frequency / 1e9, nf, color=COLOURS[corner], label=corner)
    band_figure(fig, axis, "noise figure (dB)", "noise_figure.png")


# CALIBRATION TRANSIENT

def calibration(spec, vdd=1.8):
    time, v = measure.read_wrdata(need(spec / "cal" / "tt" / "search" / "cal.txt"), cal.VECTORS)
    search = measure.gain_envelope_db(time, v["v(emf)"], v["v(rfout)"], cal.FREQUENCY, cal.EN_TIME, time[-1])
    step = max(1, len(time) // 2000)
    # a sample may fall on a code edge, so each bit is read against half the supply
    codes = [sum(int(v[bit][k] > vdd / 2) << place for place, bit in enumerate(cal.CODE_BITS))
             for k in range(0, len(time), step)]
    fig, axis = figure()
    axis.plot(search[0] * 1e6, search[1], color="tab:blue")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("gain over one envelope step (dB)", color="tab:blue")
    axis.set_ylim(0, 20)
    code_axis = axis.twinx()
    code_axis.step(time[::step] * 1e6, codes, where="post", color="tab:orange")
    code_axis.set_ylabel("code", color="tab:orange")
    code_axis.set_ylim(0, 32)
    save(fig, "calibration.png")


# CALIBRATED-GAIN HISTOGRAM

def histogram(record):
    fig, axis = figure()
    bins = np.arange(12.5, 15.5, 0.05)
    for corner in CORNERS:
        path = need(record / f"calibrated_gain_{corner}.txt")
        try:
            gains = np.loadtxt(path, ndmin=1)
        except ValueError as error:
            raise SystemExit(f"{path}: {error}") from error
        axis.hist(gains, bins=bins, histtype="step", color=COLOURS[corner], label=f"{corner}, {len(gains)} draws")
    for edge in (13, 15):
        axis.axvline(edge, color="k", lw=0.8, ls="--")
    axis.set_xlabel("calibrated gain (dB)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=7)
    save(fig, "calibrated_gain_histogram.png")


def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots, from make check and make model-record")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "kuro")
    parser.add_argument("--record", type=Path, default=ROOT / "build" / "records" / "model")
    arguments = parser.parse_args()
    spec = arguments.signoff / "spec"
    record = arguments.record
    gain_against_code(spec)
    s_parameters(spec)
    noise_figure(spec)
    calibration(spec)
    histogram(record)


if __name__ == "__main__":
    main()
