import pytest

from model import sizing

CELL = """.subckt ks_lpf VCTRL VTUNE PRESET VDD VSS
XR1 VCTRL nc1 VSS sky130_fd_pr__res_high_po w=1.41 l=24.4 $ R
XC1 nc1 VSS sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2 m=10 $ C1
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C2
XR3 VCTRL VTUNE VSS sky130_fd_pr__res_high_po w=1.41 l=27.5 $ R3
XC3 VTUNE VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ C3
.ends ks_lpf
"""


def test_drawn_values_and_their_geometry():
    values = sizing.drawn(CELL)
    assert values["r"] == pytest.approx(5907, rel=1e-3)
    assert values["c1"] == pytest.approx(75.28e-12, rel=1e-3)
    assert values["c2"] == pytest.approx(2.499e-12, rel=1e-3)
    assert values["r3"] == pytest.approx(6622, rel=1e-3)
    assert values["c3"] == pytest.approx(0.5e-12, rel=1e-2)
    sides = sizing.geometry(values)
    assert sides["XR1 l"] == pytest.approx(24.4, abs=0.01)
    assert sides["XC1 side"] == pytest.approx(61.2, abs=0.01)
    assert sizing.area_um2(values) == pytest.approx(10 * 61.35 ** 2 + 35.35 ** 2 + 15.81 ** 2, rel=1e-3)


def test_a_cell_without_its_resistor_fails():
    with pytest.raises(ValueError):
        sizing.drawn(CELL.replace("XR1", "XRX"))
