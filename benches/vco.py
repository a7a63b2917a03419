"""Tuning curves of the VCO over every band with its real loads (vco bench)."""

import sys

import numpy as np

from kettle import measure, netlist, sim
from kettle.stimulus import ADC_LOAD, reference

VTUNE_RANGE = (0.35, 1.35)
BANDS = range(16)
RUN = 20e-9
SETTLED = 8e-9
STEP = 5e-12
BAND_SWITCH = 20e-9
BAND_RUN = 160e-9
F_LOCK = 3.92e9


def deck(context, stop, band_wave=None):
    """The VCO with the blocks that load its tank, VTUNE from the filter's output resistance."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {band_wave[bit] if band_wave else 0}" for bit in range(4))
    return f"""{context.include('ks_sspd')}
vdd vdd 0 {{vdd}}
{reference()}
* CONTROLS
{bits}
vtune vtune_src 0 0.85
rtune vtune_src vtune 3k $ output resistance of the loop filter
vctrl vctrl 0 0.9 $ holds the disabled pump's output

* OSCILLATOR AND ITS LOADS
xvco vcop vcon vtune b0 b1 b2 b3 ibvco vdd 0 ks_vco
xcoil vcop vcon 0 ks_coil
Cw_vcop vcop 0 20f $ wire estimate
Cw_vcon vcon 0 20f $ wire estimate
xref refin refck cklog vdd 0 ks_refbuf
xsspd vcop vcon refck 0 ibss vctrl vdd 0 ks_sspd
xdiv2 vcop vcon 0 q2 q2b vdd 0 ks_div2
xdiv16 q2 0 divck tap16 vdd 0 ks_div16
xout vcop vcon outp outn ibout vdd 0 ks_outbuf
{ADC_LOAD}
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pump's mirror input

* START
ikick vcop vcon pulse(0 1m 0.5n 10p 10p 10p 1)
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
"""


def bits_of(band, vdd):
    return [vdd if band >> bit & 1 else 0.0 for bit in range(4)]


def tuning(context):
    points = [(band, vtune) for band in BANDS for vtune in VTUNE_RANGE]
    sweep = [[*(f"alter vb{bit} dc={level}" for bit, level in enumerate(bits_of(band, context.vdd))),
              f"alter vtune dc={vtune}"] for band, vtune in points]
    runs = sim.run(context, "tuning", deck(context, RUN), sweep=sweep)
    devices = netlist.flatten_deck(context.folder / "tuning.sp")
    table, worst = {}, (0.0, "", "", 0.0)
    for (band, vtune), waves in zip(points, runs):
        t = waves["time"]
        diff = waves["v(vcop)"] - waves["v(vcon)"]
        table[band, vtune] = measure.frequency(t, diff, start=SETTLED, stop=RUN, level=0.0)
        worst = max(worst, measure.stress(devices, waves), key=lambda item: item[0])
    return table, worst, runs


def step(start, end):
    return f"pwl(0 {start} {BAND_SWITCH:.4e} {start} {BAND_SWITCH + 50e-12:.4e} {end})"


def band_settling(context):
    """Time from a band change (7 to 8, every bit toggling) until the frequency stays within 1 MHz."""
    waves = [step(context.vdd, 0) for _ in range(3)] + [step(0, context.vdd)]
    result = sim.run(context, "band_change", deck(context, BAND_RUN, waves))
    t = result["time"]
    rising = measure.crossings(t, result["v(vcop)"] - result["v(vcon)"], 0.0, "rise")
    periods = 16
    centres = (rising[periods:] + rising[:-periods]) / 2
    frequency = periods / (rising[periods:] - rising[:-periods])
    final = frequency[-1]
    outside = centres[(abs(frequency - final) > 1e6) & (centres > BAND_SWITCH)]
    settled_at = outside[-1] if len(outside) else BAND_SWITCH
    devices = netlist.flatten_deck(context.folder / "band_change.sp")
    return settled_at - BAND_SWITCH, measure.stress(devices, result)


def main():
    context = sim.Context()
    table, worst, runs = tuning(context)
    settle, worst_band = band_settling(context)
    worst = max(worst, worst_band, key=lambda item: item[0])

    low, high = VTUNE_RANGE
    f_lo = min(table[band, low] for band in BANDS)
    f_hi = max(table[band, high] for band in BANDS)
    overlaps = []
    for band in BANDS[:-1]:
        upper_min, upper_max = table[band, low], table[band, high]
        lower_min, lower_max = table[band + 1, low], table[band + 1, high]
        overlaps.append((lower_max - upper_min) / (upper_max - upper_min))
    lock_band = min(BANDS, key=lambda band: abs((table[band, low] + table[band, high]) / 2 - F_LOCK))
    kvco = (table[lock_band, high] - table[lock_band, low]) / (high - low)

    sim.figure("f_lo_ghz", f_lo / 1e9)
    sim.figure("f_hi_ghz", f_hi / 1e9)
    sim.figure("overlap_pct", min(overlaps) * 100)
    sim.figure("stress_v", worst[0])
    sim.figure("band_settle_ns", settle * 1e9)
    sim.figure("kvco_mean_mhz_per_v", kvco / 1e6)
    sim.figure("lock_band", lock_band)
    for band in BANDS:
        print(f"band {band:2d}: {table[band, low] / 1e9:.4f} .. {table[band, high] / 1e9:.4f} GHz", file=sys.stderr)
    print(f"stress at {worst[1]} ({worst[2]}) t={worst[3]}", file=sys.stderr)


if __name__ == "__main__":
    sim.bench("vco", main)
