"""Checks of the logic bench's judging helpers and its reset test."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "logic"))

from benches import logic  # noqa: E402
from harness import Record, lock_rise, nearest_band_error, phase_times  # noqa: E402


def records(locks, states=None, period=8e-9):
    states = states or [0] * len(locks)
    return [Record(index * period, 0.0, 3.92e9, 0.9, 0.0, 0.0, 7, 0, lock, 0, state)
            for index, (lock, state) in enumerate(zip(locks, states))]


class Bands:
    """Two bands 40 MHz apart with 100 MHz/V."""
    bands = {0: None, 1: None}

    def f_vco(self, band, vtune):
        return 3.94e9 - 40e6 * band + 100e6 * (vtune - 0.9)


def test_lock_rise_finds_first_high_after_start():
    history = records([0, 1, 0, 0, 1, 1])
    assert lock_rise(history) == 1
    assert lock_rise(history, after_s=2 * 8e-9) == 4
    assert lock_rise(records([0, 0, 0])) is None
    assert lock_rise([]) is None


def test_phase_times_adds_periods_by_state():
    history = records([0] * 6, states=[1, 1, 1, 2, 3, 4])
    times = phase_times(history, 0.0, 1.0)
    assert times["search"] == pytest.approx(24e-9)
    assert times["acquire"] == pytest.approx(8e-9)
    assert times["handover"] == pytest.approx(8e-9)
    assert "locked" not in times          # the last period has no end
    assert phase_times(history, 16e-9, 32e-9) == pytest.approx({"search": 8e-9, "acquire": 8e-9})


def test_nearest_band_error_is_the_excess_over_the_nearest():
    bands = Bands()
    target = 3.93e9                       # 10 MHz below band 0, 30 MHz above band 1
    assert nearest_band_error(bands, target, 0, 0.9) == pytest.approx(0.0)
    assert nearest_band_error(bands, target, 1, 0.9) == pytest.approx(20e6)
    assert nearest_band_error(bands, target, 1, 1.1) == pytest.approx(0.0, abs=1)


def test_reset_test_counts_nothing_unknown(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_fails_without_the_design(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", [path for path in logic.RTL if path.stem != "ks_sequencer"])
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path)
