"""Tests of the vco bench's frequency and amplitude measurements."""

import numpy as np
import pytest

from kettle.tank import amplitude, rolling_frequency
from kettle.measure import MeasureError


def tank(f_hz=3.9e9, peak=1.0, stop=20e-9, steps=50):
    t = np.arange(0, stop, 1 / f_hz / steps)
    return t, peak * np.sin(2 * np.pi * f_hz * t)


def test_rolling_frequency_of_a_sine():
    t, v = tank()
    centres, frequency = rolling_frequency(t, v)
    assert np.allclose(frequency, 3.9e9, rtol=1e-4)
    assert np.all(np.diff(centres) > 0)


def test_rolling_frequency_follows_a_step():
    t, low = tank(3.6e9)
    _, high = tank(4.2e9)
    phase = np.where(t < 10e-9, 2 * np.pi * 3.6e9 * t, 2 * np.pi * (3.6e9 * 10e-9 + 4.2e9 * (t - 10e-9)))
    centres, frequency = rolling_frequency(t, np.sin(phase))
    assert frequency[0] == pytest.approx(3.6e9, rel=1e-3)
    assert frequency[-1] == pytest.approx(4.2e9, rel=1e-3)


def test_rolling_frequency_needs_a_reference_period():
    t, v = tank(stop=5e-9)
    with pytest.raises(MeasureError):
        rolling_frequency(t, v)


def test_amplitude_of_a_sine():
    t, v = tank(peak=0.8)
    assert amplitude(t, v, 5e-9, 15e-9) == pytest.approx(0.8, rel=2e-3)
    assert amplitude(t, 2 * v, 5e-9, 15e-9) == pytest.approx(1.6, rel=2e-3)


def test_amplitude_needs_cycles():
    t, v = tank()
    with pytest.raises(MeasureError):
        amplitude(t, v, 5e-9, 5.3e-9)
    with pytest.raises(MeasureError):
        amplitude(t, np.zeros_like(t), 5e-9, 15e-9)
