"""Whole PLL on transistors, from the preset lock state to settled lock (loop bench)."""

import sys

import numpy as np

from kettle import measure, netlist, sim
from kettle.aperture import aperture
from kettle.stimulus import ADC_LOAD, REF_PERIOD, reference

N = 32
F_TARGET = N / REF_PERIOD
PRESET_ERROR = 50e-12
KICK_AT = 1e-9
REF_START = 42e-9
RELEASE_AT = 44e-9
LEAN_RUN = 70e-9
LEAN_FROM = 50e-9
LOOP_RUN = 0.6e-6
STEP = 5e-12
FIRST_BAND = {"tt": 7, "ss": 3, "ff": 9}
BAND_STEP = 42e6
LEAN_LEFT_OUT = ("xpfd", "xcp")
MEASURED = ("xpll.refck", "xpll.vcop", "xpll.vcon", "xpll.vtune", "up", "dn", "outp", "outn")


def lean_pll(context):
    """ks_pll without the PFD and its pump, which do not load the tank: the open-loop runs use it."""
    lines = (context.root / "cells" / "ks_pll.spice").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(LEAN_LEFT_OUT)]
    return "\n".join(kept).replace("ks_pll ", "ks_pll_lean ").replace("ks_pll\n", "ks_pll_lean\n") + "\n"


def deck(context, band, vtune, ref_delay, release, stop, closed, fll_on=0.0):
    """The PLL with its controls held as the sequencer leaves them at hand-over; open loop, the lean PLL.

    The PFD's flops have no reset of their own and come out of the operating point in any state, so the
    FLL pump is enabled at FLL_ON, half a reference cycle after the first REFCK and DIVCK edges have
    cleared them.
    """
    on = "{vdd}" if closed else "0"
    fllen = f"pwl(0 0 {fll_on:.6e} 0 {fll_on + 100e-12:.6e} {{vdd}})" if closed else "0"
    top = context.include("ks_pll") if closed else lean_pll(context)
    name = "ks_pll" if closed else "ks_pll_lean"
    ties = "" if closed else "rtie_up up 0 1meg\nrtie_dn dn 0 1meg\n"
    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else '0'}" for bit in range(4))
    return f"""{context.include('ks_sspd')}
{top}
vdd vdd 0 {{vdd}}
{reference(ref_delay, start=REF_START)}
* CONTROLS
{bits}
vpreset preset 0 0
vssen ssen 0 {on}
vfllen fllen 0 {fllen}
vdzsel dzsel 0 {{vdd}}
vdivrst divrst 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)
xpll refin outp outn cklog divck tap16 up dn b0 b1 b2 b3 preset ssen fllen dzsel divrst vdd 0 {name}

* LOADS
{ADC_LOAD}
Clog_ck cklog 0 5f $ logic clock input, estimate
Clog_div divck 0 5f $ logic input, estimate
Clog_tap tap16 0 5f $ logic counter input, estimate
Clog_up up 0 3f $ lock detector input, estimate
Clog_dn dn 0 3f $ lock detector input, estimate
{ties}
* START: TANK AT ITS COMMON MODE WITH A SMALL KICK, FILTER AT ITS LOCK VOLTAGE
ikick xpll.vcop xpll.vcon pulse(0 1m {KICK_AT:.3e} 10p 10p 10p 1)
.ic v(xpll.vctrl)={vtune:.5f} v(xpll.xlpf.nc1)={vtune:.5f} v(xpll.vtune)={vtune:.5f}
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
"""


def open_loop(context, band, vtune):
    """The lean PLL with both pumps off: frequency, tank crossings, REFCK and DIVCK edges."""
    waves = sim.run(context, f"open_b{band}_{vtune:.4f}", deck(context, band, vtune, 0.0, RELEASE_AT, LEAN_RUN, False),
                    saves=("v(xpll.vcop)", "v(xpll.vcon)", "v(xpll.refck)", "v(divck)"))
    t = waves["time"]
    diff = waves["v(xpll.vcop)"] - waves["v(xpll.vcon)"]
    return {"f": measure.frequency(t, diff, start=LEAN_FROM, stop=LEAN_RUN, level=0.0),
            "tank": measure.crossings(t, diff, 0.0, "rise"),
            "tank_fall": measure.crossings(t, diff, 0.0, "fall"),
            "ref": measure.crossings(t, waves["v(xpll.refck)"], context.vdd / 2, "rise"),
            "div": measure.crossings(t, waves["v(divck)"], context.vdd / 2, "rise")}


