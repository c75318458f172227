#!/usr/bin/env python3
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
QUANTITIES = ["id", "gm", "gds", "cgg", "cgd", "vth"]


def deck(device, length, width, fingers, vds, corner, temp, polarity):
    name = f"m.xm1.m{device}"
    area = width * 0.29 / 2
    perimeter = width + 0.29 * fingers
    sign = 1 if polarity == "n" else -1
    return f"""* gm/ID sweep of {device}
.lib {LIBRARY} {corner}
.temp {temp}
XM1 d g 0 0 {device} w={width} l={length} nf={fingers} ad={area} as={area} pd={perimeter} ps={perimeter}
Vd d 0 dc {sign * vds}
Vg g 0 dc 0 ac 1
.options num_threads=1
.control
* gate capacitance from a 1 GHz AC run at each bias, because the
* reported cgg leaves out the overlap and fringe capacitance
let vgs = 0.2
while vgs < 1.801
  alter Vg dc = {sign} * vgs
  op
  set point = "$&vgs $&@{name}[id] $&@{name}[gm] $&@{name}[gds]"
  set threshold = "$&@{name}[vth]"
  ac lin 1 1e9 1e9
  let cgg = imag(-i(Vg)) / (2 * pi * 1e9)
  let cgd = imag(i(Vd)) / (2 * pi * 1e9)
  echo "row $point $&cgg $&cgd $threshold"
  destroy all
  let vgs = vgs + 0.02
end
.endc
.end
"""


def sweep(device, length, width, fingers, vds, corner, temp):
    polarity = "p" if "pfet" in device else "n"
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(deck(device, length, width, fingers, vds, corner, temp, polarity))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    rows = []
    for line in run.stdout.split("\n"):
        fields = line.split()
        if fields[:1] != ["row"]:
            continue
        values = [abs(float(x)) for x in fields[1:]]
        rows.append((values[0], dict(zip(QUANTITIES, values[1:]))))
    if run.returncode != 0 or not rows:
        sys.exit(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Sweep a kit MOSFET in ngspice and write its gm/ID table as CSV.")
    parser.add_argument("--device", default="sky130_fd_pr__nfet_01v8")
    parser.add_argument("--length", type=float, default=0.15, help="um")
    parser.add_argument("--width", type=float, default=10.0, help="um, all fingers")
    parser.add_argument("--fingers", type=int, default=2)
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    rows = sweep(args.device, args.length, args.width, args.fingers, args.vds, args.corner, args.temp)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vgs", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "cgg_ff_per_um", "cgd_ff_per_um", "vth"])
        for vgs, point in rows:
            if point["id"] <= 0 or point["cgg"] <= 0:
                continue
            writer.writerow([
                f"{vgs:.3f}",
                f"{point['id'] / args.width:.4e}",
                f"{point['gm'] / point['id']:.3f}",
                f"{point['gm'] / (2 * 3.14159265 * point['cgg']) / 1e9:.3f}",
                f"{point['gm'] / max(point['gds'], 1e-15):.2f}",
                f"{point['cgg'] / args.width * 1e15:.4f}",
                f"{point['cgd'] / args.width * 1e15:.4f}",
                f"{point['vth']:.4f}",
            ])


if __name__ == "__main__":
    main()
