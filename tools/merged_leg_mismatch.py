#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
UNIT = "sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"
FORMS = {
    "units": "one instance a unit",
    "m_mult": "one instance with m and mult",
    "nf": "one instance with nf and the summed width",
}


def deck(legs, units, gate, drain, seed):
    lines = ["* merged DAC legs against separate units, kit mismatch on",
             f".lib {LIBRARY} tt_mm", f".option seed={seed}", f"Vg g 0 {gate}", f"Vd d 0 {drain}"]
    for leg in range(legs):
        for unit in range(units):
            lines.append(f"Xunits{leg}_{unit} units{leg} g 0 0 {UNIT}")
        lines.append(f"Xm_mult{leg} m_mult{leg} g 0 0 {UNIT.replace('w=1 ', f'w=1 m={units} mult={units} ')}")
        area, perimeter = 0.29 * units, 2.58 * units
        lines.append(f"Xnf{leg} nf{leg} g 0 0 sky130_fd_pr__nfet_01v8 w={units} l=2.5 nf={units} "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
        for form in FORMS:
            lines.append(f"V{form}{leg} d {form}{leg} 0")
    lines += [".options num_threads=1", ".control", "op"]
    for form in FORMS:
        lines.append(f"echo {form} " + " ".join(f"$&i(v{form}{leg})" for leg in range(legs)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Current spread of a DAC leg drawn as units and simulated merged.")
    parser.add_argument("--legs", type=int, default=300)
    parser.add_argument("--units", type=int, default=16)
    parser.add_argument("--gate", type=float, default=0.75)
    parser.add_argument("--drain", type=float, default=0.9)
    parser.add_argument("--seed", type=int, default=11)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        # the kit's start-up file sets the same behaviour for nf and w as signoff's runs
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        Path(folder, "legs.sp").write_text(deck(args.legs, args.units, args.gate, args.drain, args.seed))
        run = subprocess.run(["ngspice", "-b", "legs.sp"], cwd=folder, capture_output=True, text=True)
    currents = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[0] in FORMS and len(words) == args.legs + 1:
            currents[words[0]] = np.array([float(word) for word in words[1:]])
    if run.returncode != 0 or set(currents) != set(FORMS):
        raise SystemExit(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")

    print(f"{args.legs} legs of {args.units} units, tt, gate {args.gate} V, drain {args.drain} V, seed {args.seed}")
    for form, text in FORMS.items():
        value = currents[form]
        sigma = value.std(ddof=1) / value.mean()
        error = sigma / np.sqrt(2 * (args.legs - 1))
        print(f"{form}: mean {value.mean() * 1e6:.3f} uA, sigma {100 * sigma:.3f} % +- {100 * error:.3f} ({text})")


if __name__ == "__main__":
    main()
