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
