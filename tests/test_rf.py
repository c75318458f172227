import numpy as np
import pytest

from kuro import rf
from kuro.measure import MeasureError

BIAS = """.subckt lna_core G S D1 S2 D2 VCAS VSS
XM1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=128 mult=128
.ends lna_core
.subckt lna_bias IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 HALF DET_EN VB VCAS ITAIL_OUT ITAIL_REF VDD VSS
X3 VB VCAS replica_mid VSS sky130_fd_pr__nfet_01v8 w=3.665 l=0.15 m=3 mult=3
{replica}
X26 replica_mid VB VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 mult=1
.ends lna_bias
"""


# REPLICA DEVICE IN THE EXTRACTED BIAS
def test_replica_found_by_its_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(BIAS.format(replica="X25 replica_mid VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 mult=4"))
    assert rf.replica_device(path) == "x25"


def test_replica_outside_the_bias_cell_is_not_taken(tmp_path):
    # the same nets in another cell, and a pfet on them in lna_bias, are not the replica
    path = tmp_path / "cells.spice"
    path.write_text(BIAS.format(replica="") + ".subckt other A\nX9 replica_mid VB VSS VSS sky130_fd_pr__nfet_01v8\n.ends\n")
    with pytest.raises(MeasureError):
        rf.replica_device(path)


def test_two_replica_devices_fail(tmp_path):
    path = tmp_path / "cells.spice"
    twice = "X25 replica_mid VB VSS VSS sky130_fd_pr__nfet_01v8 w=4\nX27 replica_mid VB VSS VSS sky130_fd_pr__nfet_01v8 w=4"
    path.write_text(BIAS.format(replica=twice))
    with pytest.raises(MeasureError):
        rf.replica_device(path)


# CALIBRATED GAIN WINDOW
def write_window(path, gain_db, bias):
    from kuro import cal
    time = np.linspace(0, 122e-9, 30001)
    emf = 3.557e-3 * np.sin(2 * np.pi * cal.FREQUENCY * time)
    # transducer gain into 50 ohm from an EMF behind 50 ohm: Pout / Pavail = (2 Vout / EMF)^2
    load = 0.5 * 10 ** (gain_db / 20) * 3.557e-3 * np.sin(2 * np.pi * cal.FREQUENCY * time + 1.0)
    rows = [f"{t:.9e} {e:.9e} {o:.9e} {bias:.9e}" for t, e, o in zip(time, emf, load)]
    path.write_text(" time " + " ".join(cal.WINDOW_VECTORS) + "\n" + "\n".join(rows) + "\n")


def test_window_gain_known_answer(tmp_path):
    from kuro import cal
    write_window(tmp_path / "window.txt", 14.0, 0.7212)
    assert cal.window_gain(tmp_path / "window.txt", 0.7212) == pytest.approx(14.0, abs=0.01)
    write_window(tmp_path / "window.txt", 11.0, 0.7212)
    assert cal.window_gain(tmp_path / "window.txt", 0.72125) == pytest.approx(11.0, abs=0.01)


@pytest.mark.parametrize("search_bias", [0.7214, 0.7210])
def test_window_of_another_sample_fails(tmp_path, search_bias):
    # 0.2 mV off either way, as between two mismatch draws
    from kuro import cal
    write_window(tmp_path / "window.txt", 14.0, 0.7212)
    with pytest.raises(MeasureError):
        cal.window_gain(tmp_path / "window.txt", search_bias)


def test_garbled_window_fails(tmp_path):
    from kuro import cal
    (tmp_path / "window.txt").write_text(" time v(emf) v(rfout)\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(MeasureError):
        cal.window_gain(tmp_path / "window.txt", 0.7212)
