"""Tuning curves, amplitude and band settling of the VCO with its real loads (vco bench)."""

import sys

import numpy as np

from kettle import measure, netlist, sim
from kettle.stimulus import ADC_LOAD, REF_PERIOD, reference

VTUNE_RANGE = (0.35, 1.35)
VTUNES = (0.35, 0.85, 1.35)
BANDS = range(16)
STEP = 5e-12
F_LOCK = 3.92e9

# tuning points: each from its operating point, one reference period measured
POINT_RUN = 11e-9
POINT_REF_START = 1e-9

# band change: the lowest band to the highest (every bit toggles) once the amplitude loop has settled
SWITCH_FROM, SWITCH_TO = 0, 15
SWITCH_VTUNE = 0.85
BAND_SWITCH = 40e-9
BAND_RUN = 120e-9
BAND_REF_START = 2e-9

TANK = ("v(vcop)", "v(vcon)")

# nodes that settle slowly after a start from the operating point: the amplitude loop, the
# varactor gates and bias ladder, the SSPD inputs and the bank switches' bias
WARM = ("xvco.pbias", "xvco.vpk", "xvco.detp", "xvco.detn", "xvco.var_p", "xvco.var_n", "xvco.vvar", "xvco.vmid",
        "xvco.vlow", "xsspd.sp", "xsspd.sn",
        *(f"xvco.{name}{bit}" for bit in range(4) for name in ("bank_p", "bank_n", "bias")))
LOOP = ("v(xvco.pbias)", "v(xvco.vpk)", "v(xvco.vrep)")


def deck(context, stop, bits, vtune, ref_start, start):
    """The VCO with the blocks that load its tank, VTUNE from the filter's output resistance.

    START maps nodes to their initial values (numbers, or parameters that a sweep alters).
    """
    names = {node: f"ic_{index}" for index, node in enumerate(start)}
    values = " ".join(f"{names[node]}={value:.4f}" for node, value in start.items())
    sources = "\n".join(f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(bits))
    return f"""{context.include('ks_sspd')}
vdd vdd 0 {{vdd}}
{reference(start=ref_start)}
* CONTROLS
{sources}
vtune vtune_src 0 {vtune}
rtune vtune_src vtune 3k $ output resistance of the loop filter
Cw_vtune vtune 0 20f $ wire, filter to varactors, 200 um at 0.1 fF/um
vctrl vctrl 0 0.9 $ holds the disabled pump's output

* OSCILLATOR AND ITS LOADS
xvco vcop vcon vtune b0 b1 b2 b3 ibvco vdd 0 ks_vco
xcoil vcop vcon 0 ks_coil
xref refin refck cklog vdd 0 ks_refbuf
Cw_ss_p vcop 0 10f $ wire, tank to SSPD couplings, 100 um at 0.1 fF/um
Cw_ss_n vcon 0 10f $ wire, tank to SSPD couplings, 100 um
xsspd vcop vcon refck 0 ibss vctrl vdd 0 ks_sspd
Cw_div_p vcop 0 6f $ wire, tank to div2, 60 um at 0.1 fF/um
Cw_div_n vcon 0 6f $ wire, tank to div2, 60 um
xdiv2 vcop vcon 0 q2 q2b vdd 0 ks_div2
* divide-by-16 input stage as the divider's load: clock inverter and the gates it drives
xl16p q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 nf=2 ad=1.334 as=1.334 pd=10.36 ps=10.36
xl16n q2b q2 0 0 sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
Cw_out_p vcop 0 15f $ wire, tank to output buffer, 150 um at 0.1 fF/um
Cw_out_n vcon 0 15f $ wire, tank to output buffer, 150 um
xout vcop vcon outp outn ibout vdd 0 ks_outbuf
{ADC_LOAD}
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pump's mirror input

* START: the slow nodes at their held values, a kick of about the held amplitude
.param {values}
.ic {" ".join(f"v({node})={{{names[node]}}}" for node in start)}
ikick vcop vcon pulse(0 42m 0.1n 5p 5p 10p 1)
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
"""


def bits_of(band, vdd):
    return [vdd if band >> bit & 1 else 0.0 for bit in range(4)]


