"""The handover bench's decks: the reference as the stimulus draws it, the closed run's reference at 1/N of
the tank placed for the preset error at the first sample in lock and in step with DIVCK, and the controls
changed just after the reference edge before it."""

from types import SimpleNamespace

import numpy as np
import pytest

from benches import handover


def steady(f=3.92e9, hand_at=450e-9):
    """An open run's tank at F: rising crossings, falls half a cycle later, and DIVCK from 100 ns, 3.1 ns after
    a tank crossing, once every 32."""
    rise = np.arange(1, int(700e-9 * f)) / f
    return {"f": f, "rise": rise, "fall": rise + 0.5 / f, "div": rise[rise > 100e-9][::32] + 3.1e-9,
            "hand_at": hand_at}


def test_reference_has_its_edges_where_asked():
    line = handover.reference([20e-9, 28e-9, 36.5e-9], 50e-9).splitlines()[0]
    values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
    times, volts = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    # every rising edge is centred on its time, every falling edge half way to the next rise
    assert volts[1:3] == [0.0, 0.5]
    assert times[1] + times[2] == pytest.approx(2 * 20e-9)
    assert times[3] + times[4] == pytest.approx(2 * 24e-9)
    assert times[7] + times[8] == pytest.approx(2 * 32.25e-9)


def test_first_sample_has_the_preset_error_in_step_with_divck():
    run, t_ap = steady(), 86.7e-12
    period, rises, first, hand = handover.closed_timing(run, t_ap)
    assert period == pytest.approx(32 / 3.92e9)
    crossing = first + t_ap + handover.PRESET_ERROR
    assert np.min(abs(run["rise"] - crossing)) < 1e-15
    # at DIVCK's rise nearest the steady span's end, within half a tank period
    divider = run["div"][np.argmin(abs(run["div"] - run["hand_at"]))]
    assert abs(first - divider) <= 0.5 / run["f"] + 1e-15
    assert first in rises
    # nominal periods up to the switch, then periods of 1/N of the tank
    steps = np.diff(rises)
    assert np.allclose(steps[-handover.SETTLE_CYCLES:], period)
    switch = len(rises) - handover.SETTLE_CYCLES - 1 - handover.NEW_PERIODS
    assert np.allclose(steps[:switch - 1], handover.REF_PERIOD)
    assert handover.REF_PERIOD / 2 <= rises[switch] - rises[switch - 1] < 1.5 * handover.REF_PERIOD


def test_controls_change_just_after_the_edge_before():
    period, rises, first, hand = handover.closed_timing(steady(), 86.7e-12)
    assert hand == pytest.approx(first - period + 1e-9)
    assert first - period in rises or np.min(abs(np.array(rises) - (first - period))) < 1e-15


def test_the_deck_changes_every_control_at_the_hand_over():
    context = SimpleNamespace(vdd=1.8, corner="tt", include=lambda name: f'.include "cells/{name}.spice"')
    body = handover.deck(context, 6, 0.648, handover.nominal_rises(1e-6), 400e-9, 1e-6)
    lines = {line.split()[0]: line for line in body.splitlines() if line.strip()}
    assert lines["vpreset"].endswith("pwl(0 1.8 4.000000e-07 1.8 4.001000e-07 0)")
    for name in ("vssen", "vfllen", "vdzsel"):
        assert lines[name].endswith("pwl(0 0 4.000000e-07 0 4.001000e-07 1.8)")
    assert "ks_pll" in lines["xpll"] and " preset ssen fllen dzsel divrst " in lines["xpll"]
    open_body = handover.deck(context, 6, 0.648, handover.nominal_rises(1e-6), None, 1e-6)
    open_lines = {line.split()[0]: line for line in open_body.splitlines() if line.strip()}
    assert open_lines["vssen"] == "vssen ssen 0 0" and open_lines["vpreset"] == "vpreset preset 0 1.8"
    # the same reference and dividers in both runs up to the hand-over's changes
    assert lines["vrefsrc"] == open_lines["vrefsrc"] and lines["vdivrst"] == open_lines["vdivrst"]
