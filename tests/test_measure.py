import math

import numpy as np
import pytest

from kuro import measure
from kuro.measure import MeasureError

F = 2.44e9


def sine(amplitude, frequency=F, stop=20e-9, points_per_period=37, offset=0.0):
    # uneven steps, as ngspice writes them
    count = int(stop * frequency * points_per_period)
    time = np.sort(np.concatenate(([0.0, stop], np.random.default_rng(7).uniform(0, stop, count))))
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


# TRANSIENT

def test_rms_of_a_sine_over_whole_periods():
    time, value = sine(0.2, offset=0.9)
    assert measure.rms_over(time, value, 5 / F, 25 / F) == pytest.approx(0.2 / math.sqrt(2), rel=2e-3)


def test_mean_over_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.mean_over(time, 3 * time, 0.2, 0.6) == pytest.approx(1.2)


def test_transducer_gain_matched_through_is_zero_db():
    time, emf = sine(0.1)
    assert measure.transducer_gain_db(time, emf, emf / 2, F, 40 / F, 30) == pytest.approx(0.0, abs=0.01)


def test_transducer_gain_of_five_times_half_emf():
    time, emf = sine(0.0356)
    assert measure.transducer_gain_db(time, emf, 2.5 * emf, F, 40 / F, 30) == pytest.approx(
        20 * math.log10(5), abs=0.01)


def test_gain_window_outside_run_fails():
    time, emf = sine(0.1)
    with pytest.raises(MeasureError):
        measure.transducer_gain_db(time, emf, emf, F, 60 / F, 30)


def test_gain_without_signal_fails():
    time, emf = sine(0.1)
    with pytest.raises(MeasureError):
        measure.transducer_gain_db(time, emf, 0 * emf, F, 40 / F, 30)


def rising_and_falling_envelopes():
    ends = np.arange(1, 101) * 1e-8
    rising = np.where(ends < 0.6e-6, 0.0, 14.0)
    falling = np.where(ends < 0.6e-6, 20.0, 14.0)
    return ends, rising, falling


def test_settle_time_from_below_and_from_above():
    ends, rising, falling = rising_and_falling_envelopes()
    assert measure.settle_time(ends, rising, 14.0, 0.5, 0.1e-6) == pytest.approx(0.49e-6)
    assert measure.settle_time(ends, falling, 14.0, 0.5, 0.1e-6) == pytest.approx(0.49e-6)


def test_settle_time_takes_the_last_excursion():
    ends, rising, _ = rising_and_falling_envelopes()
    rising[79] = 13.0
    assert measure.settle_time(ends, rising, 14.0, 0.5, 0.1e-6) == pytest.approx(0.70e-6)


def test_settle_time_that_never_settles_fails():
    ends, rising, _ = rising_and_falling_envelopes()
    rising[-1] = 10.0
    with pytest.raises(MeasureError):
        measure.settle_time(ends, rising, 14.0, 0.5, 0.1e-6)


def test_gain_envelope_follows_a_step():
    time = np.linspace(0, 40 / F, 40 * 50 + 1)
    emf = 0.1 * np.sin(2 * np.pi * F * time)
    out = np.where(time < 20 / F, 0.05, 0.5) * np.sin(2 * np.pi * F * time)
    ends, gains = measure.gain_envelope_db(time, emf, out, F, 0, 40 / F)
    assert gains[5] == pytest.approx(0.0, abs=0.01)
    assert gains[30] == pytest.approx(20.0, abs=0.01)


def test_crossing_time_both_edges():
    time = np.linspace(0, 4, 401)
    wave = np.where(time < 2, time, 4 - time)
    assert measure.crossing_time(time, wave, 1.5) == pytest.approx(1.5)
    assert measure.crossing_time(time, wave, 1.5, rising=False) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.crossing_time(time, wave, 3.0)


def test_logic_word_is_lsb_first():
    assert measure.logic_word([1.8, 0, 0, 0, 0], 1.8) == 1
    assert measure.logic_word([0, 0, 0, 0, 1.8], 1.8) == 16
    assert measure.logic_word([1.8, 0.02, 1.79, 0.01, 1.8], 1.8) == 21
    with pytest.raises(MeasureError):
        measure.logic_word([1.8, 0.9, 0, 0, 0], 1.8)


# NGSPICE TABLES

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 1 4\n 1 2 5\n 2 3 6\n")
    scale, vectors = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert list(scale) == [0, 1, 2]
    assert list(vectors["v(b)"]) == [4, 5, 6]