def step(start, end):
    return f"pwl(0 {start} {BAND_SWITCH:.4e} {start} {BAND_SWITCH + 50e-12:.4e} {end})"


def rolling_frequency(t, diff):
    """Frequency over one reference period (32 cycles), so each window holds one sampler kick."""
    rising = measure.crossings(t, diff, 0.0, "rise")
    periods = 32
    if len(rising) <= periods:
        raise measure.MeasureError("too few cycles for a frequency over one reference period")
    centres = (rising[periods:] + rising[:-periods]) / 2
    return centres, periods / (rising[periods:] - rising[:-periods])


def amplitude(t, diff, start, stop):
    """Differential peak amplitude: mean of the cycle peaks in the window."""
    inside = (t >= start) & (t <= stop)
    rising = measure.crossings_in(t, diff, 0.0, "rise", start=start, stop=stop)
    if len(rising) < 3:
        raise measure.MeasureError("too few cycles for an amplitude")
    peaks = [diff[inside & (t >= a) & (t < b)].max() for a, b in zip(rising[:-1], rising[1:])]
    return float(np.mean(peaks))


def band_change(context):
    """Band 7 to 8 after the loop has settled: settling time of frequency and amplitude, stress."""
    waves = [step(*(context.vdd if band >> bit & 1 else 0 for band in (SWITCH_FROM, SWITCH_TO)))
             for bit in range(4)]
    guess = {"xvco.pbias": context.vdd - 0.75, "xvco.vpk": 0.45}
    result = sim.run(context, "band_change", deck(context, BAND_RUN, waves, SWITCH_VTUNE, BAND_REF_START, guess))
    t = result["time"]
    diff = result["v(vcop)"] - result["v(vcon)"]
    centres, frequency = rolling_frequency(t, diff)
    final = frequency[-1]
    outside = centres[(abs(frequency - final) > 1e6) & (centres > BAND_SWITCH)]
    settle = (outside[-1] if len(outside) else BAND_SWITCH) - BAND_SWITCH

    last = np.searchsorted(centres, BAND_SWITCH - REF_PERIOD / 2) - 1
    before_drift = abs(frequency[last] - frequency[np.searchsorted(centres, centres[last] - 10e-9)])
    end = t[-1]
    held = {}
    for band, stop in ((SWITCH_FROM, BAND_SWITCH), (SWITCH_TO, end)):
        inside = (t > stop - REF_PERIOD) & (t <= stop)
        held[band] = {node: float(np.mean(result[f"v({node})"][inside])) for node in WARM}
    figures = {
        "band_settle_ns": settle * 1e9,
        "start_drift_mhz": before_drift / 1e6,
        "amplitude_before_v": amplitude(t, diff, BAND_SWITCH - REF_PERIOD, BAND_SWITCH),
        "amplitude_after_v": amplitude(t, diff, end - REF_PERIOD, end),
        "tank_min_v": float(min(result["v(vcop)"][t > BAND_SWITCH - 20e-9].min(),
                                result["v(vcon)"][t > BAND_SWITCH - 20e-9].min())),
    }
    devices = netlist.flatten_deck(context.folder / "band_change.sp")
    return figures, held, measure.stress(devices, result)


def start_state(held, band):
    """Held values of the slow nodes: the bank's from the run with each bit in the same state, the rest
    interpolated over the band code between the two bands of the band change."""
    share = (band - SWITCH_FROM) / (SWITCH_TO - SWITCH_FROM)
    state = {}
    for node in WARM:
        bank = node[-1].isdigit() and "bank" in node or "bias" in node and node[-1].isdigit()
        if bank:
            bit = int(node[-1])
            state[node] = held[SWITCH_TO if band >> bit & 1 else SWITCH_FROM][node]
        else:
            state[node] = held[SWITCH_FROM][node] + share * (held[SWITCH_TO][node] - held[SWITCH_FROM][node])
    return state


