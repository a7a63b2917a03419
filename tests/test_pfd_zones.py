"""Dead-zone edges and per-cycle PFD measurements of the pfd bench on made-up waves."""

import numpy as np
import pytest

from kettle import pfd
from kettle.measure import MeasureError

PS = 1e-12
VDD = 1.8


class Context:
    vdd = VDD


def sweep(edge_up, edge_down, sizes):
    """Rows (error, up width, down width, charge) of a PFD whose zones end at the given edges."""
    rows = []
    for size in sizes:
        rows.append((size, size + 20 * PS if size >= edge_up else 0.0, 0.0, 0.0))
        rows.append((-size, 0.0, size + 20 * PS if size >= edge_down else 0.0, 0.0))
    return rows


# ZONE EDGES

def test_zone_edge_each_sign():
    rows = sweep(120 * PS, 150 * PS, np.arange(50, 250, 10) * PS)
    assert pfd.zone_edge(rows, "narrow", 1) == pytest.approx(120 * PS)
    assert pfd.zone_edge(rows, "narrow", -1) == pytest.approx(150 * PS)


def test_zone_edge_takes_the_first_pulse_above_the_last_silent_error():
    rows = sweep(120 * PS, 120 * PS, np.arange(50, 250, 10) * PS)
    rows = [(e, 0.0, 0.0, 0.0) if abs(e - 170 * PS) < PS else (e, u, d, q) for e, u, d, q in rows]
    assert pfd.zone_edge(rows, "narrow", 1) == pytest.approx(180 * PS)


def test_zone_edge_fails_on_the_wrong_output():
    rows = sweep(120 * PS, 120 * PS, np.arange(50, 250, 10) * PS)
    rows.append((200 * PS, 0.0, 210 * PS, 0.0))
    with pytest.raises(MeasureError, match="wrong output"):
        pfd.zone_edge(rows, "narrow", 1)


def test_zone_edge_fails_outside_the_sweep():
    with pytest.raises(pfd.BelowSweep, match="smallest error") as caught:
        pfd.zone_edge(sweep(10 * PS, 10 * PS, np.arange(50, 250, 10) * PS), "narrow", 1)
    assert caught.value.bound == pytest.approx(50 * PS)
    with pytest.raises(MeasureError, match="no pulse"):
        pfd.zone_edge(sweep(900 * PS, 900 * PS, np.arange(50, 250, 10) * PS), "narrow", -1)


# CYCLES

def square(time, rises, width):
    """0/VDD pulses of WIDTH starting at RISES, with 20 ps linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, VDD * np.clip(np.minimum((time - rise) / (20 * PS) + 0.5,
                                                         (rise + width - time) / (20 * PS) + 0.5), 0, 1))
    return wave


def waves_for(error, up_width, current):
    k = 5
    time = np.arange(0, pfd.edge_time(k + 2), 1 * PS)
    ref = pfd.edge_time(k) + 150 * PS
    up = square(time, [ref], up_width) if up_width else np.zeros_like(time)
    return k, {"time": time, "v(refck)": square(time, [ref], pfd.REF_PERIOD / 2),
               "v(divck)": square(time, [ref + error], pfd.REF_PERIOD / 2),
               "v(up)": up, "v(dn)": np.zeros_like(time), "i(vctrl)": current * up / VDD}


def test_cycles_sign_width_and_charge():
    k, waves = waves_for(300 * PS, 320 * PS, 500e-6)
    error, up, down, charge = pfd.cycles(Context(), waves, [k])[k]
    assert error == pytest.approx(300 * PS, abs=0.5 * PS)
    assert up == pytest.approx(320 * PS, abs=0.5 * PS)
    assert down == 0.0
    assert charge == pytest.approx(500e-6 * 320 * PS, rel=0.02)


def test_cycles_fails_without_a_divider_edge():
    k, waves = waves_for(300 * PS, 320 * PS, 500e-6)
    waves["v(divck)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="DIVCK"):
        pfd.cycles(Context(), waves, [k])
