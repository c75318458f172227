import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuro import cal, rf, spice  # noqa: E402

env = spice.environment()
folder = env["folder"]

# CODE OF THE LAST CALIBRATION
# the largest code whose S21 is at most 14 dB with the half-LSB leg off, which is where a search ends
log = spice.run(folder / "sweep", spice.with_models((spice.ROOT / "benches" / "sweep.sp").read_text(), env))
code = round(rf.printed(log, "nominal_code", folder / "sweep"))
if not 0 <= code <= 31:
    raise SystemExit(f"no code at or under 14 dB in {folder / 'sweep'}/run.log")

# WARM WAKE-UP
deck = (spice.ROOT / "benches" / "skip.sp").read_text()
if deck.count(".param code = 16\n") != 1:
    raise SystemExit("benches/skip.sp has no single '.param code = 16' line to set")
spice.run(folder / "skip", spice.with_models(deck.replace(".param code = 16\n", f".param code = {code}\n"), env))
cal.print_figures(cal.analyse_skip(folder / "skip" / "skip.txt", env["vdd"], code))
