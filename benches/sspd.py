"""Sub-sampling phase detector on the real tank: phase walk, on-resistance and closed-loop spur (sspd bench).

Runs, in order: t_ap (kettle.aperture, nominal); lean open-loop runs of the tank with the sampler running
(the VCO frequency at the lock VTUNE, whose 1/N is the reference, and Kvco); the phase walk (VCO open
loop at the lock VTUNE, the pump's output held there by a source, the reference a few ps a cycle short
of N VCO periods so that the phase error walks across zero); the switch's on-resistance over the input
swing seen in the walk; a closed sub-sampling loop from lock for the reference spur. A mismatch sample
runs the aperture, one lean run and the walk.
"""

import sys
from math import pi

import numpy as np

from kettle import measure, netlist, sim
from kettle.aperture import aperture
from kettle.stimulus import ADC_LOAD, REF_PERIOD, reference

N = 32
STEP = 5e-12                # 50 steps a VCO cycle
KICK_AT = 0.5e-9
START = 8e-9                # first reference edge; the tank settles within 4 ns of the kick
BANDS = {"tt": 7, "ss": 7, "ff": 7}
F_RANGE = (3.84e9, 4.0e9)
VTUNE = 0.9                 # lock VTUNE: the reference is 1/N of the VCO there
VTUNE_KVCO = 1.0            # second lean point, for Kvco
LEAN_CYCLES = 3             # reference cycles in a lean run; frequency over the last two
WALK_STEP = 2e-12           # phase walk a reference cycle at the start; the open VCO drifts, so it grows
WALK_START = -25e-12        # phase error aimed at for the first counted cycle
WALK_SKIP = 1               # reference cycles left out at the start
WALK_CYCLES = 32            # counted cycles
KSS_SPAN = 12e-12           # K_ss fitted within this distance of the zero
QUARTER = 64e-12            # a quarter VCO period: beyond it the charge turns back
LOOP_SETTLE = 50e-9         # closed loop: time from the first reference edge to the record
LOOP_RECORD = 8             # reference periods in the spur record
RON_CURRENT = 10e-6
TANK_PROBES = ("v(vcop)", "v(vcon)", "v(refck)")


def tank(context, band, vtune_line, vctrl_line, ssen, ref_delay=0.0, ref_period=REF_PERIOD, extra=""):
    """VCO, coil and every real load of the tank, with the SSPD, from a started tank and a reference."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else '0'}" for bit in range(4))
    return f"""{context.include('ks_sspd')}
vdd vdd 0 {{vdd}}
{reference(ref_delay, start=START, period=ref_period)}
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate, as in the PLL
Clog_ck cklog 0 5f $ logic clock input, estimate
xpfd refck divck 0 0 up upb dn dnb vdd 0 ks_pfd
Clog_up up 0 3f $ lock detector input, estimate
Clog_dn dn 0 3f $ lock detector input, estimate
* CONTROLS
{bits}
vssen ssen 0 {ssen}
{vtune_line}
{vctrl_line}
* OSCILLATOR AND ITS LOADS
xvco vcop vcon vtune b0 b1 b2 b3 ibvco vdd 0 ks_vco
xcoil vcop vcon 0 ks_coil
Cw_vcop vcop 0 20f $ wire estimate
Cw_vcon vcon 0 20f $ wire estimate
vdds vdds 0 {{vdd}} $ the SSPD's own supply, for its power
xsspd vcop vcon refck ssen ibss vctrl vdds 0 ks_sspd
xdiv2 vcop vcon 0 q2 q2b vdd 0 ks_div2
xdiv16 q2 0 divck tap16 vdd 0 ks_div16
Cw_divck divck 0 20f $ wire estimate
Clog_tap tap16 0 5f $ logic counter input, estimate
xout vcop vcon outp outn ibout vdd 0 ks_outbuf
{ADC_LOAD}
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
{extra}
* START: TANK AT ITS COMMON MODE WITH A SMALL KICK
ikick vcop vcon pulse(0 1m {KICK_AT:.3e} 10p 10p 10p 1)
"""


CP_MIRROR = "xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the FLL pump's mirror input"


def held(vtune):
    """VTUNE from a source, and the pump's output held at the same voltage by the ammeter."""
    return f"vtune vtune 0 {vtune:.5f}", f"vctrl vctrl 0 {vtune:.5f} $ ammeter, holds the pump's output"


