#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossing_records import CORNERS, fail, figure, logged, one_file  # noqa: E402


class Records:
    def __init__(self, folder, corner):
        self.folder, self.corner = folder, corner

    def printed(self, bench):
        """Figures of the line that signoff sim prints for the bench, name=value with commas between."""
        path = self.folder / f"{self.corner}.{bench}.txt"
        if not path.exists():
            fail(f"{path} is missing")
        for line in path.read_text().splitlines():
            match = re.match(rf"{bench} {self.corner}(?: \S+)?: (.*)$", line)
            if match:
                return dict(item.split("=", 1) for item in match.group(1).split(", ") if "=" in item), path
        fail(f"{path} has no figures of {bench}")

    def logged(self, bench, log):
        return logged(one_file(self.folder, f"{self.corner}.{bench}/spec/{bench}/*/{log}"))

    @staticmethod
    def figure(source, name, digits):
        return f"{figure(source, name):.{digits}f}"


def main():
    parser = argparse.ArgumentParser(description="Tables of make crossings for doc/recorded_runs.md.")
    parser.add_argument("--records", default="build/records/crossings", type=Path)
    folder = parser.parse_args().records

    print("| Corner | Code 0 / 31 (dB) | Code found | Calibrated gain (dB) | Settle (us) | Power (mW) "
          "| S21 / S11 / NF (dB) | Least mu |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        records = Records(folder, corner)
        sweep, cal, rf = records.logged("sweep", "run.log"), records.logged("cal", "command.log"), records.printed("rf")
        f = records.figure
        print(f"| {corner} | {f(sweep, 'gain_code0_db', 2)} / {f(sweep, 'gain_code31_db', 2)} | {f(cal, 'code', 0)} "
              f"| {f(cal, 'gain_db', 2)} | {f(cal, 'settle_us', 2)} | {f(cal, 'power_mw', 2)} "
              f"| {f(rf, 'gain_db', 2)} / {f(rf, 's11_db', 1)} / {f(rf, 'nf_db', 2)} | {f(rf, 'mu_min', 3)} |")

    print()
    print("| Corner | Hold residual at the strobes (mV) | Detector gain (mV/mV) | Hold ripple (mV) "
          "| Offset, no mismatch (mV) | Power-down at 85 C (uA) | Match gain / NF (dB) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        records = Records(folder, corner)
        cal, det = records.logged("cal", "command.log"), records.printed("det")
        pd, match = records.printed("pd"), records.printed("interstage")
        f = records.figure
        print(f"| {corner} | {f(cal, 'hold_settle_mv', 2)} | {f(det, 'gain_mv_mv', 2)} | {f(det, 'ripple_mv', 3)} "
              f"| {f(det, 'offset_mv', 3)} | {f(pd, 'idd_ua', 3)} "
              f"| {f(match, 'match_gain_db', 2)} / {f(match, 'match_nf_db', 3)} |")


if __name__ == "__main__":
    main()
