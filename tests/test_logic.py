import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/logic.py"

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)


# FIGURES

def test_figures_are_read_between_other_lines():
    text = "FAIL target 3, edge 6: code is 01000, expected 11000\nchecks = 120\nfailures = 1\n- $finish at 247us\n"
    assert logic.figures(text, ["failures", "checks"]) == {"failures": 1, "checks": 120}


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.figures("reset_checks = 390\n", ["reset_unknowns", "reset_checks"])


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures("failures = 0\nfailures = 3\n", ["failures"])


def test_non_integer_figure_is_not_read():
    with pytest.raises(logic.BenchError):
        logic.figures("failures = x\n", ["failures"])


# COMMAND

def test_bench_fails_without_its_folder():
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_fails_without_its_tools(tmp_path):
    environment = {"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "run")}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing verilator, iverilog, vvp" in result.stderr


def test_failed_tool_stops_the_bench(tmp_path):
    with pytest.raises(logic.BenchError, match="exited 1"):
        logic.run(["false"], tmp_path, "false.log")
