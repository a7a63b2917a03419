"""The powerup bench's decks: the supply's step reaches every source that follows it, and the VCO's start
holds the slow nodes that the supply's rise leaves at VDD."""

from types import SimpleNamespace

from benches import powerup
from kettle import lockpoint


def context(vdd=1.89):
    return SimpleNamespace(vdd=vdd, include=lambda name: f'.include "cells/{name}.spice"')


def test_supply_deck_steps_every_supply_and_control_from_zero():
    body = powerup.supply_deck(context(), 11, 0.68)
    lines = body.splitlines()
    for name in ("vdd vdd 0", "vddvco vddvco 0", "vtune vtune_src 0", "vctrl vctrl 0"):
        line = next(line for line in lines if line.startswith(name))
        assert "pwl(0 0 2.000e-09" in line, line
    # band 11: bits 0, 1 and 3 high, each stepping with the supply; bit 2 low
    assert next(line for line in lines if line.startswith("vb0 ")).endswith("pwl(0 0 2.000e-09 1.8900)")
    assert next(line for line in lines if line.startswith("vb2 ")) == "vb2 b2 0 0"
    assert not any(line.startswith((".ic", ".param", "ikick")) for line in lines)


def test_start_deck_holds_the_tail_gate_and_soft_start_at_vdd():
    body = powerup.start_deck(context(1.8), 7, 0.648)
    ic = next(line for line in body.splitlines() if line.startswith(".ic"))
    assert "v(xvco.pbias)" in ic and "v(xvco.soft)" in ic
    params = next(line for line in body.splitlines() if line.startswith(".param"))
    assert params.count("=1.8000") == 2
    kick = [line for line in body.splitlines() if line.startswith("ikick")]
    assert len(kick) == 1 and "1e-05" in kick[0]
    assert "vctrl vctrl 0 0.6480" in body and "vtune vtune_src 0 0.6480" in body


def test_a_deck_without_the_supply_source_fails(monkeypatch):
    import pytest
    from kettle.measure import MeasureError
    monkeypatch.setattr(powerup.vco, "deck", lambda *args: "vddx vdd 0 1.8\nvctrl vctrl 0 0.9\n")
    with pytest.raises(MeasureError):
        powerup.supply_deck(context(), 11, 0.68)


def test_the_preset_comes_from_the_committed_model(tmp_path):
    import json
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    ratio = json.loads((root / "model" / "corners" / "tt.json").read_text())["preset_ratio"]
    point = SimpleNamespace(model="model/corners/tt.json")
    found = lockpoint.preset_level(SimpleNamespace(root=root, vdd=1.89), point)
    assert abs(found - ratio * 1.89) < 1e-9


def reference_points(body):
    line = next(line for line in body.splitlines() if line.startswith("vrefsrc "))
    values = [float(item) for item in line.split("pwl(")[1].split(")")[0].split()]
    return list(zip(values[::2], values[1::2]))


def test_edge_and_phase_decks_sweep_the_reference_over_one_period():
    from kettle.stimulus import REF_EDGE, REF_PERIOD
    firsts = powerup.EDGE_FIRSTS
    assert firsts[0] == powerup.SUPPLY_RISE
    assert firsts[-1] - firsts[0] <= REF_PERIOD < firsts[-1] - firsts[0] + 2 * powerup.EDGE_STEP
    # the phase decks: those whose running reference falls after the supply's start, before its first rise
    assert powerup.PHASE_FIRSTS == [first for first in firsts if first - REF_PERIOD / 2 > REF_EDGE / 2]
    for running, chosen in ((False, firsts), (True, powerup.PHASE_FIRSTS)):
        falls_first = 0
        for first in chosen:
            body = powerup.edge_deck(context(), 11, 0.68, first, running)
            points = reference_points(body)
            times = [time for time, _ in points]
            assert times[0] == 0 and times == sorted(times)
            # edges: pairs of points REF_EDGE apart, alternating in sign, half a period apart
            edges = [(points[i][0] + points[i + 1][0]) / 2 for i in range(1, len(points) - 1, 2)]
            for i in range(1, len(points) - 1, 2):
                assert abs(points[i + 1][0] - points[i][0] - REF_EDGE) < 2e-14
                assert points[i][1] == -points[i + 1][1] == points[i - 1][1]
            assert all(abs(b - a - REF_PERIOD / 2) < 2e-14 for a, b in zip(edges, edges[1:]))
            rises = [edge for edge, i in zip(edges, range(1, len(points) - 1, 2)) if points[i + 1][1] > 0]
            assert min(rise for rise in rises if rise >= powerup.SUPPLY_RISE) == pytest_approx(first)
            if not running:
                assert points[0][1] < 0 and edges[0] == pytest_approx(first)
            else:
                falls = [edge for edge, i in zip(edges, range(1, len(points) - 1, 2)) if points[i + 1][1] < 0]
                assert 0 < falls[0] < first
            after = [i for i, edge in enumerate(edges) if edge >= powerup.SUPPLY_RISE]
            falls_first += points[2 * after[0] + 2][1] < 0
            stop = next(line for line in body.splitlines() if line.startswith(".tran")).split()[2]
            assert abs(float(stop) - (first + REF_PERIOD + 2e-9)) < 2e-14
        # at rest low the first edge is always a rise; running, a fall in the decks past half a period
        assert falls_first == (0 if not running else len([f for f in chosen if f - REF_PERIOD / 2 >= 2e-9]))


def pytest_approx(value):
    import pytest
    return pytest.approx(value, abs=2e-14)
