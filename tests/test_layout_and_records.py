import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from cut_array import cut_array  # noqa: E402
from draw_lna_core import FIXED_CAP, SLICES, SWITCH_FINGER, gate_resistance  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True)


# CUT ARRAY
def test_cuts_centred_in_window():
    # 1000 nm holds three 170 nm cuts at 170 nm space (850 nm), 75 nm left on each side
    corners, extent = cut_array(170, 170, 0, 0, 1000, 170)
    assert corners == [(75, 0), (415, 0), (755, 0)]
    assert extent == (75, 0, 925, 170)


def test_no_cut_fits():
    with pytest.raises(ValueError):
        cut_array(170, 170, 0, 0, 160, 400)


# GATE RESISTANCE
def test_gate_resistance_by_hand():
    # M1, 32 fingers a row: the rows give 4 rows of 2 x 8.10 ohm sides at 1/8 A each (1.01 ohm), the bars
    # 3.62 ohm of licon, 0.22 of mcon and 0.80 of met1 each at 1/8, 1/4, 1/4, 1/4 and 1/8 A (1.01 ohm),
    # and the spine 0.81 ohm a segment at 3/8 and 1/8 A on each side (0.25 ohm)
    assert gate_resistance(128) == pytest.approx(2.27, abs=0.03)


def test_gate_resistance_falls_with_fingers():
    # the rows and the licon both share the current among more fingers and cuts
    assert gate_resistance(88) > gate_resistance(128) > gate_resistance(256)


@pytest.mark.parametrize("path", ["spice/kuro.spice", "benches/core.sp"])
def test_benches_carry_the_gate_resistance(path):
    values = {}
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("RG1", "RG2"):
            values[fields[0]] = float(fields[3])
    assert values == {"RG1": round(gate_resistance(128), 3), "RG2": round(gate_resistance(88), 3)}


