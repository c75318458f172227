import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools/merge_fingers.py"
CASE = ROOT / "tests/cases/fingers.spice"
SCHEMATIC = ROOT / "tests/cases/fingers_schematic.spice"

specification = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(specification)
specification.loader.exec_module(merge_fingers)


def instances(text):
    """{name: (nets, {parameter: value})} of every element line."""
    found = {}
    for line in text.splitlines():
        if line and line[0] in "XCxc":
            words = line.split()
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0]] = nets, dict(word.split("=") for word in words[1:] if "=" in word)
    return found


@pytest.fixture
def merged():
    text, groups = merge_fingers.merge(CASE.read_text())
    return instances(text), groups


# MERGING

def test_parallel_fingers_become_one_instance(merged):
    found, _ = merged
    nets, parameters = found["X0"]
    assert nets == ["OUT", "A", "TAIL", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert (parameters["w"], parameters["l"], parameters["m"], parameters["mult"]) == ("4", "0.15", "3", "3")
    assert "X1" not in found and "X2" not in found


def test_junctions_are_those_of_one_finger_with_swapped_fingers_turned(merged):
    found, _ = merged
    parameters = found["X0"][1]
    assert float(parameters["ad"]) == pytest.approx(0.56)
    assert float(parameters["as"]) == pytest.approx((1.12 + 0.56 + 0.56) / 3, rel=1e-5)
    assert float(parameters["ps"]) == pytest.approx((8.56 + 4.28 + 4.28) / 3, rel=1e-5)
    turned = found["X6"][1]
    assert turned["m"] == "2"
    assert float(turned["as"]) == pytest.approx((0.29 + 0.29) / 2)
    assert float(turned["ad"]) == pytest.approx((0.29 + 0.145) / 2)


def test_continuation_lines_are_read(merged):
    found, _ = merged
    assert found["X6"][1]["l"] == "0.5"


# KEPT APART

def test_other_gate_length_or_width_stay_apart(merged):
    found, groups = merged
    assert found["X3"][0][1] == "B"
    assert found["X4"][1]["l"] == "0.3"
    assert found["X5"][1]["w"] == "2"
    assert all(found[name][1]["m"] == "1" for name in ("X3", "X4", "X5"))
    assert groups == 5


def test_capacitors_are_kept(merged):
    found, _ = merged
    assert found["X8"] == (["OUT", "VSS", "sky130_fd_pr__cap_mim_m3_1"], {"l": "14.4", "w": "14.4"})
    assert found["Cw0"][0] == ["OUT", "A", "1.5e-15"]
    assert found["Cw1"][0] == ["TAIL", "VSS", "2e-15"]


# FAILURES

@pytest.mark.parametrize("garbled", [
    CASE.read_text().replace(".ends pair\n", ""),
    CASE.read_text().replace("w=2 l=0.15", "w= l=0.15"),
    CASE.read_text().replace("w=2 l=0.15", "w=two l=0.15"),
    CASE.read_text().replace("w=2 l=0.15", "l=0.15"),
    "+ w=1\n" + CASE.read_text(),
    "X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled)


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "absent", "--extracted", tmp_path / "absent.spice",
                             "--merged", tmp_path / "merged.spice"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "pair.spice"
    subprocess.run([sys.executable, SCRIPT, "pair", "--extracted", CASE, "--merged", target,
                    "--schematic", SCHEMATIC], check=True, capture_output=True)
    assert target.read_text().startswith("* pair, parallel fingers merged by tools/merge_fingers.py")


# SCHEMATIC NAMES

def test_elements_take_the_schematic_name_where_their_nets_are_unique():
    text, _ = merge_fingers.merge(CASE.read_text(), merge_fingers.schematic_names(SCHEMATIC.read_text()))
    found = instances(text)
    assert found["XCOUT"][0] == ["OUT", "VSS", "sky130_fd_pr__cap_mim_m3_1"]
    assert found["XMB"][1]["m"] == "1"
    # three groups share the nets and model of XMA, whatever their sizes, so none of them is renamed
    assert {"X0", "X4", "X5"} <= set(found) and not {"XMA", "XMLONG", "XMNARROW"} & set(found)
    # two schematic instances share the tail's key, so the merged tail keeps its extracted name
    assert "X6" in found and "XMTAIL1" not in found


def test_a_renamed_device_takes_the_schematic_drain():
    extracted = """.subckt cell D G S VSS
X0 S G D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.6 as=0.56 pd=4.6 ps=4.28
X1 D G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.56 as=0.6 pd=4.28 ps=4.6
.ends cell
"""
    schematic = ".subckt cell D G S VSS\nXM1 D G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2\n.ends cell\n"
    text, _ = merge_fingers.merge(extracted, merge_fingers.schematic_names(schematic))
    nets, parameters = instances(text)["XM1"]
    assert nets[:4] == ["D", "G", "S", "VSS"]
    assert (float(parameters["ad"]), float(parameters["as"])) == (pytest.approx(0.56), pytest.approx(0.6))


def test_no_schematic_keeps_the_extracted_names():
    text, _ = merge_fingers.merge(CASE.read_text())
    assert set(instances(text)) >= {"X0", "X3", "X6", "X8"}


def test_shorted_dummies_are_dropped(merged):
    found, _ = merged
    assert "X9" not in found
    assert all(nets[:3] != ["VSS", "VSS", "VSS"] for nets, _ in found.values())
