import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
from crossing_records import offset_sigma, unit_sigma  # noqa: E402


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
