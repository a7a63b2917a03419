from dataclasses import replace
from math import pi

import control
import numpy as np
import pytest

from conftest import ROOT
from model import loop
from model.params import LoopParams
from test_model import F_CENTRE, KSS, KVCO, type_two

PS = 1e-12
ERROR = 0.2 * PS              # sin(theta) within 4e-6 of theta; far inside the pump's plateau
CYCLES = 300


def committed():
    """The committed tt fit at its lock point, the reference at N times the VCO there."""
    params = LoopParams.from_json(ROOT / "model" / "corners" / "tt.json")
    band, vtune = params.extra["lock_point"]
    return params, band, vtune, params.f_vco(band, vtune) / params.n


def mismatch(errors, params, band, vtune, f_ref):
    return np.max(abs(errors - loop.step_errors(params, band, vtune, ERROR, CYCLES, f_ref))) / ERROR


def scaled_gain(params, factor):
    return replace(params, kss_a_per_rad={v: factor * k for v, k in params.kss_a_per_rad.items()})


# THE SAMPLED TRANSFER AGAINST THE MODEL'S OWN STEP

@pytest.fixture(scope="module")
def model_step():
    params, band, vtune, f_ref = committed()
    return loop.settle(params, band, vtune, ERROR, CYCLES, static=False, f_ref=f_ref)


def test_step_from_the_sampled_transfer_is_the_models_own(model_step):
    params, band, vtune, f_ref = committed()
    assert 35 < f_ref / (loop.crossover_mhz(params, band, vtune, f_ref) * 1e6) < 60   # the loop's real fc/fref
    assert model_step[0] == pytest.approx(ERROR)
    assert np.min(model_step) < -0.05 * ERROR          # it rings: not settled in a few cycles
    assert mismatch(model_step, params, band, vtune, f_ref) < 1e-3


@pytest.mark.parametrize("factor, least", [(2.0, 0.1), (-1.0, 1e3)])
def test_step_comparison_catches_gain_and_sign(model_step, factor, least):
    params, band, vtune, f_ref = committed()
    assert mismatch(model_step, scaled_gain(params, factor), band, vtune, f_ref) > least


def test_step_comparison_catches_the_pump_instant(model_step):
    params, band, vtune, f_ref = committed()
    exact = loop.sampled_loop(params, band, vtune, f_ref)
    at_sample = loop.Sampled(*loop.state_model(params, band, vtune), exact.charge_per_rad, 1 / f_ref, 0.0)
    rejection = control.feedback(1, at_sample.system())
    _, values = control.step_response(rejection, np.arange(CYCLES) / f_ref)
    assert np.max(abs(model_step - ERROR * np.ravel(values))) / ERROR > 2e-3


# A FIRST-ORDER SAMPLED LOOP: L(z) = g / (z - 1)

def first_order(gain):
    """fc, pm_deg and the -3 dB frequency of g / (z - 1) over f_ref, by hand: |e^(jwT) - 1| = 2 sin(wT/2) and
    arg(e^(jwT) - 1) = 90 deg + wT/2; |H|^2 = 1/2 where cos wT = (2 - 2g - g^2) / (2 (1 - g))."""
    crossover = np.arcsin(gain / 2) / pi
    margin = 90 - 180 * crossover
    bandwidth = np.arccos((2 - 2 * gain - gain ** 2) / (2 * (1 - gain))) / (2 * pi)
    return crossover, margin, bandwidth


@pytest.mark.parametrize("gain", [0.2, 0.5, 0.8])
def test_first_order_sampled_loop_by_hand(gain):
    f_ref = 100e6
    # R Kvco / s: the charge's VCO phase step lands whole before the next sample, wherever the window sits
    proportional = loop.Sampled([[0.0]], [1.0], [1.0], gain, 1 / f_ref, 3e-9, 2e-9)
    crossover, margin, bandwidth = first_order(gain)
    freqs = np.logspace(3, np.log10(f_ref / 2), 3000)
    found, found_margin = loop.crossing(proportional, freqs)
    assert found / f_ref == pytest.approx(crossover, rel=1e-6)
    assert found_margin == pytest.approx(margin, abs=1e-4)
    assert loop.closed_bandwidth(proportional, freqs) / f_ref == pytest.approx(bandwidth, rel=1e-6)
    z = np.exp(2j * pi * 0.3)
    assert proportional(0.3 * f_ref) == pytest.approx(gain / (z - 1), rel=1e-9)


def test_first_order_loop_from_the_filter():
    # C1 so large and C2, C3 and R3 so small that Z = R: g = K_ss T_ref R 2 pi Kvco. The model's step caches its
    # matrices by duration to 0.1 fs: time constants far below 1 fs would break it, not the loop.
    gain = 0.5
    r = gain / (KSS / (F_CENTRE / 32) * 2 * pi * KVCO)
    params = type_two(r=r, c1=1e-6, c2=1e-15, r3=1.0, c3=1e-15)
    crossover, margin, bandwidth = first_order(gain)
    f_ref = F_CENTRE / 32
    assert loop.crossover_mhz(params, 7, 0.85) * 1e6 / f_ref == pytest.approx(crossover, rel=1e-3)
    assert loop.phase_margin_deg(params, 7, 0.85) == pytest.approx(margin, abs=0.05)
    assert loop.bandwidth_mhz(params, 7, 0.85) * 1e6 / f_ref == pytest.approx(bandwidth, rel=1e-3)
    # the closed loop g / (z - 1 + g) halves the error each cycle, in the model's own step too
    expected = ERROR * (1 - gain) ** np.arange(12)
    assert loop.settle(params, 7, 0.85, ERROR, 12, static=False) == pytest.approx(expected, abs=1e-4 * ERROR)
    assert loop.step_errors(params, 7, 0.85, ERROR, 12) == pytest.approx(expected, abs=1e-5 * ERROR)


def test_noise_transfers_on_the_unit_circle():
    params, band, vtune, f_ref = committed()
    freqs = np.array([1e4, 1e6, 3e6, 30e6])
    sampled = loop.open_loop(params, band, vtune, f_ref)(freqs)
    transfers = loop.noise_transfers(params, band, vtune, freqs, f_ref)
    assert transfers["ref"] == pytest.approx(sampled / (1 + sampled))
    assert transfers["vco"] == pytest.approx(1 / (1 + sampled))
    assert transfers["ref"] + transfers["vco"] == pytest.approx(np.ones(4))
