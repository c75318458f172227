import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402

ROW = {"name": "nf", "figure": "rf.nf_db", "max": 4.5, "unit": "dB", "about": "Noise figure"}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_table_gives_least_typical_and_greatest_in_either_order(tmp_path, order):
    lines = ["nf,tt,2.5,dB,schematic", "nf,ss_cold,2.1,dB,schematic", "nf,ff_hot,2.8,dB,schematic"][::order]
    values = datasheet_table.read_values(write_values(tmp_path / "values.csv", lines))
    row = datasheet_table.table([ROW], values).splitlines()[2]
    assert "| 2.1 | 2.5 | 2.8 |" in row
    assert "| at most 4.5 |" in row


def test_row_without_values_says_not_run(tmp_path):
    values = datasheet_table.read_values(write_values(tmp_path / "values.csv", ["gain_cal,tt,14.1,dB,schematic"]))
    assert "| not run |" in datasheet_table.table([ROW], values)


@pytest.mark.parametrize("text", ["", "a,b\n1,2\n", "row,where,value,unit\nnf,tt,x,dB\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)
