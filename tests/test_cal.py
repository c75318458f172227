from pathlib import Path

import numpy as np
import pytest

from kuro import cal
from kuro.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
F = cal.FREQUENCY
STOP = 1.6e-6
SETTLED = 0.8e-6        # gain within the band from here
GAIN_DB = 14.0          # the window run's gain at the code found
DONE = 1.45e-6
STROBES = [0.55e-6 + 0.2e-6 * k for k in range(5)]
HOLD_STEPS_MV = [-0.3, 0.1, 0.2, 0.15, 0.05]  # late step of the OUT hold after each strobe


def half_emf_gain(db):
    return 10 ** (db / 20) / 2


def record(early_db=8.0, hold_steps_mv=HOLD_STEPS_MV):
    """A search record with a known answer, sampled four times a period on the period boundaries."""
    time = np.arange(0, round(STOP * 4 * F) + 1) / (4 * F)
    emf = 35.57e-3 * np.sin(2 * np.pi * F * time + np.pi / 4)
    gain = np.where(time < SETTLED, half_emf_gain(early_db), half_emf_gain(14.1))
    hold_out = np.full_like(time, 0.5)
    for strobe, step in zip(STROBES, hold_steps_mv):
        hold_out += np.where(time >= strobe + 50e-9, step * 1e-3, 0.0)
    strobe = np.zeros_like(time)
    for edge in STROBES:
        strobe[(time >= edge) & (time < edge + 100e-9)] = VDD
    code = 10
    vectors = {
        "v(emf)": emf,
        "v(rfout)": gain * emf,
        "i(vsupply)": np.where(time < 1.55e-6, -10e-3, -2.4e-3),
        "v(done)": np.where(time < DONE, 0.0, VDD),
        **{bit: np.full_like(time, VDD if code >> k & 1 else 0.0) for k, bit in enumerate(cal.CODE_BITS)},
        "v(xdut.strobe)": strobe,
        "v(xdut.xanalog.vcas)": np.where(time < 0.6e-6, 1.212, 1.2),
        "v(xdut.xanalog.vb)": np.where(time < 0.6e-6, 0.804, 0.8),
        "v(xdut.xanalog.hold_out)": hold_out,
        "v(xdut.xanalog.hold_ref)": np.full_like(time, 0.5),
    }
    return time, vectors


def write(path, time, vectors):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(cal.VECTORS) + "\n")
        np.savetxt(handle, np.column_stack([time] + [vectors[name] for name in cal.VECTORS]), fmt="%.10e")
    return path


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return cal.analyse(write(tmp_path_factory.mktemp("cal") / "cal.txt", *record()), VDD, GAIN_DB)


# KNOWN ANSWER

def test_gains_and_compression(figures):
    assert figures["gain_db"] == pytest.approx(14.0, abs=1e-3)
    assert figures["gain_cal_tone_db"] == pytest.approx(14.1, abs=1e-3)
    assert figures["compression_db"] == pytest.approx(-0.1, abs=1e-3)


def test_settle_is_the_end_of_the_last_period_outside_half_a_db(figures):
    assert figures["settle_us"] == pytest.approx((SETTLED - cal.EN_TIME) * 1e6, abs=1e-4)


def test_power_is_the_mean_over_the_last_100_periods(figures):
    # -10 mA before 1.55 us lies outside the window, so any of it would show
    assert figures["power_mw"] == pytest.approx(2.4e-3 * VDD * 1e3, rel=1e-6)


def test_code_done_and_first_strobe(figures):
    quarter = 1 / (4 * F) * 1e6  # each edge is crossed halfway between two samples
    assert figures["code"] == 10
    assert figures["done_us"] == pytest.approx((DONE - cal.EN_TIME) * 1e6 - quarter / 2, abs=1e-6)
    assert figures["first_strobe_us"] == pytest.approx((STROBES[0] - cal.EN_TIME) * 1e6 - quarter / 2, abs=1e-6)


def test_bias_errors_at_the_first_strobe(figures):
    assert figures["vcas_strobe_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vb_strobe_pct"] == pytest.approx(0.5, abs=1e-6)


def test_hold_settling_is_the_worst_strobe(figures):
    assert figures["hold_settle_mv"] == pytest.approx(0.3, abs=1e-6)


def test_hold_settling_picks_the_worst_in_the_other_order(tmp_path):
    path = write(tmp_path / "cal.txt", *record(hold_steps_mv=HOLD_STEPS_MV[::-1]))
    assert cal.analyse(path, VDD, GAIN_DB)["hold_settle_mv"] == pytest.approx(0.3, abs=1e-6)


def test_settle_from_above(tmp_path):
    figures = cal.analyse(write(tmp_path / "cal.txt", *record(early_db=20.0)), VDD, GAIN_DB)
    assert figures["settle_us"] == pytest.approx((SETTLED - cal.EN_TIME) * 1e6, abs=1e-4)


# RECORDS THAT MUST FAIL

def test_record_that_ends_before_the_tone_window_clears_done_fails(tmp_path):
    # the last 100 periods would hold DONE
    time, vectors = record()
    keep = time < 1.47e-6
    with pytest.raises(MeasureError, match="DONE"):
        cal.analyse(write(tmp_path / "cal.txt", time[keep], {k: v[keep] for k, v in vectors.items()}), VDD, GAIN_DB)


