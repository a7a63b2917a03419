import numpy as np
import pytest

from model import network

VALUES = {"r": 5.9e3, "c1": 75e-12, "c2": 2.5e-12, "r3": 6.6e3, "c3": 0.8e-12}
START = {"r": 4e3, "c1": 100e-12, "c2": 2e-12, "r3": 8e3, "c3": 0.5e-12}
FREQS = np.logspace(3, 9, 121)


def test_values_come_back_from_their_response():
    impedance, transfer = network.response(VALUES, FREQS)
    values, worst = network.fit(FREQS, impedance, transfer, START)
    for name, value in VALUES.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name
    assert worst < 1e-4


def test_closed_forms_at_the_ends():
    impedance, transfer = network.response(VALUES, [1e3, 1e9])
    total = VALUES["c1"] + VALUES["c2"] + VALUES["c3"]
    assert abs(impedance[0]) == pytest.approx(1 / (2 * np.pi * 1e3 * total), rel=0.01)
    assert abs(transfer[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(impedance[1]) == pytest.approx(1 / (2 * np.pi * 1e9 * VALUES["c2"]), rel=0.1)


def test_doubled_capacitor_is_seen():
    impedance, transfer = network.response({**VALUES, "c1": 2 * VALUES["c1"]}, FREQS)
    values, _ = network.fit(FREQS, impedance, transfer, START)
    assert values["c1"] == pytest.approx(150e-12, rel=1e-3)


def test_response_no_network_fits_fails():
    impedance, transfer = network.response(VALUES, FREQS)
    with pytest.raises(ValueError):
        network.fit(FREQS, impedance * (1 + 0.5 * np.sin(FREQS / 1e6)), transfer, START)


def test_garbled_or_short_input_fails():
    impedance, transfer = network.response(VALUES, FREQS)
    bad = impedance.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        network.fit(FREQS, bad, transfer, START)
    with pytest.raises(ValueError):
        network.fit(FREQS[:-1], impedance, transfer, START)
    with pytest.raises(ValueError):
        network.fit(FREQS[:5], impedance[:5], transfer[:5], START)
