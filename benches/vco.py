"""Tuning curves, amplitude and band settling of the VCO with its real loads (vco bench)."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kettle import measure, sim
from kettle.tank import BANDS, F_LOCK, SETTLED_RUN, VTUNE_RANGE, VTUNES, band_change, tuning, tuning_parts


def main():
    context = sim.Context()
    figures, held, stress = band_change(context)
    for name, value in figures.items():
        sim.figure(name, value)

    low, high = VTUNE_RANGE
    table, amplitude_v, drift, core = tuning_parts(context, held,
                                                   [(band, vtune) for band in BANDS for vtune in VTUNE_RANGE])
    stress = max(stress, core, key=lambda item: item[0])
    sim.figure("stress_v", stress[0])
    print(f"stress at {stress[1]} ({stress[2]}) t={stress[3]:.4g}", file=sys.stderr)
    f_lo = min(table[band, low] for band in BANDS)
    f_hi = max(table[band, high] for band in BANDS)
    sim.figure("f_lo_ghz", f_lo / 1e9)
    sim.figure("f_hi_ghz", f_hi / 1e9)

    spans = {band: table[band, high] - table[band, low] for band in BANDS}
    steps = [table[band, low] - table[band + 1, low] for band in BANDS[:-1]]
    overlaps = [(table[band + 1, high] - table[band, low]) / spans[band] for band in BANDS[:-1]]
    sim.figure("overlap_pct", min(overlaps) * 100)
    sim.figure("min_span_mhz", min(spans.values()) / 1e6)
    sim.figure("step_mean_mhz", float(np.mean(steps)) / 1e6)
    for band in BANDS:
        print(f"band {band:2d}: {table[band, low] / 1e9:.4f} .. {table[band, high] / 1e9:.4f} GHz, "
              f"span {spans[band] / 1e6:.1f} MHz, warm-start amplitude {amplitude_v[band, low]:.3f} .. "
              f"{amplitude_v[band, high]:.3f} V", file=sys.stderr)

    # the lock band, its middle point, and the slope of the half of the curve that holds the lock
    inside = [band for band in BANDS if table[band, low] <= F_LOCK <= table[band, high]]
    if not inside:
        raise measure.MeasureError(f"no band reaches {F_LOCK / 1e9:.3f} GHz")
    lock_band = min(inside, key=lambda band: abs((table[band, low] + table[band, high]) / 2 - F_LOCK))
    middle = VTUNES[1]
    # beside it, the same point run until the amplitude loop has settled: the held amplitude, and the
    # warm start's frequency error against it
    with ThreadPoolExecutor(max_workers=2) as pool:
        settled_job = pool.submit(tuning, context, held, [(lock_band, middle)], "lock_band_settled", SETTLED_RUN)
        more, more_amplitude, more_drift, _ = tuning(context, held, [(lock_band, middle)], "lock_band")
        settled, settled_amplitude, _, _ = settled_job.result()
    sim.figure("tuning_drift_mhz", max(drift, more_drift) / 1e6)
    table[lock_band, middle] = more[lock_band, middle]

    sim.figure("warm_start_error_mhz", abs(more[lock_band, middle] - settled[lock_band, middle]) / 1e6)
    pair = (low, middle) if F_LOCK <= table[lock_band, middle] else (middle, high)
    kvco = (table[lock_band, pair[1]] - table[lock_band, pair[0]]) / (pair[1] - pair[0])
    sim.figure("lock_band", lock_band)
    sim.figure("kvco_lock_mhz_per_v", kvco / 1e6)

    sim.figure("amplitude_v", settled_amplitude[lock_band, middle])
    ends = [figures["amplitude_before_v"], figures["amplitude_after_v"], settled_amplitude[lock_band, middle]]
    sim.figure("amplitude_spread_pct", (max(ends) - min(ends)) / (max(ends) + min(ends)) * 100)


if __name__ == "__main__":
    sim.bench("vco", main)
