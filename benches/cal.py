import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuro import cal, spice  # noqa: E402

env = spice.environment()
folder = env["folder"]
search_deck = Path(sys.argv[1]) if len(sys.argv) > 1 else spice.ROOT / "benches" / "cal.sp"

# SEARCH
record, code = cal.search(env, folder / "search", search_deck)

# SMALL-SIGNAL WINDOW AT THE CODE FOUND
# ngspice keeps one maximum step through a transient, so the gain after DONE comes from a run of its own
# at a finer step. Both runs expand the analog blocks in the same order, so they draw the same mismatch.
spice.run(folder / "window", spice.with_models(cal.window_deck(code, env["vdd"]), env))
gain = cal.window_gain(folder / "window" / "window.txt", cal.final_bias(record))

cal.print_figures(cal.analyse(record, env["vdd"], gain))