def tank_phase(t, diff, at):
    """Tank rising crossings and the one nearest AT."""
    rising = measure.crossings(t, diff, 0.0, "rise")
    return rising, rising[np.argmin(abs(rising - at))]


class Run:
    """Runs the decks, saving only what the figures and the stress check read, and keeps the worst stress."""

    def __init__(self, context):
        self.context = context
        self.worst = (0.0, "", "", 0.0)
        self.seconds = {}

    def sim(self, name, body, probes=(), **options):
        context = self.context
        text = f'.include "{context.netlist}"\n{context.include("ks_sspd")}\n{body}'
        devices = netlist.flatten(text, None, context.folder)
        nodes = sorted({node for device in devices for node in device[1:]} - {"0"})
        vectors = [f"v({node})" for node in nodes] + list(probes)
        saves = "\n".join(".save " + " ".join(vectors[i:i + 16]) for i in range(0, len(vectors), 16))
        result = sim.run(context, name, f"{body}\n{saves}\n", saves=("all",), **options)
        for waves in result if isinstance(result, list) else [result]:
            self.worst = max(self.worst, measure.stress(devices, waves), key=lambda item: item[0])
            self.seconds[name] = self.seconds.get(name, 0.0) + waves["_seconds"]
        return result


def lean(run, band, points):
    """Open tank with the sampler running at each VTUNE: frequency over whole reference cycles, tank
    crossings and the reference buffer's delay."""
    context = run.context
    sweep = [[f"alter vtune dc={v}", f"alter vctrl dc={v}"] for v in points]
    stop = START + LEAN_CYCLES * REF_PERIOD + 1e-9
    body = tank(context, band, *held(points[0]), "0", extra=CP_MIRROR) + f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    results = []
    for waves in run.sim(f"lean_b{band}", body, TANK_PROBES, sweep=sweep):
        t, diff = waves["time"], waves["v(vcop)"] - waves["v(vcon)"]
        edges = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
        if len(edges) < LEAN_CYCLES:
            raise measure.MeasureError(f"lean run: {len(edges)} reference edges")
        rising = measure.crossings(t, diff, 0.0, "rise")
        frequency = measure.frequency(t, diff, start=edges[0] + REF_PERIOD - 0.2e-9,
                                      stop=edges[0] + LEAN_CYCLES * REF_PERIOD, level=0.0)
        # the source's first full rise comes one period after START
        results.append((frequency, rising, edges[0] - START - REF_PERIOD))
    return results


def preset(run, with_kvco):
    """Band whose VCO at the lock VTUNE lies in the output range; Kvco from a second VTUNE if asked."""
    band = BANDS.get(run.context.corner, 7)
    points = [VTUNE, VTUNE_KVCO] if with_kvco else [VTUNE]
    for _ in range(3):
        results = lean(run, band, points)
        f_vco = results[0][0]
        if F_RANGE[0] <= f_vco <= F_RANGE[1]:
            break
        band += 1 if f_vco > F_RANGE[1] else -1
    else:
        raise sim.SimulationError(f"no band puts the VCO inside {F_RANGE} at VTUNE {VTUNE} V")
    kvco = (results[1][0] - f_vco) / (VTUNE_KVCO - VTUNE) if with_kvco else 0.0
    return band, kvco, results[0]


def reference_delay(rising, f_vco, buffer_delay, t_ap, period, cycle, error):
    """Delay of the reference source putting the given phase error at REFCK edge number CYCLE (from 0).

    The open tank keeps its phase from the lean run at the same VTUNE: crossings past that run's end
    are extended at its measured frequency.
    """
    instant = START + (cycle + 1) * period + buffer_delay + t_ap
    last = rising[-1]
    crossing = last + np.ceil((instant - last) * f_vco) / f_vco if instant > last else \
        rising[np.argmin(abs(rising - instant))]
    delay = crossing - error - instant
    return delay % (1 / f_vco)