def tuning(context, held, vtunes=VTUNES):
    """Frequency and amplitude at each band and VTUNE, each point from its operating point."""
    points = [(band, vtune) for band in BANDS for vtune in vtunes]
    sweep = []
    for band, vtune in points:
        state = start_state(held, band)
        sweep.append([*(f"alterparam ic_{index}={state[node]:.4f}" for index, node in enumerate(WARM)), "reset",
                      *(f"alter vb{bit} dc={level}" for bit, level in enumerate(bits_of(band, context.vdd))),
                      f"alter vtune dc={vtune}"])
    body = deck(context, POINT_RUN, [0] * 4, vtunes[0], POINT_REF_START, start_state(held, 0))
    runs = sim.run(context, "tuning", body, saves=TANK + LOOP, sweep=sweep)
    f_hz, amplitude_v, drift = {}, {}, 0.0
    for point, waves in zip(points, runs):
        t = waves["time"]
        diff = waves["v(vcop)"] - waves["v(vcon)"]
        f_hz[point] = measure.frequency(t, diff, start=POINT_RUN - REF_PERIOD, stop=POINT_RUN, level=0.0)
        earlier = measure.frequency(t, diff, start=POINT_RUN - REF_PERIOD - 1.5e-9, stop=POINT_RUN - 1.5e-9,
                                    level=0.0)
        drift = max(drift, abs(f_hz[point] - earlier))
        amplitude_v[point] = amplitude(t, diff, POINT_RUN - REF_PERIOD, POINT_RUN)
    return f_hz, amplitude_v, drift


def fit(context, vtunes=VTUNES):
    """Frequency and amplitude of every band at each VTUNE, and the worst gate voltage, for the model."""
    figures, held, stress = band_change(context)
    f_hz, amplitude_v, _ = tuning(context, held, vtunes)
    return {"f_hz": f_hz, "amplitude_v": amplitude_v, "stress": stress}


def main():
    context = sim.Context()
    figures, held, stress = band_change(context)
    for name, value in figures.items():
        sim.figure(name, value)
    sim.figure("stress_v", stress[0])
    print(f"stress at {stress[1]} ({stress[2]}) t={stress[3]:.4g}", file=sys.stderr)

    table, amplitude_v, drift = tuning(context, held)
    sim.figure("tuning_drift_mhz", drift / 1e6)
    low, middle, high = VTUNES
    f_lo = min(table[band, low] for band in BANDS)
    f_hi = max(table[band, high] for band in BANDS)
    sim.figure("f_lo_ghz", f_lo / 1e9)
    sim.figure("f_hi_ghz", f_hi / 1e9)

    spans = {band: table[band, high] - table[band, low] for band in BANDS}
    steps = [table[band, middle] - table[band + 1, middle] for band in BANDS[:-1]]
    overlaps = [(table[band + 1, high] - table[band, low]) / spans[band] for band in BANDS[:-1]]
    sim.figure("overlap_pct", min(overlaps) * 100)
    sim.figure("min_span_mhz", min(spans.values()) / 1e6)
    sim.figure("step_mean_mhz", float(np.mean(steps)) / 1e6)

    lock_band = min(BANDS, key=lambda band: abs(table[band, middle] - F_LOCK))
    f_points = [table[lock_band, vtune] for vtune in VTUNES]
    vtune_lock = float(np.interp(F_LOCK, f_points, VTUNES)) if f_points[0] <= F_LOCK <= f_points[-1] else middle
    below = vtune_lock <= middle
    pair = (low, middle) if below else (middle, high)
    kvco = (table[lock_band, pair[1]] - table[lock_band, pair[0]]) / (pair[1] - pair[0])
    sim.figure("lock_band", lock_band)
    sim.figure("kvco_lock_mhz_per_v", kvco / 1e6)

    held = [amplitude_v[band, vtune] for band in BANDS for vtune in VTUNES]
    sim.figure("amplitude_v", amplitude_v[lock_band, middle])
    sim.figure("amplitude_spread_pct", (max(held) - min(held)) / (max(held) + min(held)) * 100)

    for band in BANDS:
        curve = " ".join(f"{table[band, vtune] / 1e9:.4f}" for vtune in VTUNES)
        print(f"band {band:2d}: {curve} GHz, span {spans[band] / 1e6:.1f} MHz, "
              f"amplitude {amplitude_v[band, middle]:.3f} V", file=sys.stderr)


if __name__ == "__main__":
    sim.bench("vco", main)