# TRIM BANK
def schematic_sizes():
    """{instance: {parameter: value}} of spice/lna_core.spice, continuations joined."""
    lines = []
    for line in (ROOT / "spice/lna_core.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return {line.split()[0]: dict(word.split("=") for word in line.split() if "=" in word) for line in lines}


def test_schematic_bank_follows_the_drawn_table():
    sizes = schematic_sizes()
    assert (float(sizes["XCM"]["w"]), float(sizes["XCM"]["l"])) == (FIXED_CAP[0] / 1000, FIXED_CAP[1] / 1000)
    for bit, (width, height, fingers) in enumerate(SLICES):
        assert (float(sizes[f"XCS{bit}"]["w"]), float(sizes[f"XCS{bit}"]["l"])) == (width / 1000, height / 1000)
        switch = sizes[f"XSW{bit}"]
        assert float(switch["w"]) == SWITCH_FINGER / 1000
        assert int(switch["m"]) == int(switch["mult"]) == fingers


def test_slices_are_binary():
    # switch fingers 1:2:4, and MIM areas within 10% of 1:2:4 (the perimeter term and the switch
    # off capacitance take the rest)
    fingers = [count for _, _, count in SLICES]
    assert fingers == [fingers[0] * 2 ** bit for bit in range(len(SLICES))]
    areas = [width * height for width, height, _ in SLICES]
    for bit, area in enumerate(areas):
        assert area / areas[0] == pytest.approx(2 ** bit, rel=0.1)


# CORNER SUPPLY
@pytest.mark.parametrize("config, corner, supply", [
    ("signoff/kuro.toml", "tt", "1.8"),
    ("tools/crossings.toml", "ss_cold", "1.62"),
    ("tools/crossings.toml", "ff_rchigh_cold", "1.98"),
])
def test_supply_found_through_includes(config, corner, supply):
    result = run("tools/corner_supply.py", config, corner)
    assert result.returncode == 0
    assert result.stdout.strip() == supply


def test_unknown_corner_fails():
    result = run("tools/corner_supply.py", "tools/crossings.toml", "no_such_corner")
    assert result.returncode != 0


# CALIBRATION BUDGET
def test_budget_fails_without_records(tmp_path):
    result = run("tools/calibration_budget.py", "--records", str(tmp_path))
    assert result.returncode != 0
    assert "det_mismatch_ff_hot" in result.stderr


def budget_records(folder, noise=True):
    # sigma 1.5 mV (the larger), 0.3 dB steps, 0.2 mV residual at 2 mV/mV, 0.02 dB compression
    for corner, sigma in (("ff_hot", 1.5), ("ss_cold", 1.0)):
        (folder / f"det_mismatch_{corner}.txt").write_text(
            f"row det_offset_spread, missed on the schematic: {sigma} mV (at most 1.5) at {corner}\n")
    corners = ["tt", "ff_hot", "ss_cold", "ff_hot_1v62", "ss_rclow_hot", "ss_rclow_cold", "ff_rchigh_hot",
               "ff_rchigh_cold"]
    for corner in corners:
        sweep = folder / f"crossings/{corner}.sweep/spec/sweep/{corner}"
        sweep.mkdir(parents=True)
        (sweep / "run.log").write_text("".join(f"gain_code{code} = {10 + 0.3 * code}\n" for code in range(32)))
        cal = folder / f"crossings/{corner}.cal/spec/cal/{corner}"
        cal.mkdir(parents=True)
        (cal / "command.log").write_text("code = 8\nhold_settle_mv = 0.2\ncompression_db = -0.02\ngain_db = 14.0\n")
        (folder / f"crossings/{corner}.det.txt").write_text(f"det {corner}: gain_mv_mv=2.0, ripple_mv=0.1\n")
    # noise sigma 0.8 mV (the largest, at ss_cold, between the others in the file order)
    for corner, sigma in (("tt", 0.5), ("ss_cold", 0.8), ("ff_hot", 0.6)) if noise else ():
        post = folder / f"det_noise_{corner}/spec/det_noise/{corner}"
        post.mkdir(parents=True)
        (post / "post.log").write_text(f"hold_noise_mv = 1.0\nnoise_amplitude_mv = {sigma}\nnoise_db = 0.05\n")


def test_budget_sums_its_terms(tmp_path):
    budget_records(tmp_path)
    result = run("tools/calibration_budget.py", "--records", str(tmp_path))
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| ") and line[2:4] in ("tt", "ff", "ss")]
    assert len(rows) == 8
    # 3 x hypot(1.5, 0.8) mV x 0.0975 dB/mV = 0.50 dB
    assert rows[0] == "| tt | 8 | 0.50 | 0.15 | 0.010 | 0.020 | 0.68 | 14.00 |"
    assert "Noise sigma at the strobe 0.80 mV" in result.stdout


def test_budget_fails_without_noise_records(tmp_path):
    budget_records(tmp_path, noise=False)
    result = run("tools/calibration_budget.py", "--records", str(tmp_path))
    assert result.returncode != 0
    assert "det_noise_tt" in result.stderr


def test_crossing_tables_fail_without_records(tmp_path):
    result = run("tools/crossing_tables.py", "--records", str(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr or "expected one" in result.stderr


# LNA_BIAS SLOT TABLES
def test_every_group_on_the_dac_centre():
    import draw_lna_bias
    draw_lna_bias.check_slots()
    for group in draw_lna_bias.DAC_UNITS:
        assert draw_lna_bias.centroid(draw_lna_bias.DAC_SLOTS, group) == (0, 0), group
    tails = draw_lna_bias.TAIL_SLOTS
    assert draw_lna_bias.centroid(tails, "OUT") == draw_lna_bias.centroid(tails, "REF")


def test_moved_unit_is_refused(monkeypatch):
    import draw_lna_bias
    slots = list(draw_lna_bias.DAC_SLOTS)
    # LEG0 and a reference unit beside it swapped
    slots[2] = slots[2].replace("REF  L0   REF", "L0   REF  REF")
    monkeypatch.setattr(draw_lna_bias, "DAC_SLOTS", slots)
    with pytest.raises(SystemExit):
        draw_lna_bias.check_slots()


def test_slot_counts_follow_the_schematic():
    import draw_lna_bias
    import lna_bias_netlist
    units = {}
    for line in lna_bias_netlist.build(lna_bias_netlist.SIZES).splitlines():
        words = line.split()
        if words and (words[0].startswith("XMU") or words[0] in ("XMREF", "XMBASE")):
            values = dict(word.split("=") for word in words[6:])
            assert (values["w"], values["l"]) == ("1", "2.5"), words[0]
            units[words[0]] = int(values.get("m", 1))
    assert units.pop("XMREF") == draw_lna_bias.DAC_UNITS["REF"]
    assert units.pop("XMBASE") == draw_lna_bias.DAC_UNITS["BASE"]
    assert units.pop("XMUHALF0") + units.pop("XMUHALF1") == draw_lna_bias.DAC_UNITS["HALF"]
    for bit in range(5):
        assert units.pop(f"XMU{bit}") == draw_lna_bias.DAC_UNITS[f"L{bit}"]
    assert not units
