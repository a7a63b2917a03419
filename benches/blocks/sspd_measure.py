#!/usr/bin/env python3
"""Figures of the SSPD benches from their ngspice raw files.

tap RAW T1 T2 T3 T4: aperture delay from ramps crossing at T1, T2 (rising) and T3, T4 (falling).
walk RAW TAP_PS: pump charge per reference cycle against phase error, K_ss and static error.
"""
import sys
from math import pi

import numpy as np

from sspd_stress import read_raw

F_VCO = 3.92e9


def wave(waves, name):
    key = f"v({name})"
    if key in waves:
        return waves[key]
    if name in waves:
        return waves[name]
    raise KeyError(f"{name} not saved")


def crossings(time, values, level, rising=True):
    """Linear-interpolated times where values cross level in one direction."""
    above = values > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[idx], time[idx + 1]
    v0, v1 = values[idx], values[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ref_edges(waves):
    time = waves["time"]
    supply = float(np.median(wave(waves, "vdd")))
    return crossings(time, wave(waves, "refck"), supply / 2, rising=True)


def held_at_pump(waves, node_p, node_n):
    """Mean held differential over each PUMP window: (start, end, value)."""
    time = waves["time"]
    pump = wave(waves, node_p.rsplit(".", 1)[0] + ".pump")
    supply = float(np.median(wave(waves, "vdd")))
    starts = crossings(time, pump, supply / 2, rising=True)
    ends = crossings(time, pump, supply / 2, rising=False)
    diff = wave(waves, node_p) - wave(waves, node_n)
    result = []
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            continue
        mask = (time >= start) & (time <= later[0])
        result.append((start, later[0], float(np.mean(diff[mask]))))
    return result


def tap(raw, crossings_s):
    """Aperture delay from ramps crossing at the given tank times (two rising, then two falling).

    Each ramp gives the time its sampler input crosses zero and the held value. For each direction
    the held value is interpolated to zero against that time, which removes the sampler's gain;
    the pedestal shifts the two directions by equal and opposite amounts, so their mean is t_ap.
    The tank is not the reference because the coupling high-pass bends a ramp by tens of ps.
    """
    waves = read_raw(raw)
    time = waves["time"]
    sampled = wave(waves, "xsspd.sp") - wave(waves, "xsspd.sn")
    edges = ref_edges(waves)
    windows = held_at_pump(waves, "xsspd.hp", "xsspd.hn")
    points = []
    for cross in crossings_s:
        span = (time > cross - 0.3e-9) & (time < cross + 0.3e-9)
        slope, intercept = np.polyfit(time[span], sampled[span], 1)
        near = [w for w in windows if cross - 1e-9 < w[0] < cross + 1.5e-9]
        if len(near) != 1:
            raise ValueError(f"expected one pump window after {cross}, found {len(near)}")
        zero = -intercept / slope
        edge = edges[edges < zero][-1]
        points.append((zero - edge, near[0][2]))
    if len(points) != 4:
        raise ValueError("need two rising and two falling ramps")
    nulls = []
    for (t_a, h_a), (t_b, h_b) in (points[:2], points[2:]):
        if h_a == h_b:
            raise ValueError("held values equal, no interpolation")
        nulls.append(t_a - h_a * (t_b - t_a) / (h_b - h_a))
    return nulls


def walk(raw, tap_s):
    waves = read_raw(raw)
    time = waves["time"]
    current = waves["i(vctrl)"]
    tank = wave(waves, "vcop") - wave(waves, "vcon")
    zero = crossings(time, tank, 0.0, rising=True)
    edges = ref_edges(waves)
    period = float(np.median(np.diff(edges)))
    rows = []
    for edge in edges[2:-1]:
        target = edge + tap_s
        nearest = zero[np.argmin(np.abs(zero - target))]
        mask = (time >= edge) & (time < edge + period)
        charge = float(np.trapezoid(current[mask], time[mask]))
        rows.append((nearest - target, charge))
    return period, rows


def fit(rows, span_s):
    """Static error where the charge crosses zero, K_ss slope within span_s of it."""
    errors = np.array([r[0] for r in rows])
    charges = np.array([r[1] for r in rows])
    sign = np.sign(charges)
    cross = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(cross) != 1:
        raise ValueError(f"charge crosses zero {len(cross)} times in the walk")
    i = cross[0]
    static = errors[i] - charges[i] * (errors[i + 1] - errors[i]) / (charges[i + 1] - charges[i])
    inner = np.abs(errors - static) <= span_s
    if inner.sum() < 2:
        raise ValueError("fewer than two points inside the fit span")
    slope, _ = np.polyfit(errors[inner], charges[inner], 1)
    return slope, static


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    mode, raw = sys.argv[1], sys.argv[2]
    if mode == "tap":
        delays = tap(raw, [float(x) for x in sys.argv[3:7]])
        print(f"t_ap_rise_ps {delays[0] * 1e12:.2f} t_ap_fall_ps {delays[1] * 1e12:.2f} "
              f"t_ap_ps {np.mean(delays) * 1e12:.2f}")
    elif mode == "walk":
        tap_s = float(sys.argv[3]) * 1e-12
        period, rows = walk(raw, tap_s)
        for error, charge in rows:
            print(f"error_ps {error * 1e12:8.2f} charge_fc {charge * 1e15:9.3f}")
        slope, static = fit(rows, 7.5e-12)
        kss = slope / period / (2 * pi * F_VCO)
        print(f"kss_ua_per_rad {kss * 1e6:.3f} static_error_ps {static * 1e12:.2f}")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
