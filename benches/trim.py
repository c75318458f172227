import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuro import cal, measure, rf, spice  # noqa: E402

env = spice.environment()
folder = env["folder"]
workers = int(os.environ.get("KURO_WORKERS", "1"))
TRIMS = range(8)


def search(trim):
    run = folder / f"search_trim{trim}"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "search.sp"
    deck.write_text(cal.with_trim((spice.ROOT / "benches" / "cal.sp").read_text(), trim))
    return cal.search(env, run, deck)[1]


def sweep(trim):
    """Gain and supply current at every code with the half-LSB leg off."""
    run = folder / f"sweep_trim{trim}"
    log = spice.run(run, spice.with_models(cal.with_trim((spice.ROOT / "benches" / "sweep.sp").read_text(), trim), env))
    gains = np.array([rf.printed(log, f"gain_code{code}", run) for code in range(32)])
    supplies = np.array([rf.printed(log, f"supply_code{code}", run) for code in range(32)])
    return gains, supplies


def current_at(gains, supplies, target=14.0):
    """Supply current where the gain against code crosses the target, between codes."""
    if not np.all(np.diff(gains) > 0) or not gains[0] <= target <= gains[-1]:
        raise measure.MeasureError(f"gain from {gains[0]:.3f} to {gains[-1]:.3f} dB is not monotonic through {target} dB")
    return float(np.interp(target, gains, supplies))


# THE RADIO'S PROCEDURE
# one ordinary wake-up at every trim, reading the code after DONE
with ThreadPoolExecutor(workers) as pool:
    codes = dict(zip(TRIMS, pool.map(search, TRIMS)))
kept = cal.kept_trim(codes)

# WHAT THE KEPT TRIM BUYS AGAINST THE MIDDLE ONE
middle = cal.MIDDLE_TRIM
gains, supplies = {}, {}
for trim in {kept, middle}:
    gains[trim], supplies[trim] = sweep(trim)
fixed = codes[middle]
nf = {trim: rf.noise_figure(codes[trim], True, env, folder / f"noise_trim{trim}", trim) for trim in {kept, middle}}

figures = {f"code_trim{trim}": code for trim, code in codes.items()}
figures.update({
    "trim": kept,
    "gain_at_fixed_code_db": gains[kept][fixed] - gains[middle][fixed],
    "current_at_14db_ma": current_at(gains[kept], supplies[kept]) - current_at(gains[middle], supplies[middle]),
    "nf_at_code_found_db": nf[kept] - nf[middle],
    "nf_middle_db": nf[middle],
})
cal.print_figures(figures)
