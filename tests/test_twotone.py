import math

import numpy as np
import pytest

from kuro import cal, twotone
from kuro.measure import MeasureError

VDD = 1.8
A1 = 5.0
A3 = 4 / 3 * A1 / 0.1  # intercept amplitude of sqrt(0.1) V, 0 dBm into 50 ohm


def tone_amplitude_in(emf):
    # the source is matched, so the DUT sees half the EMF
    return emf / 2


def expected_intercept(emf):
    amplitude = tone_amplitude_in(emf)
    fundamental = A1 * amplitude - 9 / 4 * A3 * amplitude ** 3
    intermod = 3 / 4 * A3 * amplitude ** 3
    return twotone.available_dbm(emf) + 10 * math.log10(fundamental / intermod)


@pytest.fixture(scope="module")
def cubic():
    time = np.arange(0, 480e-9, 4e-12)
    (low, _), (high, _) = twotone.LEVELS
    emf = np.where(time < twotone.LEVEL_STEP, low, high)
    x = tone_amplitude_in(emf) * (np.sin(2 * np.pi * twotone.F1 * time) + np.sin(2 * np.pi * twotone.F2 * time))
    return time, A1 * x - A3 * x ** 3


def write_record(path, time, rfout):
    with open(path, "w") as handle:
        handle.write(" time v(rfout)\n")
        np.savetxt(handle, np.column_stack((time, rfout)), fmt="%.10e")
    return path


def write_search(path, done, code=10, stop=1.6e-6):
    """A search record of benches/cal.sp that ends with the given DONE level and code."""
    time = np.linspace(0, stop, 4001)
    done = np.broadcast_to(done, time.shape)
    vectors = {name: np.zeros_like(time) for name in cal.VECTORS}
    vectors["v(done)"] = done
    for bit, name in enumerate(cal.CODE_BITS):
        vectors[name] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(cal.VECTORS) + "\n")
        np.savetxt(handle, np.column_stack([time] + [vectors[name] for name in cal.VECTORS]), fmt="%.10e")
    return path


def spur(time, frequency, amplitude):
    return amplitude * np.cos(2 * np.pi * frequency * time)


# INTERCEPT OF A CUBIC

def test_cubic_gives_its_intercept_and_slope_three_at_both_levels(tmp_path, cubic):
    time, rfout = cubic
    figures = twotone.analyse(write_record(tmp_path / "iip3.txt", time, rfout))
    (low, _), (high, _) = twotone.LEVELS
    assert figures["tone_low_dbm"] == pytest.approx(-40.0, abs=1e-3)
    assert figures["tone_high_dbm"] == pytest.approx(-30.0, abs=1e-3)
    for side in ("lower", "upper"):
        assert figures[f"iip3_{side}_low_dbm"] == pytest.approx(expected_intercept(low), abs=0.02)
        assert figures[f"iip3_{side}_high_dbm"] == pytest.approx(expected_intercept(high), abs=0.02)
        assert figures[f"im3_slope_{side}"] == pytest.approx(3.0, abs=0.01)
    assert twotone.intercept(figures) == pytest.approx(expected_intercept(low), abs=0.02)


@pytest.mark.parametrize("frequency", [twotone.LOWER, twotone.UPPER])
def test_products_that_do_not_rise_three_to_one_are_refused_on_either_side(tmp_path, cubic, frequency):
    # a fixed spur of three times the IM3 product at the lower level, as clock feedthrough would be,
    # which keeps the slope under 2.4 at any phase
    time, rfout = cubic
    amplitude = 3 * 3 / 4 * A3 * tone_amplitude_in(twotone.LEVELS[0][0]) ** 3
    path = write_record(tmp_path / "iip3.txt", time, rfout + spur(time, frequency, amplitude))
    figures = twotone.analyse(path)
    side = "lower" if frequency == twotone.LOWER else "upper"
    other = "upper" if side == "lower" else "lower"
    assert figures[f"im3_slope_{side}"] < 2.7
    assert figures[f"im3_slope_{other}"] == pytest.approx(3.0, abs=0.01)
    with pytest.raises(MeasureError, match=side):
        twotone.intercept(figures)


# DONE GUARD

