"""Checks of the logic bench's judging helpers and its reset test."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "logic"))

from benches import logic  # noqa: E402
from harness import Record, lock_rise, nearest_band_error, phase_times  # noqa: E402
from logic_cases import band_targets, bench_cases, step_share  # noqa: E402
from model.params import LoopParams  # noqa: E402

CORNERS = ROOT / "model" / "corners"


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


def test_step_share_runs_from_one_band_to_the_next():
    bands = Bands()
    assert step_share(bands, 3.94e9, (0, 1), 0.9) == pytest.approx(0.0)
    assert step_share(bands, 3.92e9, (0, 1), 0.9) == pytest.approx(0.5)
    assert step_share(bands, 3.932e9, (0, 1), 0.9) == pytest.approx(0.2)
    assert step_share(bands, 3.932e9, (0, 1), 0.98) == pytest.approx(0.4)   # 8 MHz higher: 0.2 of a step on


@pytest.mark.parametrize("share", [0.5, 0.2, 0.8])
def test_band_targets_sit_at_their_share_at_the_preset_vtune(share):
    """R4-9: the targets are placed where the search counts, at the preset VTUNE, not at VDD/2."""
    tt = LoopParams.from_json(CORNERS / "tt.json")
    targets = band_targets(tt, share)
    assert targets
    for f_ref, pair in targets:
        assert 120e6 <= f_ref <= 125e6
        assert pair[1] == pair[0] + 1
        assert step_share(tt, tt.n * f_ref, pair, tt.v_preset) == pytest.approx(share, abs=1e-6)
        assert abs(step_share(tt, tt.n * f_ref, pair, tt.vdd / 2) - share) > 0.05


def test_bench_plans_disable_points_over_the_search():
    corners = {corner: LoopParams.from_json(CORNERS / f"{corner}.json") for corner in ("tt", "ss", "ff")}
    cases = bench_cases(corners)
    points = [options["point"] for name, case, _, _, options in cases if case and case.__name__ == "disable_in_search"]
    assert points == list(range(7))
    edges = [options["share"] for name, case, _, _, options in cases if case and case.__name__ == "band_edge"]
    assert sorted(set(edges)) == [0.2, 0.5, 0.8]


def test_reset_test_counts_nothing_unknown(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_fails_without_the_design(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RTL", [path for path in logic.RTL if path.stem != "ks_sequencer"])
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path)