def stable_segment(errors, charges):
    """Cycles of the walk around its first stable zero: charge rising through zero as the error rises,
    within a quarter VCO period, with no wrap of the error between them."""
    for i in range(len(errors) - 1):
        if charges[i] < 0 <= charges[i + 1] and errors[i] < errors[i + 1] and abs(errors[i]) < QUARTER:
            break
    else:
        raise measure.MeasureError("walk: the charge never rises through zero")
    first = i
    while first > 0 and errors[first - 1] < errors[first] and abs(errors[first - 1]) < QUARTER:
        first -= 1
    last = i + 1
    while last < len(errors) - 1 and errors[last + 1] > errors[last] and abs(errors[last + 1]) < QUARTER:
        last += 1
    return errors[first:last + 1], charges[first:last + 1]


def walk(run, band, vtune, t_ap, f_vco, rising, buffer_delay):
    """Pump charge per reference cycle against phase error, the VCO open loop."""
    context = run.context
    period = N / f_vco - WALK_STEP
    delay = reference_delay(rising, f_vco, buffer_delay, t_ap, period, WALK_SKIP, WALK_START)
    stop = START + delay + (WALK_SKIP + WALK_CYCLES + 1.2) * period
    body = tank(context, band, *held(vtune), "{vdd}", delay, period, extra=CP_MIRROR) + \
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    waves = run.sim("walk", body, TANK_PROBES + ("i(vctrl)", "i(vdds)", "v(xsspd.sp)"))
    t = waves["time"]
    edges = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    counted = edges[WALK_SKIP:WALK_SKIP + WALK_CYCLES + 1]
    if len(counted) < WALK_CYCLES + 1:
        raise measure.MeasureError(f"walk: {len(counted)} reference edges, need {WALK_CYCLES + 1}")
    errors = measure.phase_errors(t, waves["v(vcop)"] - waves["v(vcon)"], counted[:-1], t_ap)
    charges = []
    for start, end in zip(counted[:-1], counted[1:]):
        inside = (t >= start) & (t <= end)
        charges.append(float(np.trapezoid(waves["i(vctrl)"][inside], t[inside])))
    charges = np.array(charges)
    errors, charges = stable_segment(errors, charges)
    static = measure.static_error(errors, charges)
    near = abs(errors - static) <= KSS_SPAN
    if near.sum() < 3:
        near = np.argsort(abs(errors - static))[:3]
        print(f"walk: fewer than 3 cycles within {KSS_SPAN * 1e12:.0f} ps of the zero; K_ss from the 3 nearest",
              file=sys.stderr)
    slope = np.polyfit(errors[near], charges[near], 1)[0]
    kss = slope / np.median(np.diff(counted)) / (2 * pi * f_vco)
    # input swing at the sampler, for the on-resistance sweep
    settled = t > counted[0]
    swing = (float(np.min(waves["v(xsspd.sp)"][settled])), float(np.max(waves["v(xsspd.sp)"][settled])))
    inside = (t >= counted[0]) & (t <= counted[-1])
    power = -np.trapezoid(waves["i(vdds)"][inside], t[inside]) / (counted[-1] - counted[0]) * context.vdd
    for e, q in zip(errors, charges):
        print(f"walk: error {e * 1e12:8.2f} ps  charge {q * 1e15:8.3f} fC", file=sys.stderr)
    return errors, charges, static, kss, swing, power


def ron(run, swing):
    """On-resistance of one sampling switch while tracking, over the input swing seen in the walk."""
    low, high = swing
    body = f"""vdd vdd 0 {{vdd}}
vin in 0 pwl(0 {low:.4f} 1.5n {low:.4f} 11.5n {high:.4f})
vp pck 0 pwl(0 0 0.5n 0 0.53n {{vdd}})
xb1 pck 0 0 vdd vdd pckb sky130_fd_sc_hd__inv_1
xb2 pckb 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2
xb3 ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_2
xsw in out ck ckb vdd 0 ks_bootsw
xch out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ hold
itest out 0 {RON_CURRENT:g} $ test current out of the held side
.tran 10e-12 11.5e-9 0 10e-12
"""
    waves = run.sim("ron", body, ("v(in)", "v(out)"))
    t = waves["time"]
    tracking = t >= 1.6e-9
    values = (waves["v(in)"][tracking] - waves["v(out)"][tracking]) / RON_CURRENT
    return measure.ron_spread_pct(values), float(values.min()), float(values.max())