def preset(context):
    """Band and VTUNE at which the open VCO runs at N times the reference, by the secant method."""
    band = FIRST_BAND.get(context.corner, 7)
    for _ in range(6):
        points = [(v, open_loop(context, band, v)) for v in (0.75, 1.05)]
        for _ in range(3):
            (v1, r1), (v2, r2) = points[-2:]
            kvco = (r2["f"] - r1["f"]) / (v2 - v1)
            vtune = v2 + (F_TARGET - r2["f"]) / kvco
            if not 0.4 <= vtune <= 1.3:
                break
            run = open_loop(context, band, vtune)
            points.append((vtune, run))
            if abs(run["f"] - F_TARGET) < 1e6:
                return band, vtune, kvco, run
        if 0.4 <= vtune <= 1.3:
            raise sim.SimulationError(f"VTUNE search in band {band} did not converge")
        steps = ((points[0][1]["f"] + points[1][1]["f"]) / 2 - F_TARGET) / BAND_STEP
        band += int(np.sign(steps) * max(1, abs(round(steps))))
        if not 0 <= band <= 15:
            break
    raise sim.SimulationError(f"no band reaches {F_TARGET / 1e9:.4f} GHz with VTUNE inside 0.4-1.3 V")


def timing(context, run, t_ap):
    """Reference delay for the preset error, and divider release placing DIVCK on a REFCK edge."""
    first = run["ref"][0]
    sampling = first + t_ap
    crossing = run["tank"][np.argmin(abs(run["tank"] - sampling))]
    ref_delay = (crossing - sampling) - PRESET_ERROR

    edge = run["div"][0]
    target = first + ref_delay + REF_PERIOD * np.ceil((edge - first - ref_delay) / REF_PERIOD)
    release = RELEASE_AT + (target - edge)
    falls = run["tank_fall"]
    release = falls[np.argmin(abs(falls - release))]
    return ref_delay, release, first + ref_delay + REF_PERIOD / 2


def main():
    context = sim.Context()
    t_ap = aperture(context)
    band, vtune, kvco, run = preset(context)
    ref_delay, release, fll_on = timing(context, run, t_ap)
    f_open = run["f"]

    body = deck(context, band, vtune, ref_delay, release, LOOP_RUN, True, fll_on)
    devices = netlist.flatten(f'.include "{context.netlist}"\n{body}', base_dir=context.folder)
    nodes = sorted({node for device in devices for node in device[1:]} - {"0", "gnd"} | set(MEASURED))
    waves = sim.run(context, "loop", body, saves=[f"v({node})" for node in nodes] + ["i(vdd)"], minutes=80)
    t = waves["time"]
    edges = measure.crossings(t, waves["v(xpll.refck)"], context.vdd / 2, "rise")
    edges = edges[edges + t_ap + REF_PERIOD / N < t[-1]]
    diff = waves["v(xpll.vcop)"] - waves["v(xpll.vcon)"]
    errors = measure.phase_errors(t, diff, edges, t_ap)

    last10 = errors[-10:]
    window = (edges[-21], edges[-1])
    pulses = sum(len(measure.crossings_in(t, waves[name], context.vdd / 2, "rise", *window))
                 for name in ("v(up)", "v(dn)"))
    settled = (t >= window[0]) & (t <= window[1])
    power = -np.trapezoid(waves["i(vdd)"][settled], t[settled]) / (window[1] - window[0]) * context.vdd
    out = waves["v(outp)"][settled] - waves["v(outn)"][settled]
    worst = measure.stress(devices, waves)

    sim.figure("residual_ps", max(abs(last10)) * 1e12)
    sim.figure("pfd_pulses", pulses)
    sim.figure("power_mw", power * 1e3)
    sim.figure("out_swing_mv", (out.max() - out.min()) * 1e3)
    sim.figure("stress_v", worst[0])
    sim.figure("t_ap_ps", t_ap * 1e12)
    sim.figure("band", band)
    sim.figure("vtune_preset_v", vtune)
    sim.figure("kvco_mhz_per_v", kvco / 1e6)
    sim.figure("f_open_ghz", f_open / 1e9)
    sim.figure("preset_error_ps", errors[0] * 1e12)
    sim.figure("loop_seconds", waves["_seconds"])
    print(f"phase error by cycle (ps): {' '.join(f'{e * 1e12:.1f}' for e in errors)}", file=sys.stderr)
    print(f"stress at {worst[1]} ({worst[2]})", file=sys.stderr)
    (context.folder / "loop.raw").unlink()


if __name__ == "__main__":
    sim.bench("loop", main)
