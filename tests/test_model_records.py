import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from crossing_records import offset_sigma, unit_sigma  # noqa: E402
from kuro.model import ModelError, Shunt  # noqa: E402
from model_record import trim_row, trim_table  # noqa: E402


def test_unit_sigma_is_the_leg_of_separate_units_times_the_root_of_its_units():
    assert unit_sigma(CASES / "model_leg_mismatch.txt") == pytest.approx(0.00693 * 4, rel=1e-9)


def test_offset_sigma_is_read_from_its_row():
    assert offset_sigma(CASES / "model_det_mismatch.txt") == pytest.approx(1.37)


@pytest.mark.parametrize("reader, name", [
    (unit_sigma, "missing_leg_mismatch.txt"),
    (unit_sigma, "model_leg_mismatch_garbled.txt"),
    (offset_sigma, "missing_det_mismatch.txt"),
    (offset_sigma, "model_leg_mismatch.txt"),
])
def test_a_missing_or_garbled_record_fails(reader, name):
    with pytest.raises(SystemExit):
        reader(CASES / name)


# TRIM AGAINST THE MIM SPREAD

class Trimmed:
    """A stand-in for the model at one trim: its search code, gain and current at 14 dB."""

    def __init__(self, trim, factor, codes, gains):
        self.trim, self.factor, self.codes, self.gains = trim, factor, codes, gains
        self.core = type("Core", (), {"c_m": Shunt(0, (100 + 20 * trim) * factor * 1e-15)})

    def calibrate(self, compression=None):
        return type("Calibration", (), {"code": self.codes[self.trim]})

    def gain_db(self, code, half=False):
        return self.gains[self.trim] - 0.1 * (code - 10)

    def current_at_gain(self):
        return (1.7 + 0.01 * self.trim) * 1e-3

    def stages(self, code, half=False):
        return type("Stages", (), {"s11_db": -10.0 - 0.2 * self.trim})


class Stand:
    def __init__(self, codes, gains):
        self.codes, self.gains = codes, gains

    def with_trim(self, trim, factor=1.0):
        return Trimmed(trim, factor, self.codes, self.gains)


def test_trim_row_keeps_the_midpoint_of_the_lowest_codes_and_the_most_gain():
    codes = [10, 9, 9, 9, 9, 10, 10, 10]
    gains = [13.9, 14.0, 14.1, 14.2, 14.15, 14.0, 13.9, 13.8]
    row = trim_row(Stand(codes, gains), None, 10, 1.1)
    assert row.kept == 3 and row.kept_db == 14.2
    assert row.best == 3 and row.best_db == 14.2
    assert row.middle_db == 14.15
    assert row.shunt_ff == pytest.approx(198.0)
    assert row.currents_ma == pytest.approx({"middle": 1.74, "best": 1.73, "kept": 1.73})
    assert row.s11_db == pytest.approx({"middle": -10.8, "kept": -10.6})
    assert "| 1.100 | 198.0 | 10 9 9 9 9 10 10 10 | 14.150 | 011, 14.200 | 011, 14.200 | -10.80 / -10.60 |" in trim_table([row], 10)


def test_trim_row_keeps_the_middle_when_every_trim_ties():
    row = trim_row(Stand([10] * 8, [14.0 + 0.01 * trim for trim in range(8)]), None, 10, 1.0)
    assert (row.kept, row.best) == (4, 7)


def test_trim_row_with_a_garbled_model_fails():
    class Broken(Stand):
        def with_trim(self, trim, factor=1.0):
            raise ModelError("no trim table")

    with pytest.raises(ModelError):
        trim_row(Broken([10] * 8, [14.0] * 8), None, 10, 1.0)
