import pytest

from benches.gate_noise import driver
from measure import MeasureError

EXTRACTED = """.subckt lna_core d1 d2 vdd vss
XM0 vdd g2net d2 vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=30
XM1 d2 d2 d2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2
XM2 x1 vcasnet d1 vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96
.ends"""


def test_gates_found_by_their_channel_in_an_extraction():
    lines = EXTRACTED.splitlines()
    for gate in driver.GATE_RESISTORS:
        driver.with_gate_resistor(lines, *gate)
    assert "XM0 vdd g2net_gate d2 vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=30" in lines
    assert "xrg3 g2net g2net_gate sky130_fd_pr__res_generic_po w=15.96 l=1 r=2.21" in lines
    assert "XM1 d2 d2 d2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2" in lines
    assert "XM2 x1 vcasnet_gate d1 vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96" in lines
    assert "xrg2 vcasnet vcasnet_gate sky130_fd_pr__res_generic_po w=30.59 l=1 r=0.40" in lines


def test_two_devices_on_the_port_fail():
    lines = EXTRACTED.replace("XM1 d2 d2 d2", "XM1 d2 other vdd").splitlines()
    with pytest.raises(MeasureError, match="2 sky130_fd_pr__pfet_01v8 devices have a channel on d2"):
        driver.with_gate_resistor(lines, *driver.GATE_RESISTORS[1])


def test_no_device_on_the_port_fails():
    lines = EXTRACTED.replace(" d1 ", " d9 ").splitlines()
    with pytest.raises(MeasureError, match="0 sky130_fd_pr__nfet_01v8 devices have a channel on d1"):
        driver.with_gate_resistor(lines, *driver.GATE_RESISTORS[0])
