import argparse
import importlib.util
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from crossing_records import offset_sigma, unit_sigma  # noqa: E402
from kuro import cal, model  # noqa: E402

CORNERS = {"tt": (25.0, 1.8), "ss_cold": (-40.0, 1.62), "ff_hot": (85.0, 1.98)}  # temperature and supply
DRAWS = 10000
SEED = 20261224
BASE_UNITS = 10
Q_RANGE = range(5, 21)
PARTS = ("draws", "q", "linearity", "trim")
# Every MIM of the interstage shunt scaled alike. The kit's cap corners move the MIM's area
# capacitance by -11.1% and +11.6%, and with the perimeter term and the edge tolerance they
# move the shunt's own MIMs, which are small, by 14 to 17%, so the factors reach 17%.
MIM_FACTORS = (0.83, 0.89, 0.945, 1.0, 1.055, 1.11, 1.17)

# The half-LSB leg is two units in series, 1 x 5 um in all, against the 1 x 2.5 um unit,
# so its sigma is the unit's scaled by the root of the area.
HALF_AREA = 2.5 / 5.0


def fail(message):
    sys.exit(f"model record: {message}")


def mismatch_sigmas(records):
    """Detector offset sigma (mV) at each corner and the DAC unit sigma, from the records of
    make det-mismatch and make leg-mismatch. tt has no detector record, so it takes the larger."""
    detector = {corner: offset_sigma(records / f"det_mismatch_{corner}.txt") for corner in ("ff_hot", "ss_cold")}
    detector["tt"] = max(detector.values())
    return detector, unit_sigma(records / "leg_mismatch.txt")


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_model(runs, corner, bench):
    folder = runs / "spec" / "model" / corner
    log = folder / "detector" / "run.log"
    if not log.is_file():
        fail(f"missing {log}; run make model-record")
    try:
        temperature, vdd = CORNERS[corner]
        return bench.block_model(folder / "blocks", temperature + 273.15, vdd, log.read_text(), folder / "cells.spice")
    except model.ModelError as error:
        fail(str(error))


def transistor_compression(compression, corner):
    """Small-signal less tone gain at each code, from the compression deck's transient pairs."""
    log = compression / "spec" / "compression" / corner / "run.log"
    if not log.is_file():
        fail(f"missing {log}; run make model-record")
    values = {}
    for match in re.finditer(r"^(tone|small)_code(\d+) = (\S+)$", log.read_text(), re.M):
        try:
            values[(match[1], int(match[2]))] = float(match[3])
        except ValueError:
            fail(f"{log}: {match[0]}")
    missing = [(kind, code) for kind in ("tone", "small") for code in range(model.CODES) if (kind, code) not in values]
    if missing:
        fail(f"{log}: no {missing[0][0]}_code{missing[0][1]}")
    return np.array([values[("small", code)] - values[("tone", code)] for code in range(model.CODES)])


# CALIBRATED GAIN WITH MISMATCH

def leg_currents(rng, draws, unit):
    """Units of current of the base, the five bits and the half leg, for each draw."""
    base = BASE_UNITS + rng.normal(0, unit * math.sqrt(BASE_UNITS), draws)
    bits = np.stack([2 ** bit + rng.normal(0, unit * math.sqrt(2 ** bit), draws) for bit in range(5)], axis=1)
    half = 0.5 * (1 + rng.normal(0, unit * math.sqrt(HALF_AREA), draws))
    return base, bits, half


def calibrated_gains(kuro, compression, sigma_mv, unit, rng, draws=DRAWS):
    """The search and the gain after DONE for each draw of the detector offset and the DAC units.

    The reference and the PMOS mirror scale every code alike, which the search absorbs, so only
    the legs' own errors are drawn. A leg error moves M1's current by the same fraction as the
    DAC's, and the gain is read off the model's gain against M1's current.
    """
    currents = np.array([point.current for half in (False, True) for point in kuro.points[half]])
    gains = np.concatenate([kuro.gains_db(False), kuro.gains_db(True)])
    order = np.argsort(currents)
    if np.any(np.diff(currents[order]) <= 0):
        fail("M1's current does not rise with the code")
    nominal_dac = np.array([BASE_UNITS + code for code in range(model.CODES)])

    base, bits, half = leg_currents(rng, draws, unit)
    offsets = rng.normal(0, sigma_mv * 1e-3, draws)
    results = np.empty(draws)
    for k in range(draws):
        dac = base[k] + np.array([sum(bits[k, bit] for bit in range(5) if code >> bit & 1) for code in range(model.CODES)])
        m1 = np.array([kuro.points[False][code].current for code in range(model.CODES)]) * dac / nominal_dac
        tone = np.interp(m1, currents[order], gains[order]) - compression
        threshold = model.balance_gain_db(kuro.core, kuro.passives, kuro.detector, offsets[k] * kuro.detector.gain)
        code = model.sar_search(tone, threshold)
        done = kuro.points[False][code].current * (dac[code] + half[k]) / nominal_dac[code]
        results[k] = np.interp(done, currents[order], gains[order])
    return results


# TRIM AGAINST THE MIM SPREAD

@dataclass(frozen=True)
class TrimRow:
    factor: float
    shunt_ff: float         # at the middle trim
    codes: dict             # trim: code found
    middle_db: float        # gain at the fixed code, middle trim
    best: int               # trim with the most gain at the fixed code
    best_db: float
    kept: int               # the radio's choice
    kept_db: float
    s11_db: dict            # at the fixed code with the middle and kept trims
    currents_ma: dict       # M1's current at 14 dB with the middle, best and kept trims


