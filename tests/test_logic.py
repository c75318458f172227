import importlib.util
import re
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


# PORTS
# vlnggen reorders ports and the kit-cell netlist is connected by position, so every copy of the
# SAR's port list must agree with the RTL.

def statements(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def logic_ports(path):
    found = [words[2:] for words in statements(path) if words[:2] == [".subckt", "kuro_logic"]]
    assert len(found) == 1
    return found[0]


def rtl_ports():
    """(direction, name, width) of each port of rtl/kuro_sar.sv in declaration order."""
    text = (ROOT / "rtl/kuro_sar.sv").read_text()
    header = re.search(r"module kuro_sar \((.*?)\);", text, re.S)[1]
    ports = []
    for direction, high, name in re.findall(r"(input|output)\s+logic\s+(?:\[(\d+):0\])?\s*(\w+)", header):
        ports.append((direction, name, int(high) + 1 if high else 1))
    return ports


def test_logic_subcircuits_agree():
    cosim = logic_ports("spice/kuro_sar_cosim.spice")
    assert cosim == logic_ports("spice/kuro_sar_gates.spice")
    assert cosim[:9] == ["CLKG", "EN", "CMP", "SKIP", "CODE_IN0", "CODE_IN1", "CODE_IN2", "CODE_IN3", "CODE_IN4"]


def test_top_connects_every_logic_pin():
    found = [words for words in statements("spice/kuro.spice") if words[0] == "Xsar"]
    assert len(found) == 1
    assert found[0][1:-1] == logic_ports("spice/kuro_sar_cosim.spice")
    assert found[0][-1] == "kuro_logic"


def test_cosim_vectors_fit_the_rtl():
    ports = rtl_ports()
    wrapper = (ROOT / "cosim/kuro_sar_cosim.v").read_text()
    for direction, vector in (("input", "from_spice"), ("output", "to_spice")):
        width = sum(size for kind, _, size in ports if kind == direction)
        assert re.search(rf"{direction}\s+wire\s+\[{width - 1}:0\]\s+{vector}", wrapper)
    bridge = " ".join(*(words for words in statements("spice/kuro_sar_cosim.spice") if words[0] == "Asar"))
    inputs, outputs = (group.split() for group in re.findall(r"\[([^\]]*)\]", bridge))
    assert len(inputs) == sum(size for kind, _, size in ports if kind == "input")
    assert len(outputs) == sum(size for kind, _, size in ports if kind == "output")


def test_gate_netlist_header_follows_the_rtl():
    names = []
    for _, name, width in rtl_ports():
        names += [name] if width == 1 else [f"{name}.{bit}" for bit in range(width - 1, -1, -1)]
    script = (ROOT / "flow/gates.tcl").read_text()
    assert f'set header ".SUBCKT kuro_sar {" ".join(names)} VDD VSS"' in script


def test_gate_netlist_is_connected_by_name():
    names = []
    for _, name, width in rtl_ports():
        names += [name] if width == 1 else [f"{name}{bit}" for bit in range(width - 1, -1, -1)]
    found = [words for words in statements("spice/kuro_sar_gates.spice") if words[0] == "Xlogic"]
    assert len(found) == 1
    nodes = found[0][1:-3]
    assert nodes[0] == "CLKG"
    for name, node in zip(names[1:], nodes[1:]):
        assert node.upper() in (name.upper(), f"{name.upper()}_L")
    assert len(nodes) == len(names)
