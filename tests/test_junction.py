import numpy as np
import pytest

from kettle import junction
from kettle.measure import MeasureError

CELL = """.subckt well IN BOT VDD VSS
xn IN G BOT BOT sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp TOP G VDD TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15
xd BOT VDD sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xw VSS TOP sky130_fd_pr__model__parasitic__diode_pd2nw area=4 perim=8
.ends well
xa in bot vdd 0 well
"""


def waves(**nodes):
    time = np.linspace(0, 1e-9, 5)
    return {"time": time, **{f"v({name})": np.asarray(value, dtype=float) for name, value in nodes.items()}}


def test_junctions_found_with_polarity():
    found = {item.name: (item.anode, item.cathode) for item in junction.junctions(CELL)}
    assert found["xa.xn:d"] == ("bot", "in")
    assert found["xa.xn:s"] == ("bot", "bot")
    assert found["xa.xp:d"] == ("xa.top", "xa.top")
    assert found["xa.xp:s"] == ("vdd", "xa.top")
    assert found["xa.xd"] == ("bot", "vdd")
    assert found["xa.xw"] == ("0", "xa.top")


def test_worst_forward_picks_the_largest():
    found = junction.junctions(CELL)
    run = waves(**{"in": [0.9, 0.9, -0.25, 0.9, 0.9], "bot": [0, 0, 0, 0, 0], "vdd": [1.8] * 5,
                   "xa.top": [3.0, 1.8, 1.8, 1.8, 1.6]})
    volts, name, time = junction.worst_forward(found, run)
    assert volts == pytest.approx(0.25)
    assert name == "xa.xn:d"
    assert time == pytest.approx(0.5e-9)


def test_worst_forward_in_both_orders():
    found = junction.junctions(CELL)
    run = waves(**{"in": [0.9] * 5, "bot": [0, 0, 0, 0, 0], "vdd": [1.8] * 5, "xa.top": [1.8, 1.8, 1.8, 1.8, 1.4]})
    forward = junction.worst_forward(found, run)
    assert forward[:2] == (pytest.approx(0.4), "xa.xp:s")
    assert junction.worst_forward(found[::-1], run)[:2] == forward[:2]


def test_reverse_bias_reads_negative():
    found = [junction.Junction("d", "a", "c")]
    assert junction.worst_forward(found, waves(a=[0.0] * 5, c=[1.8] * 5))[0] == pytest.approx(-1.8)


def test_missing_node_fails():
    with pytest.raises(MeasureError, match="not in the waveforms"):
        junction.worst_forward(junction.junctions(CELL), waves(bot=[0] * 5))


def test_no_junctions_fail():
    with pytest.raises(MeasureError):
        junction.worst_forward([], waves(a=[0] * 5))
