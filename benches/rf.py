import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuro import cal, rf, spice  # noqa: E402

env = spice.environment()
folder = env["folder"]

replica = rf.replica_device(env["netlist"])

# CODE FROM THE CALIBRATION TRANSIENT
# the search run of the cal bench, which ends soon after DONE
_, code = cal.search(env, folder / "cal")

# SMALL SIGNAL AFTER DONE, AND AT CODES 0 AND 31 OF THE SEARCH
calibrated = rf.small_signal(code, True, env, folder / "calibrated", replica)
lowest = rf.small_signal(0, False, env, folder / "code0", replica)
highest = rf.small_signal(31, False, env, folder / "code31", replica)
nf = rf.noise_figure(code, True, env, folder / "noise")

# SUPPLY STEP AFTER DONE
# the code holds while the supply moves to either end of its range
low_supply = rf.small_signal(code, True, env, folder / "supply_low", replica, supply=1.62, wide=False)
high_supply = rf.small_signal(code, True, env, folder / "supply_high", replica, supply=1.98, wide=False)

figures = {
    "code": code,
    "gain_db": calibrated["gain_db"],
    "s11_db": calibrated["s11_db"],
    "nf_db": nf,
    "mu_min": min(calibrated["mu_min"], lowest["mu_min"], highest["mu_min"]),
    "gain_code0_db": lowest["gain_db"],
    "gain_code31_db": highest["gain_db"],
    "supply_code0_ma": lowest["supply_ma"],
    "supply_code31_ma": highest["supply_ma"],
    "supply_ma": calibrated["supply_ma"],
    "mirror_ratio_code0": lowest["mirror_ratio"],
    "mirror_ratio_code31": highest["mirror_ratio"],
    "supply_step_low_db": low_supply["gain_db"] - calibrated["gain_db"],
    "supply_step_high_db": high_supply["gain_db"] - calibrated["gain_db"],
}
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
