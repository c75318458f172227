import math

import numpy as np
import pytest

from kuro import detnoise
from kuro.measure import MeasureError

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
shift_out           =  1.358200e-05
gain_mv_mv = 2.0000000000e+00
hold_mv = 1.4660500000e+03
hold_out_error_mv = -1.813770000e-04
hold_ref_error_mv = 5.4924400000e-04
integration_ns = 1.5000000000e+00
"""
HOLD_DENSITY = 100e-9  # white up to 10 MHz
PAIR_DENSITY = 15e-9


def sweep(high):
    return np.logspace(3, math.log10(high), int(round(200 * (math.log10(high) - 3))) + 1)


def write_spectrum(path, name, frequency, density):
    with open(path, "w") as handle:
        handle.write(f" frequency {name}\n")
        np.savetxt(handle, np.column_stack((frequency, density)), fmt="%.10e")


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    hold = sweep(1e7)
    write_spectrum(tmp_path / "det_noise_hold.txt", "onoise_spectrum", hold, np.full_like(hold, HOLD_DENSITY))
    pair = sweep(1e12)
    write_spectrum(tmp_path / "det_noise_pair.txt", "inoise_spectrum", pair, np.full_like(pair, PAIR_DENSITY))
    return tmp_path


def test_noise_referred_to_the_amplitude(folder):
    figures = detnoise.analyse(folder)
    hold_mv = HOLD_DENSITY * math.sqrt(1e7 - 1e3) * 1e3
    comparator_mv = PAIR_DENSITY / math.sqrt(2 * 1.5e-9) * 1e3
    assert figures["hold_noise_mv"] == pytest.approx(hold_mv, rel=1e-3)
    assert figures["comparator_noise_mv"] == pytest.approx(comparator_mv, rel=5e-3)
    assert figures["hold_noise_amplitude_mv"] == pytest.approx(hold_mv / 2, rel=1e-3)
    assert figures["noise_amplitude_mv"] == pytest.approx(math.hypot(hold_mv, comparator_mv) / 2, rel=5e-3)
    # 20 / ln(10) / 89.1 mV is 0.0975 dB/mV
    assert figures["noise_db"] == pytest.approx(figures["noise_amplitude_mv"] * 0.09748, rel=1e-3)


def replace_line(name, text):
    return "\n".join(text if line.startswith(f"{name} =") else line for line in LOG.splitlines()) + "\n"


@pytest.mark.parametrize("name", ["hold_out_error_mv", "hold_ref_error_mv"])
@pytest.mark.parametrize("error", ["0.6", "-0.6"])
def test_operating_point_away_from_the_balance_fails(folder, name, error):
    (folder / "run.log").write_text(replace_line(name, f"{name} = {error}"))
    with pytest.raises(MeasureError, match="balance"):
        detnoise.analyse(folder)


@pytest.mark.parametrize("name", ["integration_ns", "gain_mv_mv", "hold_ref_error_mv"])
def test_missing_printed_value_fails(folder, name):
    (folder / "run.log").write_text(replace_line(name, ""))
    with pytest.raises(MeasureError, match=name):
        detnoise.analyse(folder)


@pytest.mark.parametrize("value", ["nan", "x", "-2.0"])
def test_garbled_or_negative_gain_fails(folder, value):
    (folder / "run.log").write_text(replace_line("gain_mv_mv", f"gain_mv_mv = {value}"))
    with pytest.raises(MeasureError):
        detnoise.analyse(folder)


@pytest.mark.parametrize("name", ["run.log", "det_noise_hold.txt", "det_noise_pair.txt"])
def test_missing_file_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        detnoise.analyse(folder)


def test_spectrum_of_the_wrong_kind_fails(folder):
    frequency = sweep(1e7)
    write_spectrum(folder / "det_noise_hold.txt", "inoise_spectrum", frequency, np.full_like(frequency, 1e-9))
    with pytest.raises(MeasureError):
        detnoise.analyse(folder)
