import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuro import cal, spice, twotone  # noqa: E402

env = spice.environment()
folder = env["folder"]

# SEARCH
# the cal bench's search, so that the two tones meet the code that the loop finds
_, code = cal.search(env, folder / "search")

# TWO TONES AT THE CODE FOUND
spice.run(folder / "twotone", spice.with_models(twotone.two_tone_deck(code, env["vdd"]), env))
figures = twotone.analyse(folder / "twotone" / "iip3.txt")

# both sides at both levels and the slopes are printed before the intercept, which may be refused
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
sys.stdout.flush()
print(f"iip3_dbm = {twotone.intercept(figures):.6g}")
