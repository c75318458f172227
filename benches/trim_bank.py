import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuro import spice  # noqa: E402

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
SLICES = 3
GATE_ON = 1.62      # V, the lowest supply on a TRIM pin that is high
# operating point of the core at code 01001 with HALF on, tt (interstage bench)
BIAS = {"G": 0.719, "D1": 0.469, "S2": 0.474, "D2": 1.78}


def schematic_parts():
    """Slice MIM and switch lines of spice/lna_core.spice, continuations joined, by instance name."""
    lines = []
    for line in (spice.ROOT / "spice/lna_core.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    parts = {line.split()[0]: line.split() for line in lines}
    for k in range(SLICES):
        for name in (f"XCS{k}", f"XSW{k}"):
            if name not in parts:
                raise SystemExit(f"trim_bank: spice/lna_core.spice has no {name}")
    return parts


def size(words):
    return " ".join(word for word in words if "=" in word)


def deck(env):
    parts = schematic_parts()
    slices = []
    for k in range(SLICES):
        mim, switch = size(parts[f"XCS{k}"]), size(parts[f"XSW{k}"])
        slices.append(f"""* SLICE {k}, switch on, switch off, MIM alone
VON{k} TON{k} 0 dc {BIAS['D1']} ac 1
XCON{k} TON{k} NON{k} sky130_fd_pr__cap_mim_m3_1 {mim}
XSON{k} NON{k} GON 0 0 sky130_fd_pr__nfet_01v8 {switch}
VOFF{k} TOFF{k} 0 dc {BIAS['D1']} ac 1
XCOFF{k} TOFF{k} NOFF{k} sky130_fd_pr__cap_mim_m3_1 {mim}
XSOFF{k} NOFF{k} 0 0 0 sky130_fd_pr__nfet_01v8 {switch}
VMIM{k} TMIM{k} 0 dc {BIAS['D1']} ac 1
XCMIM{k} TMIM{k} 0 sky130_fd_pr__cap_mim_m3_1 {mim}
""")
    measures = []
    for k in range(SLICES):
        measures.append(f"""let r_on = 1 / @m.xson{k}.msky130_fd_pr__nfet_01v8[gds]
let c_mim = imag(-i(vmim{k})) / {OMEGA:.8e} * 1e15
let c_on = imag(-i(von{k})) / {OMEGA:.8e} * 1e15
let c_off = imag(-i(voff{k})) / {OMEGA:.8e} * 1e15
let q = 1 / ({OMEGA:.8e} * r_on * c_mim * 1e-15)
let q_ac = imag(-i(von{k})) / real(-i(von{k}))
let step = c_on - c_off
echo "r_on_s{k} = $&r_on"
echo "c_mim_s{k} = $&c_mim"
echo "c_on_s{k} = $&c_on"
echo "c_off_s{k} = $&c_off"
echo "c_step_s{k} = $&step"
echo "q_s{k} = $&q"
echo "q_ac_s{k} = $&q_ac"
""")
    codes = []
    for code in range(2 ** SLICES):
        levels = "\n".join(f"alter vtrim{bit} dc = {env['vdd'] if code >> bit & 1 else 0}" for bit in range(SLICES))
        codes.append(f"""{levels}
ac lin 1 {FREQUENCY} {FREQUENCY}
let c_d1 = imag(-i(vd1)) / {OMEGA:.8e} * 1e15
echo "c_d1_code{code} = $&c_d1"
destroy all
""")
    return spice.with_models(f"""KURO trim bank, slice on and off values and the D1 shunt of lna_core at each code
VGON GON 0 {GATE_ON}
{''.join(slices)}
* LNA_CORE
* M1 at its operating point with its gate and source held, M2 off, D1 driven
VG G 0 {BIAS['G']}
VD1 D1 0 dc {BIAS['D1']} ac 1
VS2 S2 0 {BIAS['S2']}
VCAS VCAS 0 {BIAS['S2']}
VD2 D2 0 {BIAS['D2']}
""" + "\n".join(f"Vtrim{bit} TRIM{bit} 0 0" for bit in range(SLICES)) + f"""
Xcore G 0 D1 S2 D2 VCAS TRIM0 TRIM1 TRIM2 0 lna_core

.options num_threads=1
.control
op
ac lin 1 {FREQUENCY} {FREQUENCY}
{''.join(measures)}
destroy all
{''.join(codes)}
.endc
.end
""", env)


def main():
    env = spice.environment()
    log = spice.run(env["folder"] / "bank", deck(env))
    values = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    codes = [values[f"c_d1_code{code}"] for code in range(2 ** SLICES)]
    lsb = (codes[-1] - codes[0]) / (2 ** SLICES - 1)
    nominal = codes[2 ** (SLICES - 1)]
    for name in sorted(values):
        print(f"{name} = {values[name]:.4g}")
    print(f"q_min = {min(values[f'q_s{k}'] for k in range(SLICES)):.4g}")
    print(f"c_lsb = {lsb:.4g}")
    print(f"range_low_pct = {100 * (codes[0] - nominal) / nominal:.4g}")
    print(f"range_high_pct = {100 * (codes[-1] - nominal) / nominal:.4g}")
    print(f"largest_step_error_lsb = {max(abs(b - a - lsb) for a, b in zip(codes, codes[1:])) / lsb:.4g}")


if __name__ == "__main__":
    main()
