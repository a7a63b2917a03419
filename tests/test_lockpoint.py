"""The lock point from a cold start's outcome, the committed model's path, and the steering skew."""

import json

import numpy as np
import pytest

from benches import loop as loop_bench
from benches import sspd
from kettle import lockpoint
from kettle.measure import MeasureError
from model.params import LoopParams

ROOT = lockpoint.ROOT


def corner_model(name):
    return LoopParams.from_json(ROOT / "model" / "corners" / f"{name}.json")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_point_is_the_model_vtune_of_the_cold_start_band(corner):
    params = corner_model(corner)
    band = params.extra["lock_point"][0]
    got_band, vtune = lockpoint.point_of(params, {"passed": True, "band": band})
    assert got_band == band
    assert params.f_vco(band, vtune) == pytest.approx(32 * 122.5e6, rel=1e-6)


def test_failed_cold_start_fails():
    params = corner_model("tt")
    with pytest.raises(MeasureError, match="did not lock"):
        lockpoint.point_of(params, {"passed": False, "misses": ["no lock"], "band": 6})
    with pytest.raises(MeasureError, match="gave no band"):
        lockpoint.point_of(params, {"passed": True})
    with pytest.raises(MeasureError, match="does not hold"):
        lockpoint.point_of(params, {"passed": True, "band": 99})


def test_model_path_falls_back_to_the_process(tmp_path):
    folder = tmp_path / "model" / "corners"
    folder.mkdir(parents=True)
    (folder / "ff.json").write_text(json.dumps({}))
    assert lockpoint.model_path("ff_hot", "ff", tmp_path) == folder / "ff.json"
    assert lockpoint.model_path("ff", None, tmp_path) == folder / "ff.json"
    with pytest.raises(MeasureError, match="no committed model"):
        lockpoint.model_path("ss_cold", "ss", tmp_path)


def test_steering_skew_reads_each_edge_against_its_opposite():
    t = np.linspace(0, 20e-9, 200001)
    level = 0.9

    def gate(rises, falls):
        v = np.zeros_like(t)
        for rise, fall in zip(rises, falls):
            v += 0.9 * (np.tanh((t - rise) / 10e-12) - np.tanh((t - fall) / 10e-12))
        return v

    windows = [(2e-9, 2.5e-9), (10e-9, 10.5e-9)]
    pen = gate([a + 58e-12 for a, _ in windows], [b + 49e-12 for _, b in windows])
    penb = 1.8 - gate([a for a, _ in windows], [b for _, b in windows])
    rise, fall = sspd.steering_skew(t, pen, penb, level, 1e-9)
    assert rise == pytest.approx(58e-12, abs=0.5e-12)
    assert fall == pytest.approx(49e-12, abs=0.5e-12)


class Context:
    corner = "ff"
    vdd = 1.89


def test_loop_model_takes_the_walked_values():
    corner = corner_model("ff")
    band, vtune = 11, 0.62
    runs = [{"vtune": v, "f": 3.92e9 + (v - vtune) * 180e6} for v in (0.57, 0.67, 0.62)]
    values = {name: getattr(corner, name) for name in ("r", "c1", "c2", "r3", "c3")}
    walked = {"kss": 4.6e-6, "static": -1.5e-12, "window": 0.51e-9, "t_pump": 1.49e-9}
    plateau = {"up": 19e-15, "down": 18e-15}
    params = loop_bench.lock_params(Context(), corner, band, vtune, runs, values, walked, plateau)
    assert params.kss(vtune, band) == pytest.approx(4.6e-6)
    assert params.static_offset_s == -1.5e-12
    assert params.window_s == 0.51e-9 and params.t_pump_s == 1.49e-9
    assert params.sscp_up_limit_a == pytest.approx(19e-15 / 0.51e-9)
    assert params.sscp_dn_limit_a == pytest.approx(18e-15 / 0.51e-9)
    assert params.kss_band == band and list(params.bands) == [band]
    assert params.icp_up_a == corner.icp_up_a
    assert params.f_vco(band, vtune) == pytest.approx(3.92e9, rel=1e-6)