def test_done_that_stays_low_fails(tmp_path):
    # a run with no SAR: DONE at nanovolts, which half its own maximum would pass
    with pytest.raises(MeasureError, match="DONE"):
        cal.code_at_end(write_search(tmp_path / "cal.txt", 4.6e-9), VDD)


def test_done_under_the_logic_high_fails_while_just_above_passes(tmp_path):
    with pytest.raises(MeasureError, match="DONE"):
        cal.code_at_end(write_search(tmp_path / "cal.txt", 0.69 * VDD), VDD)
    assert cal.code_at_end(write_search(tmp_path / "cal.txt", 0.71 * VDD, code=22), VDD) == 22


@pytest.mark.parametrize("drop", [1.562e-6, 1.598e-6])
def test_done_that_falls_while_the_code_is_read_fails(tmp_path, drop):
    time = np.linspace(0, 1.6e-6, 4001)
    done = np.where((time > drop) & (time < drop + 1e-9), 0.0, VDD)
    with pytest.raises(MeasureError, match="DONE"):
        cal.code_at_end(write_search(tmp_path / "cal.txt", done), VDD)


def test_record_that_ends_inside_the_last_window_fails(tmp_path, cubic):
    time, rfout = cubic
    keep = time < 450e-9
    with pytest.raises(MeasureError):
        twotone.analyse(write_record(tmp_path / "iip3.txt", time[keep], rfout[keep]))


@pytest.mark.parametrize("vdd", [0.0, float("nan")])
def test_garbled_supply_fails(tmp_path, vdd):
    with pytest.raises(MeasureError):
        cal.code_at_end(write_search(tmp_path / "cal.txt", VDD), vdd)


# RECORDS

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        twotone.analyse(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        cal.code_at_end(tmp_path / "none.txt", VDD)


def test_record_with_other_vectors_fails(tmp_path):
    path = tmp_path / "iip3.txt"
    path.write_text(" time v(done)\n 0 1.8\n 5e-7 1.8\n")
    with pytest.raises(MeasureError):
        twotone.analyse(path)


# SIDES AND LEVELS

def amplitudes(lower, upper):
    return {twotone.F1: 1.0, twotone.F2: 1.0, twotone.LOWER: lower, twotone.UPPER: upper}


def test_a_faster_product_on_the_better_side_is_printed_not_refused():
    # the upper product starts 20 dB under the lower one and rises 3.9 dB/dB, as a partly cancelled one does
    low = amplitudes(1e-4, 1e-5)
    high = amplitudes(10 ** 1.5 * 1e-4, 10 ** 1.95 * 1e-5)
    figures = twotone.figures([-40.0, -30.0], [low, high])
    assert figures["im3_slope_upper"] == pytest.approx(3.9)
    assert twotone.intercept(figures) == pytest.approx(figures["iip3_lower_low_dbm"])
    swapped = twotone.figures([-40.0, -30.0], [amplitudes(1e-5, 1e-4), amplitudes(10 ** 1.95 * 1e-5, 10 ** 1.5 * 1e-4)])
    assert twotone.intercept(swapped) == pytest.approx(swapped["iip3_upper_low_dbm"])


def test_intercept_takes_the_lower_side_at_the_lower_level_in_both_orders():
    # each IM3 product rises 30 dB for 10 dB; the sides differ by 20 dB
    rise = 10 ** 1.5
    for low in ((1e-4, 1e-5), (1e-5, 1e-4)):
        high = [rise * amplitude for amplitude in low]
        figures = twotone.figures([-40.0, -30.0], [amplitudes(*low), amplitudes(*high)])
        assert figures["im3_slope_lower"] == pytest.approx(3.0)
        assert figures["im3_slope_upper"] == pytest.approx(3.0)
        assert twotone.intercept(figures) == pytest.approx(-40.0 + 40.0)


@pytest.mark.parametrize("high", [-25.0, -20.1])
def test_levels_less_than_10_db_apart_fail(high):
    with pytest.raises(MeasureError):
        twotone.figures([-30.0, high], [amplitudes(1e-4, 1e-4), amplitudes(1e-3, 1e-3)])


def test_levels_in_falling_order_fail():
    with pytest.raises(MeasureError):
        twotone.figures([-20.0, -30.0], [amplitudes(1e-2, 1e-2), amplitudes(1e-5, 1e-5)])