def trim_row(kuro, compression, code, factor):
    """The search at every trim with the MIMs scaled by factor, and what each choice of trim gives at code."""
    models = [kuro.with_trim(trim, factor) for trim in range(model.TRIM_CODES)]
    codes = {trim: trimmed.calibrate(compression=compression).code for trim, trimmed in enumerate(models)}
    gains = [trimmed.gain_db(code, True) for trimmed in models]
    best = int(np.argmax(gains))
    kept = cal.kept_trim(codes)
    currents = {name: models[trim].current_at_gain() * 1e3
                for name, trim in (("middle", cal.MIDDLE_TRIM), ("best", best), ("kept", kept))}
    s11 = {name: models[trim].stages(code, True).s11_db for name, trim in (("middle", cal.MIDDLE_TRIM), ("kept", kept))}
    return TrimRow(factor, models[cal.MIDDLE_TRIM].core.c_m.c * 1e15, codes, gains[cal.MIDDLE_TRIM], best,
                   gains[best], kept, gains[kept], s11, currents)


def trim_table(rows, code):
    lines = [f"| MIM factor | Shunt at TRIM 100 (fF) | Codes found, TRIM 000 to 111 | Gain at code {code}, TRIM 100 (dB) | "
             f"Best trim, gain (dB) | Kept trim, gain (dB) | S11, TRIM 100 / kept (dB) | "
             f"M1 current at 14 dB, TRIM 100 / best / kept (mA) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.factor:.3f} | {row.shunt_ff:.1f} | {' '.join(str(row.codes[t]) for t in sorted(row.codes))} | "
                     f"{row.middle_db:.3f} | {row.best:03b}, {row.best_db:.3f} | {row.kept:03b}, {row.kept_db:.3f} | "
                     f"{row.s11_db['middle']:.2f} / {row.s11_db['kept']:.2f} | "
                     f"{row.currents_ma['middle']:.3f} / {row.currents_ma['best']:.3f} / {row.currents_ma['kept']:.3f} |")
    return "\n".join(lines)


def summary(gains):
    inside = np.mean((gains >= 13) & (gains <= 15)) * 100
    return (f"{len(gains)} draws, mean {gains.mean():.3f} dB, sigma {gains.std():.3f} dB, "
            f"{gains.min():.3f} to {gains.max():.3f} dB, {inside:.2f}% within 13 to 15 dB")


def main():
    parser = argparse.ArgumentParser(description="Long records of the model: calibrated gain, Q and linearity")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "records" / "model" / "runs")
    parser.add_argument("--compression", type=Path, default=ROOT / "build" / "records" / "model" / "compression")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records",
                        help="where make det-mismatch and make leg-mismatch left their records")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records" / "model")
    parser.add_argument("--parts", default=",".join(PARTS), help=f"some of {', '.join(PARTS)}")
    arguments = parser.parse_args()
    parts = arguments.parts.split(",")
    if not parts or set(parts) - set(PARTS):
        fail(f"parts {arguments.parts!r}, expected some of {', '.join(PARTS)}")
    bench = bench_module()
    rng = np.random.default_rng(SEED)
    if "draws" in parts:
        detector_sigma, unit = mismatch_sigmas(arguments.records)

    for corner in CORNERS:
        kuro = load_model(arguments.runs, corner, bench)
        compression = transistor_compression(arguments.compression, corner)
        nominal = kuro.calibrate(compression=compression)
        print(f"## {corner}")
        print(f"calibrated code {nominal.code}, {nominal.gain_db:.3f} dB with no mismatch, "
              f"balance at {nominal.threshold_db:.3f} dB")

        # CALIBRATED GAIN
        if "draws" in parts:
            gains = calibrated_gains(kuro, compression, detector_sigma[corner], unit, rng)
            np.savetxt(arguments.out / f"calibrated_gain_{corner}.txt", gains, fmt="%.4f")
            print(f"calibrated gain, detector offset {detector_sigma[corner]} mV and DAC units {unit * 100:.2f}% "
                  f"sigma: {summary(gains)}")

        # GAIN AND NOISE FIGURE AGAINST INDUCTOR Q
        if "q" in parts:
            print("| Q | Code | Calibrated gain (dB) | NF (dB) | Gain at the Q = 10 code (dB) | NF there (dB) |")
            print("|---|---|---|---|---|---|")
            for q in Q_RANGE:
                calibration = kuro.calibrate(q=q, compression=compression)
                print(f"| {q} | {calibration.code} | {calibration.gain_db:.2f} | "
                      f"{kuro.noise_figure_db(calibration.code, True, q):.2f} | {kuro.gain_db(nominal.code, True, q):.2f} | "
                      f"{kuro.noise_figure_db(nominal.code, True, q):.2f} |")

        # LINEARITY AGAINST CODE
        if "linearity" in parts:
            print("| Code | Gain (dB) | IIP3, M1's cubic term (dBm) | P1dB, same (dBm) | Input at M2's headroom (dBm) | "
                  "Compression at -25 dBm, model (dB) | Same, transistors (dB) |")
            print("|---|---|---|---|---|---|---|")
            for code in range(model.CODES):
                linear = kuro.linearity(code)
                print(f"| {code} | {kuro.gain_db(code):.2f} | {linear.iip3_dbm:.1f} | {linear.cubic_p1db_dbm:.1f} | "
                      f"{linear.swing_dbm:.1f} | {linear.compression_db:.3f} | {compression[code]:.3f} |")

        # TRIM AGAINST THE MIM SPREAD
        # The kit's cap corner already holds ss_cold's MIMs high and ff_hot's low, so only tt is scaled.
        if "trim" in parts:
            factors = MIM_FACTORS if corner == "tt" else (1.0,)
            rows = [trim_row(kuro, compression, nominal.code, factor) for factor in factors]
            print(trim_table(rows, nominal.code))
        print()


if __name__ == "__main__":
    main()
