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


def pwl(line):
    values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
    return values[0::2], values[1::2], float(line.split("r=")[1]) if "r=" in line else None


def test_the_open_reference_is_the_stimulus_one():
    lines = handover.reference().splitlines()
    stimulus = handover.stimulus.reference(0.0, start=handover.REF_START).splitlines()[0]
    assert lines[0] == stimulus.replace("vrefsrc refsrc ", "vrefnom refnom ")
    assert lines[1] == "brefsrc refsrc 0 v = v(refnom)"
    assert lines[2].startswith("rrefsrc refsrc refin 50")


def test_the_closed_reference_switches_in_a_low_half_of_both():
    run, t_ap = steady(), 86.7e-12
    period, source, first, hand = handover.closed_timing(run, t_ap)
    lines = source.splitlines()
    switch = float(lines[2].split("time < ")[1].split(" ?")[0])
    times, volts, repeat = pwl(lines[1])
    new = first - handover.NEW_PERIODS * period
    # the second source is low until its first edge, then rises at NEW + k PERIOD
    assert volts[0] == volts[1] == -0.5 and times[1] == pytest.approx(new - 50e-12, abs=1e-13)
    assert times[2] + times[1] == pytest.approx(2 * new, abs=1e-13)
    assert times[-1] - times[2] == pytest.approx(period, abs=1e-13) and repeat == pytest.approx(times[2], abs=1e-13)
    assert switch < new - 50e-12
    # the nominal source is in its low half at the switch: after a fall, before the next rise
    phase = (switch - handover.REF_START) % handover.REF_PERIOD
    assert handover.REF_PERIOD / 2 + 50e-12 < phase < handover.REF_PERIOD - 50e-12


def test_first_sample_has_the_preset_error_in_step_with_divck():
    run, t_ap = steady(), 86.7e-12
    period, source, first, hand = handover.closed_timing(run, t_ap)
    assert period == pytest.approx(32 / 3.92e9)
    crossing = first + t_ap + handover.PRESET_ERROR
    assert np.min(abs(run["rise"] - crossing)) < 1e-15
    divider = run["div"][np.argmin(abs(run["div"] - run["hand_at"]))]
    assert abs(first - divider) <= 0.5 / run["f"] + 1e-15


def test_controls_change_just_after_the_edge_before():
    period, source, first, hand = handover.closed_timing(steady(), 86.7e-12)
    assert hand == pytest.approx(first - period + 1e-9)


def test_the_deck_changes_every_control_at_the_hand_over():
    context = SimpleNamespace(vdd=1.8, corner="tt", include=lambda name: f'.include "cells/{name}.spice"')
    body = handover.deck(context, 6, 0.648, handover.reference(), 400e-9, 1e-6)
    lines = {line.split()[0]: line for line in body.splitlines() if line.strip()}
    assert lines["vpreset"].endswith("pwl(0 1.8 4.000000e-07 1.8 4.001000e-07 0)")
    for name in ("vssen", "vfllen", "vdzsel"):
        assert lines[name].endswith("pwl(0 0 4.000000e-07 0 4.001000e-07 1.8)")
    assert "ks_pll" in lines["xpll"] and " preset ssen fllen dzsel divrst " in lines["xpll"]
    open_body = handover.deck(context, 6, 0.648, handover.reference(), None, 1e-6)
    open_lines = {line.split()[0]: line for line in open_body.splitlines() if line.strip()}
    assert open_lines["vssen"] == "vssen ssen 0 0" and open_lines["vpreset"] == "vpreset preset 0 1.8"
