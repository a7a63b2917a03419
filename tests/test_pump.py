import numpy as np

from benches import pump

CELL = """.subckt ks_sscp INP INN PUMP SSEN IBSS VCTRL VDD VSS
XEIP PEN PENX VDD VDD sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 $ PEN
XEIN PEN PENX VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=0.15
XCPEN PEN VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XETN PENX VDD PENB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pass gate
XSPC OUTP PENB VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XSNC OUTN PEN VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends ks_sscp
"""


def waves_with(current):
    """Waves whose i(vctrl) is CURRENT(t), on 1 ps steps over the deck's cycles."""
    t = np.arange(0.0, pump.cycle_start(len(pump.PLAN)) + 1e-12, 1e-12)
    return {"time": t, "i(vctrl)": current(t)}


def test_charges_integrate_each_cycle():
    level = 2e-6
    q = pump.charges(waves_with(lambda t: np.full_like(t, level)))
    assert np.allclose(q, level * pump.REF_PERIOD, rtol=1e-6)


def test_figures_take_the_slope_and_the_zero():
    """A pump whose window charge is G x held difference plus an offset gives G x R and the offset."""
    gain, offset, ohms = 60e-15 / 1.0, 0.5e-15, 3340.0
    windows = pump.windows()

    def current(t):
        i = np.zeros_like(t)
        for (rise, fall), held in zip(windows, pump.PLAN):
            inside = (t >= rise) & (t < fall)
            i[inside] = (gain * held + offset) / (fall - rise)   # INN - INP > 0, INP low, pumps up
        return i

    got = pump.figures(waves_with(current), ohms)
    assert abs(got["qv_r"] / (gain * ohms) - 1) < 1e-2
    assert abs(got["zero"] / offset - 1) < 1e-2


def test_ideal_cell_drops_only_the_enable_drivers():
    ideal = pump.ideal_cell(CELL)
    assert ideal.startswith(".subckt ks_sscp_ideal INP INN PUMP SSEN IBSS VCTRL VDD VSS PEN PENB")
    assert "XEIP" not in ideal and "XEIN" not in ideal and "XETN" not in ideal
    assert "XCPEN" in ideal and "XSPC" in ideal and "XSNC" in ideal


def test_crossing_picks_first_or_last():
    t = np.linspace(0, 10, 1001)
    v = np.sin(t)
    assert abs(pump.crossing(t, v, 0.0, "rise", 5, 10) - 2 * np.pi) < 1e-2
    first = pump.crossing(t, v, 0.0, "fall", 0, 10, 0)
    last = pump.crossing(t, v, 0.0, "fall", 0, 10, -1)
    assert abs(first - np.pi) < 1e-2 and abs(last - 3 * np.pi) < 1e-2