def loop(run, band, vtune, kvco, t_ap, f_vco, rising, buffer_delay, static):
    """Closed sub-sampling loop from lock (no frequency loop); spur from the output and from VTUNE ripple."""
    context = run.context
    period = N / f_vco
    delay = reference_delay(rising, f_vco, buffer_delay, t_ap, period, 0, static)
    stop = START + delay + LOOP_SETTLE + (LOOP_RECORD + 0.5) * period
    extra = f"""xlpf vctrl vtune 0 vdd 0 ks_lpf
Cw_vtune vtune 0 20f $ wire estimate
xcp up upb dn dnb 0 ibcp vctrl vdd 0 ks_cp
.ic v(vctrl)={vtune:.5f} v(xlpf.nc1)={vtune:.5f} v(vtune)={vtune:.5f}"""
    body = tank(context, band, "", "", "{vdd}", delay, period, extra=extra) + \
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    waves = run.sim("loop", body, TANK_PROBES + ("v(vtune)",))
    t = waves["time"]
    start = stop - (LOOP_RECORD + 0.5) * period
    f_ref = 1 / period
    output = measure.spur_dbc(t, waves["v(vcop)"] - waves["v(vcon)"], f_vco, f_ref, start=start, stop=stop)
    try:
        ripple = measure.ripple_spur_dbc(t, waves["v(vtune)"], kvco, f_ref, start=start, stop=stop)
    except measure.MeasureError as error:
        print(f"ripple: {error}", file=sys.stderr)
        ripple = -200.0
    edges = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    edges = edges[(edges > start) & (edges + t_ap < stop - 0.2e-9)]
    errors = measure.phase_errors(t, waves["v(vcop)"] - waves["v(vcon)"], edges, t_ap)
    print(f"loop: output spur {output:.1f} dBc, ripple spur {ripple:.1f} dBc, "
          f"phase error {np.mean(errors) * 1e12:.2f} ps (spread {np.ptp(errors) * 1e12:.2f})", file=sys.stderr)
    return max(output, ripple)


def main():
    context = sim.Context()
    run = Run(context)
    t_ap = aperture(context)
    print(f"t_ap {t_ap * 1e12:.2f} ps", file=sys.stderr)
    band, kvco, (f_vco, rising, buffer_delay) = preset(run, with_kvco=not context.seed)
    vtune = VTUNE
    errors, charges, static, kss, swing, power = walk(run, band, vtune, t_ap, f_vco, rising, buffer_delay)

    sim.figure("static_error_ps", measure.static_error_magnitude(errors, charges) * 1e12)
    sim.figure("static_error_signed_ps", static * 1e12)
    sim.figure("kss_ua_per_rad", kss * 1e6)
    sim.figure("t_ap_ps", t_ap * 1e12)
    if not context.seed:
        spread, low, high = ron(run, swing)
        spur = loop(run, band, vtune, kvco, t_ap, f_vco, rising, buffer_delay, static)
        sim.figure("ron_spread_pct", spread)
        sim.figure("spur_dbc", spur)
        print(f"ron {low:.0f} .. {high:.0f} ohm over {swing[0]:.3f} .. {swing[1]:.3f} V", file=sys.stderr)
    sim.figure("stress_v", run.worst[0])
    print(f"band {band}, vtune {vtune:.4f} V, kvco {kvco / 1e6:.1f} MHz/V, f_vco {f_vco / 1e9:.5f} GHz, "
          f"SSPD power {power * 1e3:.3f} mW", file=sys.stderr)
    print(f"stress at {run.worst[1]} ({run.worst[2]}) t={run.worst[3]:.4g}", file=sys.stderr)
    print("seconds: " + ", ".join(f"{name} {s:.0f}" for name, s in run.seconds.items()), file=sys.stderr)


if __name__ == "__main__":
    sim.bench("sspd", main)
