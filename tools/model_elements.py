#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuro import model  # noqa: E402

CORNERS = {"tt": (25.0, 1.8), "ss_cold": (-40.0, 1.62), "ff_hot": (85.0, 1.98)}  # temperature and supply
NO_OVERLAP = model.Overlap(0.0, 0.0, 0.0)


def both(change):
    return lambda point: replace(point, m1=change(point.m1), m2=change(point.m2))


def same(value):
    return value


# ELEMENTS TAKEN OUT, ONE AT A TIME
VARIANTS = [
    ("As built", same, same),
    ("Without the overlaps", both(lambda device: replace(device, overlap=NO_OVERLAP)), same),
    ("Without the junctions", both(lambda device: replace(device, capbd=0.0, capbs=0.0)), same),
    ("Without lna_core's wiring", same, lambda core: replace(core, wiring={})),
    ("Without C_M", same, lambda core: replace(core, c_m=model.Shunt(0.0, 0.0))),
    ("Without the gate resistors", same, lambda core: replace(core, gate_m1=0.0, gate_m2=0.0)),
    ("Without kuro_analog's wire loads", same, lambda core: replace(core, loads={})),
    ("Without the transcapacitance (cdg taken equal to cgd)", both(lambda device: replace(device, cdg=device.cgd)), same),
    ("Without the diffusion resistances", both(lambda device: replace(device, r_source=0.0, r_drain=0.0)), same),
]


def main():
    parser = argparse.ArgumentParser(description="The model's gain error against the transistors with each element taken out")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "records" / "model" / "runs")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    arguments = parser.parse_args()
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    folder = arguments.runs / "spec" / "model" / arguments.corner
    log = folder / "detector" / "run.log"
    if not log.is_file():
        sys.exit(f"model elements: missing {log}; run the model bench first")
    temperature, vdd = CORNERS[arguments.corner]
    try:
        kuro = bench.block_model(folder / "blocks", temperature + 273.15, vdd, log.read_text(), folder / "cells.spice")
        transistor = bench.transistor_runs(folder / "analog")["gain"][0]
    except model.ModelError as error:
        sys.exit(f"model elements: {error}")

    print(f"{arguments.corner}, model less transistors over the {model.CODES} codes, HALF low")
    print("| Model | Error over the codes (dB) | Largest (dB) |")
    print("|---|---|---|")
    for name, point_change, core_change in VARIANTS:
        core = core_change(kuro.core)
        gains = np.array([model.small_signal(point_change(point), core, kuro.passives, kuro.detector).gain_db
                          for point in kuro.points[False]])
        error = gains - transistor
        print(f"| {name} | {error.min():+.3f} to {error.max():+.3f} | {np.abs(error).max():.3f} |")


if __name__ == "__main__":
    main()
