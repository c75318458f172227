import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kuro import cal, model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bias(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            values[words[0]] = float(words[1])
    return values


def schematic_m1():
    """M1's instance line in the schematic of lna_core, after its nodes."""
    _, body = bench().subcircuit(ROOT / "spice" / "lna_core.spice", "lna_core")
    lines = [line for line in body if line.split()[0] == "XM1"]
    assert len(lines) == 1
    return " ".join(lines[0].split()[5:])


def run(folder, deck):
    # the kit's start-up file sets the same behaviour for nf and w as signoff's runs
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "m1.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "m1.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


# M1 ALONE AGAINST ITS OPERATING POINT

@pytest.fixture(scope="module")
def m1_alone(tmp_path_factory):
    """ngspice's operating point and two-port Y of M1 alone at its code-10 bias at tt.

    Port 1 is the gate and port 2 the drain, with the source held at its DC and the body at VSS.
    """
    folder = tmp_path_factory.mktemp("m1")
    volts = bias(CASES / "model_m1_code10.txt")
    instance = "m.xm1.msky130_fd_pr__nfet_01v8"
    names = " ".join(model.OPERATING_POINT)
    size = " ".join(f"$&@{instance}[{name}]" for name in ("w", "l", "m", "nf", "nrs", "nrd"))
    reads = "\n".join(f"let {name} = @{instance}[{name}]" for name in model.OPERATING_POINT)
    columns = []
    for driven in ("vg", "vd"):
        parts = [f"{terminal}_{kind}" for terminal in ("g", "d") for kind in ("re", "im")]
        columns += [f"alter {driven} ac = 1", "ac lin 1 2.44e9 2.44e9",
                    "let g_re = real(-i(vg))", "let g_im = imag(-i(vg))",
                    "let d_re = real(-i(vd))", "let d_im = imag(-i(vd))",
                    f"echo column {driven} " + " ".join(f"$&{part}" for part in parts),
                    f"alter {driven} ac = 0"]
    deck = f"""M1 alone at its code-10 bias, operating point and two-port
.lib {LIBRARY} tt
.temp 25
Vg G 0 dc {volts['gate']} ac 0
Vd D 0 dc {volts['drain']} ac 0
Vs S 0 dc {volts['source']}
XM1 D G S 0 sky130_fd_pr__nfet_01v8 {schematic_m1()}
.options num_threads=1
.control
set numdgt = 12
op
{reads}
echo point {' '.join(f'$&{name}' for name in model.OPERATING_POINT)}
echo card m1
showmod {instance} : {' '.join(model.CARD)} rsh
echo size m1 {size}
echo reported $&@{instance}[cgso] $&@{instance}[cgdo]
{chr(10).join(columns)}
.endc
.end
"""
    log = run(folder, deck)
    point = dict(zip(model.OPERATING_POINT, map(float, re.search(r"^point (.*)$", log, re.M)[1].split())))
    overlap, diffusion = bench().model_card(log, "m1")
    reported = [float(word) for word in re.search(r"^reported (.*)$", log, re.M)[1].split()]
    y = np.zeros((2, 2), dtype=complex)
    for column, driven in enumerate(("vg", "vd")):
        values = [float(word) for word in re.search(rf"^column {driven} (.*)$", log, re.M)[1].split()]
        y[0, column] = values[0] + 1j * values[1]
        y[1, column] = values[2] + 1j * values[3]
    return point, overlap, diffusion, reported, y


def two_port(device):
    """The device's gate and drain rows and columns, source grounded."""
    return device.matrix()[np.ix_([model.GATE, model.DRAIN], [model.GATE, model.DRAIN])]


def test_overlap_from_the_card_is_what_bsim4_reports(m1_alone):
    _, overlap, _, reported, _ = m1_alone
    assert overlap.gs == pytest.approx(reported[0], rel=1e-4)
    assert overlap.gd == pytest.approx(reported[1], rel=1e-4)
    assert overlap.gd == pytest.approx(0.126e-12, rel=0.02)


def test_m1_alone_matches_its_operating_point_with_overlaps_and_junctions(m1_alone):
    point, overlap, diffusion, _, y = m1_alone
    modelled = two_port(model.Device.from_operating_point(point, overlap, diffusion))
    error = np.abs(modelled - y) / np.abs(y)
    assert np.all(error < 0.002), error


def test_m1_alone_misses_without_the_diffusion_resistance(m1_alone):
    """rsh times nrs and nrd sits outside the intrinsic device, and costs M1 0.05 dB of gm."""
    point, overlap, diffusion, _, y = m1_alone
    assert diffusion[0] == pytest.approx(465.775 * 0.035 / 128, rel=1e-4)
    bare = two_port(model.Device.from_operating_point(point, overlap))
    assert abs(bare[1, 0] - y[1, 0]) / abs(y[1, 0]) > 0.004


def test_m1_alone_misses_without_the_overlaps(m1_alone):
    """The check above is tight enough to see the overlaps: without them the reverse
    transfer is nearly gone."""
    point, _, diffusion, _, y = m1_alone
    bare = two_port(model.Device.from_operating_point(point, model.Overlap(0.0, 0.0, 0.0), diffusion))
    assert abs(bare[0, 1] - y[0, 1]) / abs(y[0, 1]) > 0.8
    assert abs(bare[1, 1] - y[1, 1]) / abs(y[1, 1]) > 0.05


def test_m1_alone_misses_without_the_junctions(m1_alone):
    point, overlap, diffusion, _, y = m1_alone
    dry = dict(point, capbd=0.0, capbs=0.0)
    bare = two_port(model.Device.from_operating_point(dry, overlap, diffusion))
    assert abs(bare[1, 1] - y[1, 1]) / abs(y[1, 1]) > 0.05


# INDUCTOR Q

def inductor_resistance(tmp_path, after):
    """DC resistance of an inductor of kuro_analog's form, with the project's default Q and after it the given lines."""
    deck = f"""ind_q10 at the project's Q
.include {ROOT / 'spice' / 'inductor_q.spice'}
.include {ROOT / 'spice' / 'ind_q10.spice'}
V1 A 0 1
XL A 0 ind_q10 l=7.0n q={{inductor_q}}
{after}
.control
set numdgt = 10
op
echo resistance $&@r.xl.r1[resistance]
.endc
.end
"""
    (tmp_path / "q.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "q.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    match = re.search(r"^resistance (\S+)$", result.stdout, re.M)
    assert match, result.stdout[-2000:]
    return float(match[1])


def test_inductor_q_sets_the_series_loss(tmp_path):
    assert inductor_resistance(tmp_path, "") == pytest.approx(model.series_resistance(7.0e-9, 10), rel=1e-5)
    assert inductor_resistance(tmp_path, ".param inductor_q = 5") == pytest.approx(
        model.series_resistance(7.0e-9, 5), rel=1e-5)


# READERS OF THE BLOCK RUNS

def test_core_netlist_gives_the_wiring_and_the_shunt():
    core = bench().core_netlist(CASES / "model_core.spice", {"M1": 2.0, "M2": 3.0})
    assert sum(core.wiring.values()) == pytest.approx(224.85e-15, rel=1e-4)
    assert core.wiring[("D1", "G")] == pytest.approx(14.7147e-15)
    # D1 to the TRIM ports counts as D1 to VSS
    assert core.wiring[("D1", "VSS")] == pytest.approx(30.5863e-15, rel=1e-4)
    (name, lines), = core.parts
    names = {line.split()[0] for line in lines}
    assert {"XCM", "XCS0", "XCS1", "XCS2", "XSW0", "XSW1", "XSW2"} <= names
    assert not names & {"XM1", "XM2"}
    assert (core.gate_m1, core.gate_m2) == (2.0, 3.0)


def test_the_shunt_probe_puts_d1_on_its_port_and_keeps_the_trim_nets():
    core = bench().core_netlist(CASES / "model_core.spice", {"M1": 2.0, "M2": 3.0})
    probe = {line.split()[0]: line.split() for line in bench().probe_lines("QP3", core.parts[0][1]).splitlines()}
    assert probe["XCS2_qp3"][1:3] == ["QP3", "QP3_sw2"]
    assert probe["XSW2_qp3"][1:5] == ["QP3_sw2", "TRIM2", "0", "0"]
    assert probe["XCM_qp3"][1:3] == ["QP3", "0"]


def test_trim_probes_take_each_slice_alone_and_each_mim_alone():
    core = bench().core_netlist(CASES / "model_core.spice", {"M1": 2.0, "M2": 3.0})
    probes = bench().trim_parts(core.parts[0][1])
    assert list(probes) == ["QS0", "QS1", "QS2", "QMF", "QM0", "QM1", "QM2"]
    slice1 = {line.split()[0]: line.split() for line in probes["QS1"].splitlines()}
    assert slice1["XCS1_qs1"][1:3] == ["QS1", "QS1_sw1"]
    assert slice1["XSW1_qs1"][1:5] == ["QS1_sw1", "TRIM1", "0", "0"]
    # wiring to the other switch nodes goes to ground, and no other slice comes along
    assert slice1["Cw41_qs1"][1:3] == ["0", "QS1_sw1"]
    assert not {"XCS0_qs1", "XSW2_qs1", "XCM_qs1"} & set(slice1)
    assert probes["QMF"].split()[1:4] == ["QMF", "0", "sky130_fd_pr__cap_mim_m3_1"]
    assert probes["QM2"].split()[1:3] == ["QM2", "0"]


def test_a_shunt_without_a_slice_switch_fails():
    core = bench().core_netlist(CASES / "model_core.spice", {"M1": 2.0, "M2": 3.0})
    lines = [line for line in core.parts[0][1] if not line.startswith("XSW1")]
    with pytest.raises(model.ModelError):
        bench().trim_parts(lines)


def write_trim_runs(path, rows):
    """An appended wrdata file of the trim runs, currents out of each probe."""
    columns = " ".join(name for name in bench().TRIM_COLUMNS for _ in range(2))
    text = ""
    for row in rows:
        values = " ".join(f"{value:.12e}" for y in row for value in (-y.real, -y.imag))
        text += f" frequency {columns}\n 2.44e9 {values}\n"
    path.write_text(text)


def trim_rows():
    """The ideal bank's shunt, slices, fixed MIM and slice MIMs at every code."""
    w = model.OMEGA
    mims = (20e-15, 40e-15, 80e-15)

    def piece(mim, on):
        return 1 / (1 / (1j * w * mim) + (30.0 if on else 1 / (1j * w * 5e-15)))

    rows = []
    for code in range(model.TRIM_CODES):
        slices = [piece(mim, code >> k & 1) for k, mim in enumerate(mims)]
        rows.append([1j * w * 60e-15 + sum(slices), *slices, 1j * w * 60e-15, *(1j * w * mim for mim in mims)])
    return rows


def test_trim_runs_are_read_into_the_table(tmp_path):
    rows = trim_rows()
    write_trim_runs(tmp_path / "trim.txt", rows)
    trim = bench().trim_table(tmp_path / "trim.txt", rows[cal.MIDDLE_TRIM][0])
    assert trim.shunt(6).admittance() == pytest.approx(rows[6][0], rel=1e-9)
    assert trim.slices[1][0].admittance() == pytest.approx(rows[0][2], rel=1e-9)
    assert trim.slices[1][1].admittance() == pytest.approx(rows[7][2], rel=1e-9)
    assert trim.fixed.c == pytest.approx(60e-15, rel=1e-9)
    assert trim.mims[2].c == pytest.approx(80e-15, rel=1e-9)


@pytest.mark.parametrize("garble", ["middle", "short", "nan"])
def test_garbled_trim_runs_fail(tmp_path, garble):
    rows = trim_rows()
    middle = rows[cal.MIDDLE_TRIM][0] * (1.01 if garble == "middle" else 1.0)
    if garble == "short":
        rows = rows[:7]
    if garble == "nan":
        rows[2][1] = complex(math.nan, 0)
    write_trim_runs(tmp_path / "trim.txt", rows)
    with pytest.raises(model.ModelError):
        bench().trim_table(tmp_path / "trim.txt", middle)


@pytest.mark.parametrize("name", ["missing.spice", "model_core_garbled.spice", "model_core_resistor.spice"])
def test_a_missing_or_garbled_core_netlist_fails(name):
    with pytest.raises(model.ModelError):
        bench().core_netlist(CASES / name, {"M1": 2.0, "M2": 3.0})


def test_a_log_without_a_model_card_fails():
    log = "card m1\n       cgso           2.44907e-10\nsize m1 4E-06 1.5E-07 128 1 0.035 0.035\n"
    with pytest.raises(model.ModelError):
        bench().model_card(log, "m1")
    with pytest.raises(model.ModelError):
        bench().model_card("", "m1")


def test_gate_resistances_are_the_drawn_ones_and_the_top_agrees():
    values = bench().gate_resistances()
    assert values["M1"] == pytest.approx(2.27, abs=0.05)
    assert values["M2"] == pytest.approx(3.05, abs=0.05)
