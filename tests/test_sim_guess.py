"""The DC guess taken from the start of an earlier deck."""

import numpy as np
import pytest

from kettle import sim


def waves(first, second):
    return {"time": np.array([0.0, 1e-12]), "v(vcop)": np.array([first, 1.2]), "v(vcon)": np.array([second, 0.6]),
            "v(xvco.pbias)": np.array([0.14, 0.5]), "i(vdd)": np.array([-1e-3, -2e-3])}


def test_balanced_start_gives_node_voltages_only():
    guess = sim.dc_guess(waves(0.921, 0.921), ("v(vcop)", "v(vcon)"))
    assert guess == {"v(vcop)": 0.921, "v(vcon)": 0.921, "v(xvco.pbias)": 0.14}


def test_running_tank_gives_no_guess():
    assert sim.dc_guess(waves(1.227, 0.406), ("v(vcop)", "v(vcon)")) is None
    assert sim.dc_guess(waves(0.95, 0.92), ("v(vcop)", "v(vcon)")) is None


def test_missing_tank_vector_fails():
    with pytest.raises(KeyError):
        sim.dc_guess(waves(0.9, 0.9), ("v(xpll.vcop)", "v(xpll.vcon)"))