@pytest.mark.parametrize("text", ["", " time v(a) v(b)\n", " time v(a) v(b)\n 0 1\n 1 2\n",
                                  " time v(a) v(b)\n 0 1 x\n 1 2 5\n", " time v(b) v(a)\n 0 1 4\n 1 2 5\n",
                                  " time v(a) v(b)\n 0 nan 4\n 1 2 5\n", " time v(a) v(b)\n 1 1 4\n 0 2 5\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])


# S-PARAMETERS

def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_mu_of_a_unilateral_two_port():
    # (1 - 0.25) / |0.5 - 0.25 * 0.5|
    assert measure.mu_factor(two_port(0.5, 0, 2, 0.5))[0] == pytest.approx(2.0)


def test_mu_with_feedback():
    s = two_port(0.2, 0.1, 3.0, 0.4)
    delta = 0.2 * 0.4 - 0.1 * 3.0
    expected = (1 - 0.04) / (abs(0.4 - delta * 0.2) + 0.3)
    assert measure.mu_factor(s)[0] == pytest.approx(expected)


def test_mu_below_one_for_strong_feedback():
    # (1 - 0.81) / (|0.9 + 0.19 * 0.9| + 1)
    assert measure.mu_factor(two_port(0.9, 0.2, 5.0, 0.9))[0] == pytest.approx(0.19 / 2.071)


def test_worst_in_band_picks_the_largest_in_both_orders():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    rising = np.linspace(-20, -5, 31)
    assert measure.worst_in_band(frequency, rising, 2.40e9, 2.48e9) == pytest.approx(-11.0)
    assert measure.worst_in_band(frequency, rising[::-1], 2.40e9, 2.48e9) == pytest.approx(-10.0)


def test_band_outside_sweep_fails():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    with pytest.raises(MeasureError):
        measure.worst_in_band(frequency, frequency, 2.2e9, 2.48e9)


# NOISE

def test_noise_figure_of_a_noiseless_source_doubled():
    density = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    assert measure.noise_figure_db(density) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_figure_refers_the_source_to_290_kelvin():
    # a hot noisy source adds its own noise, which must come out
    added = 4 * measure.BOLTZMANN * 290 * 50
    density = math.sqrt(4 * measure.BOLTZMANN * 358.15 * 50 + added)
    assert measure.noise_figure_db(density, source_kelvin=358.15) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("density", [0.0, -1e-9, float("nan")])
def test_noise_figure_garbled_fails(density):
    with pytest.raises(MeasureError):
        measure.noise_figure_db(density)



def decades(low, high, points):
    return np.logspace(math.log10(low), math.log10(high), int(round(points * math.log10(high / low))) + 1)


def test_band_noise_of_a_white_density():
    frequency = decades(1e3, 1e7, 100)
    assert measure.band_noise(frequency, np.full_like(frequency, 10e-9)) == pytest.approx(
        10e-9 * math.sqrt(1e7 - 1e3), rel=1e-4)


def test_band_noise_of_a_resistor_on_a_capacitor_is_kt_over_c():
    resistance, capacitance, kelvin = 25e3, 0.29e-12, 300.0
    frequency = decades(1e3, 1e12, 100)
    density = np.sqrt(4 * measure.BOLTZMANN * kelvin * resistance) / np.abs(
        1 + 2j * np.pi * frequency * resistance * capacitance)
    assert measure.band_noise(frequency, density) == pytest.approx(
        math.sqrt(measure.BOLTZMANN * kelvin / capacitance), rel=2e-3)


def test_band_noise_averaged_over_a_window_is_density_over_root_two_window():
    frequency = decades(1e3, 1e12, 200)
    window = 1.5e-9
    result = measure.band_noise(frequency, np.full_like(frequency, 15e-9), window=window)
    assert result == pytest.approx(15e-9 / math.sqrt(2 * window), rel=5e-3)


@pytest.mark.parametrize("frequency, density, window", [
    ([1e3], [1e-9], None),
    ([1e3, 1e4], [1e-9], None),
    ([1e3, 1e4], [1e-9, float("nan")], None),
    ([1e3, 1e4], [1e-9, -1e-9], None),
    ([1e4, 1e3], [1e-9, 1e-9], None),
    ([0.0, 1e3], [1e-9, 1e-9], None),
    ([1e3, 1e4], [1e-9, 1e-9], 0.0),
    ([1e3, 1e4], [1e-9, 1e-9], float("nan")),
])
def test_band_noise_garbled_fails(frequency, density, window):
    with pytest.raises(MeasureError):
        measure.band_noise(frequency, density, window=window)

# INTERCEPT

def test_iip3_of_a_cubic():
    a1, a3 = 10.0, 40.0
    amplitude = 0.01
    f1, f2 = 2.43e9, 2.45e9
    time = np.linspace(0, 100e-9, 400001)
    x = amplitude * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    y = a1 * x - a3 * x ** 3
    fundamental = measure.tone_amplitude(time, y, f2, 0, 100e-9)
    intermod = measure.tone_amplitude(time, y, 2 * f2 - f1, 0, 100e-9)
    tone_dbm = 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    expected = 10 * math.log10((4 / 3 * a1 / a3) / (2 * 50) / 1e-3)
    assert measure.iip3_dbm(tone_dbm, fundamental, intermod) == pytest.approx(expected, abs=0.2)


def test_iip3_refuses_swapped_tones():
    with pytest.raises(MeasureError):
        measure.iip3_dbm(-30, 1e-4, 1e-2)


# NGSPICE PRINT LINES

def test_printed_value_is_read_by_name(tmp_path):
    from kuro import rf
    log = "Doing analysis\n-i(vsupply) = 3.362600e-03\ninoise_spectrum = 8.1e-10\n"
    assert rf.printed(log, "-i(vsupply)", tmp_path) == pytest.approx(3.3626e-3)
    assert rf.printed(log, "inoise_spectrum", tmp_path) == pytest.approx(8.1e-10)


@pytest.mark.parametrize("log", ["", "inoise_spectrum = \n", "inoise_spectrum = x\n", "inoise = 1e-9\n"])
def test_printed_value_missing_or_garbled_fails(tmp_path, log):
    from kuro import rf
    with pytest.raises(MeasureError):
        rf.printed(log, "inoise_spectrum", tmp_path)


# CALIBRATION READ-BACK

def write_cal_table(path, done, bits):
    from kuro import cal
    names = cal.VECTORS
    rows = []
    for time in (0.0, 50e-9):
        values = {name: 0.0 for name in names}
        values["v(done)"] = done
        for bit, level in zip(cal.CODE_BITS, bits):
            values[bit] = level
        rows.append(" ".join(f"{x:g}" for x in [time] + [values[name] for name in names]))
    path.write_text(" time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_code_at_end_reads_the_word_lsb_first(tmp_path):
    from kuro import cal
    write_cal_table(tmp_path / "cal.txt", 1.8, [1.8, 0, 0, 1.8, 0])
    assert cal.code_at_end(tmp_path / "cal.txt", 1.8) == 9
    write_cal_table(tmp_path / "cal.txt", 1.8, [0, 1.8, 1.8, 0, 1.8])
    assert cal.code_at_end(tmp_path / "cal.txt", 1.8) == 22


def test_code_at_end_before_done_fails(tmp_path):
    from kuro import cal
    write_cal_table(tmp_path / "cal.txt", 0.0, [1.8, 0, 0, 1.8, 0])
    with pytest.raises(MeasureError):
        cal.code_at_end(tmp_path / "cal.txt", 1.8)


# NOISE SWEEP

def test_noise_spectrum_reads_each_point(tmp_path):
    from kuro import rf
    reference = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    path = tmp_path / "noise.txt"
    # 3 dB at the low end, 6 dB at the high end, noiseless source
    path.write_text("frequency inoise_spectrum\n"
                    f"2.34e9 {reference * math.sqrt(10 ** 0.3 - 1)}\n"
                    f"2.54e9 {reference * math.sqrt(10 ** 0.6 - 1)}\n")
    frequency, figure = rf.noise_spectrum(path, None)
    assert list(frequency) == [2.34e9, 2.54e9]
    assert figure == pytest.approx([3.0, 6.0], abs=1e-9)


@pytest.mark.parametrize("text", ["", "frequency inoise_spectrum\n2.34e9 1e-9\n",
                                  "frequency onoise_spectrum\n2.34e9 1e-9\n2.54e9 1e-9\n",
                                  "frequency inoise_spectrum\n2.34e9 x\n2.54e9 1e-9\n"])
def test_noise_spectrum_missing_or_garbled_fails(tmp_path, text):
    from kuro import rf
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        rf.noise_spectrum(path, None)
