#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossing_records import CORNERS, fail, figure, logged, offset_sigma, one_file  # noqa: E402

# One dB of amplitude at the 89.1 mV balance point
DB_PER_MV = 20 / math.log(10) / 89.1
SIGMA_CORNERS = ["ff_hot", "ss_cold"]
NOISE_CORNERS = ["tt", "ss_cold", "ff_hot"]


def sweep_gains(path):
    sweep = logged(path)
    return [figure(sweep, f"gain_code{code}") for code in range(32)]


def det_gain(path):
    match = re.search(r"\bgain_mv_mv=([-\d.eE+]+)", path.read_text())
    if not match:
        fail(f"{path} has no gain_mv_mv")
    return float(match.group(1))


def noise_sigma(records, corner):
    """The .noise estimate of make det-noise, referred to the amplitude."""
    return figure(logged(one_file(records, f"det_noise_{corner}/spec/det_noise/*/post.log")), "noise_amplitude_mv")


def main():
    parser = argparse.ArgumentParser(description="Worst calibrated-gain error at each corner and crossing, "
                                     "from the records of make crossings, make det-mismatch and make det-noise.")
    parser.add_argument("--records", default="build/records", type=Path)
    args = parser.parse_args()
    records = args.records

    sigmas = {corner: offset_sigma(records / f"det_mismatch_{corner}.txt") for corner in SIGMA_CORNERS}
    sigma = max(sigmas.values())
    print(f"Offset sigma {sigma:.2f} mV, the larger of " + " and ".join(f"{c} {s:.2f} mV" for c, s in sigmas.items()))
    # the noise at the strobe is an estimate from .noise, independent of the mismatch
    noises = {corner: noise_sigma(records, corner) for corner in NOISE_CORNERS}
    noise = max(noises.values())
    print(f"Noise sigma at the strobe {noise:.2f} mV, an estimate from .noise, the largest of "
          + ", ".join(f"{c} {s:.2f} mV" for c, s in noises.items()))
    random = math.hypot(sigma, noise)
    print()
    print("| Corner | Code found | 3 sigma of the offset and noise (dB) | Half the largest step used (dB) "
          "| Residual settling (dB) | Compression (dB) | Worst total (dB) | Nominal calibrated gain (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        gains = sweep_gains(one_file(records, f"crossings/{corner}.sweep/spec/sweep/*/run.log"))
        cal = logged(one_file(records, f"crossings/{corner}.cal/spec/cal/*/command.log"))
        conversion = det_gain(records / f"crossings/{corner}.det.txt")
        code = int(figure(cal, "code"))

        # The offset can move the search by a code either way, so the steps next to the code found count too.
        steps = [gains[k + 1] - gains[k] for k in range(max(code - 1, 0), min(code + 1, 30) + 1)]
        terms = [3 * random * DB_PER_MV, max(steps) / 2,
                 figure(cal, "hold_settle_mv") / conversion * DB_PER_MV,
                 abs(figure(cal, "compression_db"))]
        print(f"| {corner} | {code} | {terms[0]:.2f} | {terms[1]:.2f} | {terms[2]:.3f} | {terms[3]:.3f} "
              f"| {sum(terms):.2f} | {figure(cal, 'gain_db'):.2f} |")


if __name__ == "__main__":
    main()