def test_record_where_done_never_rises_fails(tmp_path):
    time, vectors = record()
    vectors["v(done)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        cal.analyse(write(tmp_path / "cal.txt", time, vectors), VDD, GAIN_DB)


def test_gain_that_never_leaves_the_band_fails(tmp_path):
    with pytest.raises(MeasureError, match="settling"):
        cal.analyse(write(tmp_path / "cal.txt", *record(early_db=14.2)), VDD, GAIN_DB)


@pytest.mark.parametrize("case", ["cal_garbled.txt", "cal_wrong_vectors.txt", "cal_missing.txt"])
def test_garbled_or_missing_record_fails(case):
    with pytest.raises(MeasureError):
        cal.analyse(CASES / case, VDD, GAIN_DB)


def test_cases_exist_except_the_missing_one():
    assert (CASES / "cal_garbled.txt").is_file() and (CASES / "cal_wrong_vectors.txt").is_file()
    assert not (CASES / "cal_missing.txt").exists()


# SKIP MODE

SKIP_STOP = 0.75e-6
SKIP_DONE = 0.42e-6
SKIP_SETTLED = 0.3e-6


def skip_record(done=SKIP_DONE, settled=SKIP_SETTLED, code=10, loaded=10, strobe_at=None):
    """A warm wake-up with a known answer, sampled four times a period on the period boundaries."""
    time = np.arange(0, round(SKIP_STOP * 4 * F) + 1) / (4 * F)
    emf = 3.557e-3 * np.sin(2 * np.pi * F * time + np.pi / 4)
    gain = np.where(time < settled, half_emf_gain(6.0), half_emf_gain(14.05))
    strobe = np.zeros_like(time)
    if strobe_at is not None:
        strobe[(time >= strobe_at) & (time < strobe_at + 100e-9)] = VDD
    return time, {
        "v(emf)": emf,
        "v(rfout)": gain * emf,
        "v(done)": np.where(time < done, 0.0, VDD),
        **{bit: np.full_like(time, VDD if code >> k & 1 else 0.0) for k, bit in enumerate(cal.CODE_BITS)},
        "v(xdut.strobe)": strobe,
    }, loaded


def analyse_skip(tmp_path, time, vectors, loaded):
    path = tmp_path / "skip.txt"
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(cal.SKIP_VECTORS) + "\n")
        np.savetxt(handle, np.column_stack([time] + [vectors[name] for name in cal.SKIP_VECTORS]), fmt="%.10e")
    return cal.analyse_skip(path, VDD, loaded)


def test_skip_wake_is_the_later_of_done_and_the_gain(tmp_path):
    quarter = 0.25 / F * 1e6
    figures = analyse_skip(tmp_path, *skip_record())
    assert figures["final_gain_db"] == pytest.approx(14.05, abs=1e-3)
    assert figures["done_us"] == pytest.approx((SKIP_DONE - cal.SKIP_EN_TIME) * 1e6, abs=quarter)
    assert figures["settle_us"] == pytest.approx((SKIP_SETTLED - cal.SKIP_EN_TIME) * 1e6, abs=1e-3)
    assert figures["wake_us"] == figures["done_us"]
    late = analyse_skip(tmp_path, *skip_record(settled=0.5e-6))
    assert late["wake_us"] == late["settle_us"] > late["done_us"]


@pytest.mark.parametrize("change", [{"code": 9}, {"strobe_at": 0.2e-6}, {"done": 0.72e-6}, {"done": 1e-6}])
def test_skip_record_that_is_no_warm_wake_up_fails(tmp_path, change):
    with pytest.raises(MeasureError):
        analyse_skip(tmp_path, *skip_record(**change))


# TRIM

@pytest.mark.parametrize("codes, kept", [
    ({trim: 9 for trim in range(8)}, 4),
    ({0: 10, 1: 9, 2: 9, 3: 9, 4: 9, 5: 10, 6: 10, 7: 11}, 3),
    ({0: 10, 1: 10, 2: 9, 3: 9, 4: 10, 5: 10, 6: 10, 7: 11}, 3),
    ({0: 11, 1: 10, 2: 10, 3: 10, 4: 10, 5: 9, 6: 9, 7: 9}, 6),
    ({0: 11, 1: 10, 2: 10, 3: 10, 4: 10, 5: 10, 6: 9, 7: 9}, 6),
    ({0: 9, 1: 10, 2: 10, 3: 10, 4: 10, 5: 10, 6: 10, 7: 10}, 0),
])
def test_kept_trim_is_the_midpoint_of_the_tied_trims(codes, kept):
    assert cal.kept_trim(codes) == kept


def test_with_trim_sets_the_three_sources():
    deck = "title\nVtrim0 TRIM0 0 0\nVtrim1 TRIM1 0 0\nVtrim2 TRIM2 0 {vdd}\n.end\n"
    assert "Vtrim0 TRIM0 0 {vdd}\nVtrim1 TRIM1 0 0\nVtrim2 TRIM2 0 {vdd}\n" in cal.with_trim(deck, 5)
    with pytest.raises(MeasureError):
        cal.with_trim("title\n.end\n", 5)
