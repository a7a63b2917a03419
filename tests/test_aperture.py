import numpy as np
import pytest

from kettle import aperture
from kettle.measure import MeasureError

PS = 1e-12
SLOPE = 0.1e9 * 2           # differential, V/s
GAIN = 0.6
PEDESTAL = 0.05


TIMES = np.arange(500, 1000, 0.5) * PS


def sampler(values_at_instant):
    """Held value of a sampler with gain, pedestal and a compressive odd term."""
    return GAIN * np.tanh(values_at_instant / 0.5) * 0.5 + PEDESTAL + 0.2 * values_at_instant ** 2


def records_for(instant, crossings=(650 * PS, 1100 * PS)):
    records = []
    for sign in (+1, -1):
        for crossing in crossings:
            values = sign * SLOPE * (TIMES - crossing) + 0.02     # a common offset on the input
            held = sampler(np.interp(instant, TIMES, values))
            records.append((sign, crossing, held, TIMES, values))
    return records


def test_estimate_known_aperture():
    assert aperture.estimate(records_for(812.5 * PS)) == pytest.approx(812.5 * PS, abs=1 * PS)


def test_estimate_in_both_orders():
    records = records_for(760 * PS)
    assert aperture.estimate(records[::-1]) == pytest.approx(760 * PS, abs=1 * PS)


def test_estimate_linear_sampler_is_exact():
    records = []
    for sign in (+1, -1):
        for crossing in (600 * PS, 800 * PS):
            values = sign * SLOPE * (TIMES - crossing)
            records.append((sign, crossing, 0.7 * np.interp(900 * PS, TIMES, values) - 0.03, TIMES, values))
    assert aperture.estimate(records) == pytest.approx(900 * PS, abs=0.01 * PS)


def test_swapped_held_sides_fail():
    swapped = [(sign, crossing, -held, times, values) for sign, crossing, held, times, values in records_for(800 * PS)]
    with pytest.raises(MeasureError, match="swapped"):
        aperture.estimate(swapped)


def test_missing_or_garbled_records_fail():
    records = records_for(800 * PS)
    with pytest.raises(MeasureError):
        aperture.estimate(records[:3])
    garbled = [(sign, crossing, np.nan if index == 0 else held, times, values)
               for index, (sign, crossing, held, times, values) in enumerate(records)]
    with pytest.raises(MeasureError):
        aperture.estimate(garbled)
    same_sign = [(+1, crossing, held, times, values) for _, crossing, held, times, values in records]
    with pytest.raises(MeasureError):
        aperture.estimate(same_sign)


def held_of(sign, crossing, instant):
    return sampler(sign * SLOPE * (instant - crossing))


def synthetic_run(instant, switch_off, period=8e-9, step=2 * PS):
    """Sampler input, held value and pump of the ramp plan, from a sampler that holds at INSTANT after each edge."""
    plan = aperture.ramps(switch_off)
    edges = [3e-9 + index * period for index in range(len(plan))]
    t = np.arange(0.0, edges[-1] + period, step)
    source, held, pump = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for ramp, edge in zip(plan, edges):
        cycle = (t >= edge) & (t < edge + period)
        begin, end = edge + switch_off - aperture.RUN_IN, edge + switch_off + aperture.FLAT_AFTER
        clipped = np.clip(t[cycle], begin, end)
        source[cycle] = ramp.sign * SLOPE * (clipped - edge - ramp.crossing)
        held[cycle] = held_of(ramp.sign, ramp.crossing, instant)
        pump[cycle] = ((t[cycle] > edge + switch_off + 0.2e-9) & (t[cycle] < edge + switch_off + 0.6e-9)) * 1.8
    return t, source, held, pump, plan, edges


def test_placements_from_waves():
    switch_off = 780 * PS
    t, source, held, _, plan, edges = synthetic_run(15 * PS + switch_off, switch_off)
    found = aperture.measure_placements(t, source, held, plan, edges, switch_off)
    assert found == pytest.approx([795 * PS, 795 * PS], abs=1 * PS)


def test_instant_at_the_reading_fails():
    switch_off = 780 * PS
    t, source, held, _, plan, edges = synthetic_run(35 * PS + switch_off, switch_off)
    with pytest.raises(MeasureError, match="too close"):
        aperture.measure_placements(t, source, held, plan, edges, switch_off)


def test_reading_outside_the_run_fails():
    switch_off = 780 * PS
    t, source, held, _, plan, edges = synthetic_run(15 * PS + switch_off, switch_off)
    keep = t < edges[-1]
    with pytest.raises(MeasureError, match="outside"):
        aperture.measure_placements(t[keep], source[keep], held[keep], plan, edges, switch_off)


def test_ramp_plan_straddles_the_edge():
    plan = aperture.ramps(800 * PS)
    first = sorted(ramp.crossing for ramp in plan if ramp.placement == 0)
    second = sorted(ramp.crossing for ramp in plan if ramp.placement == 1)
    assert first == pytest.approx([400 * PS, 400 * PS, 900 * PS, 900 * PS])
    assert np.mean(second) - np.mean(first) == pytest.approx(300 * PS)
    assert sorted(ramp.sign for ramp in plan) == [-1] * 4 + [+1] * 4


def test_spread_check():
    aperture.check_spread(0.6 * PS)
    with pytest.raises(MeasureError, match="1.50 ps"):
        aperture.check_spread(1.5 * PS)
