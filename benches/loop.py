"""Whole PLL from its lock state with a preset phase error (loop bench)."""

import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from kettle import lockpoint, measure, pll, sim
from kettle.lpf import fit_filter
from kettle.stimulus import ADC_LOAD, REF_PERIOD, reference
from kettle.wholeloop import (PLL_LOADS, PRESET_ERROR, WINDOW_SHUT, amplitude_hold, pfd_pulses, report,
                             sampler_aperture, saved_nodes, start_at)
from model import loop
from model.params import LoopParams

N = 32
F_TARGET = N / REF_PERIOD
STEP = 5e-12
KICK_AT = 1e-9
REF_START = 42e-9
RELEASE_AT = 44e-9
LEAN_RUN = 70e-9
LEAN_FROM = 50e-9
TAIL_LIMIT = 2e-12
MODEL_CYCLES = 400
OPEN_MINUTES = 30             # an open-loop run took up to 7.7 minutes in 9cd1656's whole run; this only catches a hang
SETTLING_MINUTES = 196        # three times the 65.1 minutes of the settling run at ss in the whole run of 972c109
PARALLEL_RUNS = 2            # ngspice runs at once: the open-loop pair, the walk and the plateau walk, then the
                             # check run beside the settling run
START_TOLERANCE = 1e-3
CHECK_CYCLES = 10
LAST_CYCLES = 10
SILENT_CYCLES = 20
# The lock point: the band of the logic's cold start on this corner's committed model, and the VTUNE at which
# the real VCO with its loads runs at N x 122.5 MHz in that band, found by the secant method from the
# model's VTUNE +/- START_SPAN (two open-loop runs at once). The band never moves: a band that cannot
# reach N x 122.5 MHz inside VTUNE_RANGE fails the bench (R4-4, R5-4).
START_SPAN = 0.05
VTUNE_RANGE = (0.35, 1.35)   # the pumps' range, as the model's vtune_min and vtune_max
SECANT_RUNS = 4
T_AP_DRIFT = 0.5e-12          # the corner model's t_ap against this run's
LEAN_LEFT_OUT = ("xpfd", "xcp")
TANK_SOURCE = 10.0           # ohm, behavioural tank
DIVIDER_EDGE = 50e-12        # 10-90 % of the behavioural DIVCK
HALF_EDGE = 30e-12           # 10-90 % of the behavioural divide-by-2 output, which times the SSPD's pump window
HALF_SOURCE = 1e3            # ohm, the divide-by-2 output stage
DIVIDER_SOURCE = 1e3         # ohm, the last divider stage's output
VARACTOR_LOAD = 12.1         # um, side of a 0.3 pF MIM standing for the varactor channels on VTUNE
MEASURED = ("xpll.refck", "xpll.vcop", "xpll.vcon", "xpll.vtune", "xpll.vctrl", "xpll.xlpf.nc1", "up", "dn",
            "outp", "outn")


figure = sim.shared_figure
note = sim.note


# START STATE

def lean_pll(context):
    """ks_pll without the PFD and its pump, which do not load the tank: the open-loop runs use it. Its VCO
    has SSEN high, as in the closed decks, so that the tank grows from its kick the same way in both (the
    amplitude loop in lock holds the tail gate where amplitude_hold leaves it) while the SSPD's pump is off."""
    lines = (context.root / "cells" / "ks_pll.spice").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(LEAN_LEFT_OUT)]
    vco = [index for index, line in enumerate(kept) if line.lower().startswith("xvco ")]
    if len(vco) != 1 or " SSEN " not in kept[vco[0]]:
        raise measure.MeasureError("ks_pll: no single xvco line with SSEN")
    kept[vco[0]] = kept[vco[0]].replace(" SSEN ", " VDD ")
    return "\n".join(kept).replace("ks_pll ", "ks_pll_lean ").replace("ks_pll\n", "ks_pll_lean\n") + "\n"


def pll_deck(context, band, vtune, ref_delay, release, stop, closed):
    """The PLL with its controls held as the sequencer leaves them at hand-over; open loop, the lean PLL.

    DIVRST holds the dividers and clears the PFD's flops until RELEASE.
    """
    on = "{vdd}" if closed else "0"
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
vfllen fllen 0 {on}
vdzsel dzsel 0 {{vdd}}
vdivrst divrst 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)
xpll refin outp outn cklog divck tap16 up dn b0 b1 b2 b3 preset ssen fllen dzsel divrst vdd 0 {name}

* LOADS
{PLL_LOADS}
{ties}
* START: TANK AT ITS COMMON MODE WITH A SMALL KICK, FILTER AT ITS LOCK VOLTAGE
ikick xpll.vcop xpll.vcon pulse(0 1m {KICK_AT:.3e} 10p 10p 10p 1)
{start_at(dict.fromkeys(("xpll.vctrl", "xpll.xlpf.nc1", "xpll.vtune"), vtune) | WINDOW_SHUT)}
{amplitude_hold(context)}
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
"""


OPEN_GUESS = {}     # the DC start of the last open-loop run at each corner: the next one starts from it
TANK = ("v(xpll.vcop)", "v(xpll.vcon)")


def open_loop(context, band, vtune):
    """The lean PLL with both pumps off: frequency, amplitude, tank crossings, REFCK and DIVCK edges."""
    body = pll_deck(context, band, vtune, 0.0, RELEASE_AT, LEAN_RUN, False)
    devices, saves = saved_nodes(context, body, ("xpll.vcop", "xpll.vcon", "xpll.refck", "divck"))
    name = f"open_b{band}_{vtune:.4f}"
    if not OPEN_GUESS.get(context.corner):
        OPEN_GUESS[context.corner] = sim.dc_start(context, f"{name}_dc", body, saves)
    waves = sim.run(context, name, body, saves=saves, klu=True, minutes=OPEN_MINUTES,
                    guess=OPEN_GUESS[context.corner])
    OPEN_GUESS[context.corner] = sim.dc_guess(waves, TANK) or OPEN_GUESS.get(context.corner)
    t = waves["time"]
    diff = waves["v(xpll.vcop)"] - waves["v(xpll.vcon)"]
    settled = t >= LEAN_FROM
    common = (waves["v(xpll.vcop)"] + waves["v(xpll.vcon)"])[settled] / 2
    return {"vtune": vtune,
            "f": measure.frequency(t, diff, start=LEAN_FROM, stop=LEAN_RUN, level=0.0),
            "amplitude": (diff[settled].max() - diff[settled].min()) / 2,
            "common": float(common.mean()),
            "tank": measure.crossings(t, diff, 0.0, "rise"),
            "tank_fall": measure.crossings(t, diff, 0.0, "fall"),
            "ref": measure.crossings(t, waves["v(xpll.refck)"], context.vdd / 2, "rise"),
            "div": measure.crossings(t, waves["v(divck)"], context.vdd / 2, "rise"),
            "stress": measure.stress(devices, waves)}


def lock_start(context, pool, point):
    """VTUNE at which the open VCO runs at N times the reference in the cold start's band (POINT, a
    kettle.lockpoint.LockPoint), by the secant method from the model's VTUNE; the first pair of runs goes
    to POOL at once. The band never moves.

    Returns the band, the VTUNE, every open-loop run made in the band (the behavioural VCO is fitted to
    them), the last one at the returned VTUNE, and the worst stress of all the runs.
    """
    band, centre = point.band, point.vtune
    pair = (centre - START_SPAN, centre + START_SPAN)
    body = pll_deck(context, band, pair[0], 0.0, RELEASE_AT, LEAN_RUN, False)
    _, saves = saved_nodes(context, body, ("xpll.vcop", "xpll.vcon", "xpll.refck", "divck"))
    OPEN_GUESS[context.corner] = sim.dc_start(context, f"open_b{band}_{pair[0]:.4f}_dc", body, saves)
    runs = list(pool.map(lambda v: open_loop(context, band, v), pair))
    worst = max((run["stress"] for run in runs), key=lambda item: item[0])
    for _ in range(SECANT_RUNS):
        kvco = (runs[-1]["f"] - runs[-2]["f"]) / (runs[-1]["vtune"] - runs[-2]["vtune"])
        if not kvco > 0:
            raise measure.MeasureError(f"band {band} (the cold start's): the open VCO runs at "
                                       f"{runs[-2]['f'] / 1e9:.5f} and {runs[-1]['f'] / 1e9:.5f} GHz at "
                                       f"{runs[-2]['vtune']:.4f} and {runs[-1]['vtune']:.4f} V, no rising slope")
        vtune = runs[-1]["vtune"] + (F_TARGET - runs[-1]["f"]) / kvco
        if not VTUNE_RANGE[0] <= vtune <= VTUNE_RANGE[1]:
            raise measure.MeasureError(f"band {band}, the cold start's, cannot reach {F_TARGET / 1e9:.4f} GHz inside "
                                       f"VTUNE {VTUNE_RANGE[0]}-{VTUNE_RANGE[1]} V: the secant points at {vtune:.3f} V "
                                       f"({runs[-1]['f'] / 1e9:.5f} GHz at {runs[-1]['vtune']:.4f} V); the model "
                                       f"put it at {centre:.4f} V")
        runs.append(open_loop(context, band, vtune))
        worst = max(worst, runs[-1]["stress"], key=lambda item: item[0])
        if abs(runs[-1]["f"] - F_TARGET) < 1e6:
            return band, vtune, runs, worst
    raise sim.SimulationError(f"VTUNE search in band {band} did not converge in {SECANT_RUNS} runs")


def timing(run, t_ap):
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
    return ref_delay, release


# SETTLING RUN: BEHAVIOURAL VCO AND DIVIDERS AROUND THE TRANSISTOR LOOP

def lean_law(runs):
    """f(VTUNE) of the lock band fitted to the open-loop runs, at most a parabola."""
    points = sorted((run["vtune"], run["f"]) for run in runs)
    return np.polyfit([v for v, _ in points], [f for _, f in points], min(2, len(points) - 1))


def lock_of(law, near):
    """The VTUNE nearest NEAR at which LAW gives exactly N times the reference."""
    roots = np.roots(law - np.eye(1, len(law), len(law) - 1)[0] * F_TARGET)
    roots = roots[np.isreal(roots)].real
    if not len(roots):
        raise measure.MeasureError("the fitted tuning law never reaches N times the reference")
    return float(roots[np.argmin(abs(roots - near))])


def settling_deck(context, law, at_lock, vtune, t_ap, stop):
    """Reference buffer, SSPD, PFD, pumps, filter and bias on transistors; the VCO and the dividers
    as sources fitted at this corner (f(VTUNE) from LAW, amplitude and common mode from AT_LOCK).

    The VCO's phase (in cycles, less f0 t) integrates f(VTUNE) - f0 on a capacitor. The tank drives
    its loads through a small resistance, so that their capacitance does not shift its phase: the
    real tank absorbs it into its resonance, and the fit already holds it. DIVCK rises once every N
    tank cycles, at the REFCK edge when the phase error is zero.
    """
    vtune = lock_of(law, vtune)
    f0 = F_TARGET
    amplitude, common = at_lock["amplitude"], at_lock["common"]
    clamped = "min(max(v(vtune),0.35),1.35)"
    horner = f"({law[0]:.9e})"
    for coefficient in law[1:]:
        horner = f"({horner}*{clamped} + ({coefficient:.9e}))"

    first = at_lock["ref"][0]
    release = first - REF_PERIOD / 4
    crossing = first + t_ap + PRESET_ERROR
    start = np.floor(f0 * crossing)
    offset = f0 * crossing - start
    tank = f"sin({2 * np.pi:.12f}*({f0:.9e}*time + v(phase) - {offset:.9f}))"
    divider = f"sin({2 * np.pi:.12f}*({f0:.9e}*time + v(phase) - {start + offset - f0 * t_ap:.9f})/{N})"
    slope = 2.2 / (2 * np.pi * f0 / N * DIVIDER_EDGE)
    half = f"sin({np.pi:.12f}*({f0:.9e}*time + v(phase) - {offset:.9f}))"
    half_slope = 2.2 / (np.pi * f0 * HALF_EDGE)
    vdd = context.vdd
    return f"""{context.include('ks_sspd')}
vdd vdd 0 {{vdd}}
{reference(0.0, start=REF_START)}
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate, as in the PLL
Clog_ck cklog 0 5f $ logic clock input, estimate

* CONTROLS
vpreset preset 0 0
vssen ssen 0 {{vdd}}
vfllen fllen 0 {{vdd}}
vdzsel dzsel 0 {{vdd}}
vdivrst divrst 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0) $ clears the PFD, DIVCK low

* LOOP ON TRANSISTORS
xsspd vcop vcon refck q2 ssen ibss vctrl vdd 0 ks_sspd
xpfd refck divck dzsel divrst up upb dn dnb vdd 0 ks_pfd
xcp up upb dn dnb fllen ibcp vctrl vdd 0 ks_cp
Cw_divck divck 0 20f $ wire estimate, as in the PLL
Clog_up up 0 3f $ lock detector input, estimate
Clog_dn dn 0 3f $ lock detector input, estimate
xlpf vctrl vtune preset vdd 0 ks_lpf
Cw_vtune vtune 0 20f $ wire estimate, as in the PLL
XCVAR vtune 0 sky130_fd_pr__cap_mim_m3_1 w={VARACTOR_LOAD} l={VARACTOR_LOAD} $ the varactor channels, 0.3 pF
xout vcop vcon outp outn ibout vdd 0 ks_outbuf
{ADC_LOAD}
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
XMVCO ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ the VCO tail's mirror input

* BEHAVIOURAL VCO, FITTED AT THIS CORNER
bfrequency 0 phase i = 1e-9*({horner} - {f0:.9e})
cphase phase 0 1e-9
rphase phase 0 1e9 $ DC path that source stepping does not scale; leaks 1e-6 of the phase over 1 us
btankp tankp 0 v = {common:.5f} + {amplitude / 2:.5f}*{tank}
btankn tankn 0 v = {common:.5f} - {amplitude / 2:.5f}*{tank}
rtankp tankp vcop {TANK_SOURCE}
rtankn tankn vcon {TANK_SOURCE}
Cw_vcop vcop 0 20f $ wire estimate, as in the PLL
Cw_vcon vcon 0 20f $ wire estimate, as in the PLL

* BEHAVIOURAL DIVIDERS
bdivider divider 0 v = {vdd / 2:.4f}*(1 + tanh({slope:.3f}*{divider}))
rdivider divider divck {DIVIDER_SOURCE} $ the last divider stage's output resistance
bhalf half 0 v = {vdd / 2:.4f}*(1 + tanh({half_slope:.3f}*{half}))
rhalf half q2 {HALF_SOURCE} $ the divide-by-2 output stage
Cdiv16_in q2 0 6.4f $ ks_div16's input

{start_at(dict.fromkeys(("vctrl", "xlpf.nc1", "vtune"), vtune) | {"phase": 0.0})}
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
""", vtune


# MEASUREMENT

def phase_errors(context, waves, t_ap, tank=("v(xpll.vcop)", "v(xpll.vcon)"), refck="v(xpll.refck)"):
    t = waves["time"]
    edges = measure.crossings(t, waves[refck], context.vdd / 2, "rise")
    edges = edges[edges + t_ap + REF_PERIOD / N < t[-1]]
    diff = waves[tank[0]] - waves[tank[1]]
    return edges, measure.phase_errors(t, diff, edges, t_ap), diff


def check_start(waves, nodes, vtune):
    """The filter at the VTUNE that .ic set, when the transient starts.

    The operating point of the whole deck needs ngspice's source stepping at some corners, and there
    the .ic values are not always held (at ff with the SPARSE solver the filter started at half of it).
    """
    for node in nodes:
        start = float(np.real(waves[node][0]))
        if abs(start - vtune) > START_TOLERANCE:
            raise measure.MeasureError(f"{node} starts at {start:.4f} V, not at the {vtune:.4f} V set by .ic")


# MODEL

def committed_model(context, t_ap):
    """The corner's committed model (model/corners, written by `make model-fit` from a model bench run),
    checked against this run's t_ap."""
    path = context.root / "model" / "corners" / f"{context.corner}.json"
    if not path.exists():
        raise measure.MeasureError(f"no fitted model at {context.corner}: run `make model-fit`")
    corner = LoopParams.from_json(path)
    if abs(corner.t_ap_s - t_ap) > T_AP_DRIFT:
        raise measure.MeasureError(f"the corner model's t_ap {corner.t_ap_s * 1e12:.3f} ps is not this run's "
                                   f"{t_ap * 1e12:.3f} ps: model/corners/{context.corner}.json is stale, "
                                   "run the model bench and `make model-fit`")
    return corner


def pump_state(context):
    """The amplitude loop's settled state that the walk decks hold until pll.HOLD_UNTIL: the sspd bench's
    at the cold start's point (kettle.pll.SAMPLE_STATE, which its nominal run checks), as the open-loop
    and check decks take it (amplitude_hold)."""
    if context.corner not in pll.SAMPLE_STATE:
        raise measure.MeasureError(f"no settled amplitude-loop state at {context.corner} in kettle.pll")
    pll.STATES[(str(context.folder), context.corner)] = dict(pll.SAMPLE_STATE[context.corner])


def pump_lock(context, band, vtune):
    """The sspd bench's tank on the samples' deck at BAND and VTUNE, the pump off: its frequency, rising
    crossings and reference buffer delay, where the walks place their reference. Returns the Run too."""
    run = pll.Run(context, stand_ins=True)
    (f_vco,), rising, buffer_delay = pll.lean(run, f"pump_lock_b{band}_{vtune:.4f}", band, [vtune],
                                              skip=pll.SETTLED_CYCLES, start=run.preset_start(band))
    note(f"pump walks' tank at band {band}, {vtune:.4f} V: {f_vco / 1e9:.5f} GHz")
    return run, (f_vco, rising, buffer_delay)


def pump_walk(context, band, vtune, t_ap, lock):
    """K_ss, static offset, pump window and its centre at BAND and VTUNE: the sspd bench's walk on its
    samples' deck (the PFD and the divide-by-16 as their input charge), which its nominal run holds to the
    whole deck (sample_deck_offset_ps, within 0.5 ps)."""
    run = pll.Run(context, stand_ins=True)
    result = pll.walk(run, band, vtune, t_ap, lock)
    result["stress"] = run.worst
    return result


def pump_plateau(context, band, vtune, t_ap, lock):
    """The pump's largest charge a cycle each way, over a quarter VCO period each side of the zero, on the
    samples' deck: the plateau the model holds its pump to."""
    run = pll.Run(context, stand_ins=True)
    _, _, up, down = pll.plateau_walk(run, band, vtune, t_ap, lock)
    return {"up": up, "down": down, "stress": run.worst}


def lock_params(context, corner, band, vtune, runs, values, walked, plateau):
    """The model that the settling run is judged against: the committed corner file's other parameters
    (the PFD's pump and zones, the amplitude), the lock band's tuning law from this run's open-loop runs,
    the filter from this run's AC run, and K_ss, the static offset, the pump window and centre and the
    plateau on each side from this run's walks at its own lock point (R4-10).

    Each walked value is printed beside the committed file's. The FLL takes no part in the model's settling
    (fll=False): from a 50 ps error the phase stays far inside the wide zone, which the transistor runs show
    with the PFD silent.
    """
    points = sorted((run["vtune"], run["f"]) for run in runs)
    window = walked["window"]
    fitted = {"kss_a_per_rad": walked["kss"], "static_offset_s": walked["static"], "window_s": window,
              "t_pump_s": walked["t_pump"], "sscp_up_limit_a": plateau["up"] / window,
              "sscp_dn_limit_a": plateau["down"] / window}
    committed = {"kss_a_per_rad": corner.kss(vtune, band), "static_offset_s": corner.static_offset_s,
                 "window_s": corner.window_s, "t_pump_s": corner.t_pump_s,
                 "sscp_up_limit_a": corner.sscp_up_limit_a, "sscp_dn_limit_a": corner.sscp_dn_limit_a}
    scales = {"kss_a_per_rad": (1e6, "kss_ua_per_rad", "uA/rad"), "static_offset_s": (1e12, "static_offset_ps", "ps"),
              "window_s": (1e12, "window_ps", "ps"), "t_pump_s": (1e12, "t_pump_ps", "ps"),
              "sscp_up_limit_a": (1e6, "plateau_up_ua", "uA"), "sscp_dn_limit_a": (1e6, "plateau_down_ua", "uA")}
    for key, (scale, name, unit) in scales.items():
        figure(name, fitted[key] * scale)
        if committed[key] is None:
            note(f"{name}: {fitted[key] * scale:.4g} {unit} walked here; model/corners/{context.corner}.json "
                 "has none (the sine law on that side)")
        else:
            figure(f"committed_{name}", committed[key] * scale)
            note(f"{name}: {fitted[key] * scale:.4g} {unit} walked here, {committed[key] * scale:.4g} {unit} in "
                 f"model/corners/{context.corner}.json (at band {corner.kss_band})")
    figure("kss_r_mv_per_rad", walked["kss"] * values["r"] * 1e3)
    figure("plateau_asymmetry_pct", abs(plateau["up"] - plateau["down"]) / max(plateau["up"], plateau["down"]) * 100)
    fitted["kss_a_per_rad"] = {vtune: walked["kss"]}
    return replace(corner, bands={band: points}, kss_band=band, vdd=context.vdd,
                   generated_by=f"{corner.generated_by}; lock band, filter, K_ss, static offset, pump window "
                                f"and plateaus from the loop bench at {context.corner}", **fitted, **values)


def model_transient(params, band, vtune):
    """Reference cycles until the model's own transient (no static offset) has stayed below TAIL_LIMIT
    for the last 10 cycles, and that transient's largest value over those 10 cycles."""
    errors = loop.settle(params, band, vtune, PRESET_ERROR, MODEL_CYCLES, static=False, f_ref=1 / REF_PERIOD,
                         fll=False)
    above = np.flatnonzero(abs(errors) >= TAIL_LIMIT)
    cycles = (above[-1] + 1 if len(above) else 0) + LAST_CYCLES
    if cycles > MODEL_CYCLES - LAST_CYCLES:
        raise measure.MeasureError(f"the model's transient is still above {TAIL_LIMIT * 1e12:.0f} ps after "
                                   f"{MODEL_CYCLES} cycles")
    return cycles, float(max(abs(errors[cycles - LAST_CYCLES:cycles])))


# RUNS

def settling(context, law, at_lock, vtune, t_ap, cycles, worst):
    """The settling run: preset_error_ps, residual_ps and pfd_pulses, and the phase errors."""
    stop = at_lock["ref"][0] + (cycles - 1) * REF_PERIOD + t_ap + REF_PERIOD / 2
    body, vtune = settling_deck(context, law, at_lock, vtune, t_ap, stop)
    devices, saves = saved_nodes(context, body, ("refck", "vcop", "vcon", "vtune", "vctrl", "xlpf.nc1", "up", "dn",
                                                 "phase", "divck"))
    waves = sim.run(context, "settling", body, saves=saves, minutes=SETTLING_MINUTES, klu=True)
    note(f"settling run: behavioural VCO and dividers, from VTUNE {vtune:.4f} V, {waves['_seconds']:.0f} s")
    check_start(waves, ("v(vctrl)", "v(xlpf.nc1)", "v(vtune)"), vtune)
    edges, errors, _ = phase_errors(context, waves, t_ap, ("v(vcop)", "v(vcon)"), "v(refck)")
    report("settling run", errors)
    figure("preset_error_ps", errors[0] * 1e12)
    figure("residual_ps", max(abs(errors[-LAST_CYCLES:])) * 1e12)
    figure("pfd_pulses", pfd_pulses(context, waves, edges[-SILENT_CYCLES - 1], edges[-1]))
    figure("settling_seconds", waves["_seconds"])
    worst = max(worst, measure.stress(devices, waves), key=lambda item: item[0])
    return errors, worst


def check(context, band, vtune, at_lock, kvco, t_ap, worst):
    """Ten reference cycles on transistors from lock: the count, the PFD, the correction, power and output."""
    ref_delay, release = timing(at_lock, t_ap)
    stop = at_lock["ref"][0] + ref_delay + CHECK_CYCLES * REF_PERIOD + t_ap + 0.5e-9
    body = pll_deck(context, band, vtune, ref_delay, release, stop, True)
    devices, saves = saved_nodes(context, body, MEASURED)
    guess = sim.dc_start(context, "check_dc", body, saves)
    waves = sim.run(context, "check", body, saves=saves + ["i(vdd)"], minutes=60, klu=True, guess=guess)
    note(f"check run: whole PLL on transistors, {waves['_seconds']:.0f} s")
    check_start(waves, ("v(xpll.vctrl)", "v(xpll.xlpf.nc1)", "v(xpll.vtune)"), vtune)
    pump = float(np.real(waves["v(xpll.xsspd.pump)"][0]))
    if pump > context.vdd / 2:
        raise measure.MeasureError(f"the SSPD pump window starts open (PUMP {pump:.3f} V): WINDOW_SHUT no "
                                   "longer names ks_pulser's flop B output")
    t = waves["time"]
    edges, errors, diff = phase_errors(context, waves, t_ap)
    report("check run", errors)
    figure("check_preset_error_ps", errors[0] * 1e12)

    counts = measure.cycle_counts(t, diff, edges + t_ap)
    figure("check_slips", int(np.count_nonzero(counts != N)))
    figure("check_pfd_pulses", pfd_pulses(context, waves, edges[0], edges[-1]))

    held = measure.values_at(t, waves["v(xpll.xlpf.nc1)"], edges[[0, -1]])
    figure("check_correction", np.sign(held[1] - held[0]) * np.sign(kvco) * np.sign(np.mean(errors)))
    figure("check_error_change_ps", (abs(errors[0]) - abs(errors[-1])) * 1e12)

    window = (edges[0], edges[-1])
    inside = (t >= window[0]) & (t <= window[1])
    power = -np.trapezoid(waves["i(vdd)"][inside], t[inside]) / (window[1] - window[0]) * context.vdd
    figure("power_mw", power * 1e3)
    out = waves["v(outp)"][inside] - waves["v(outn)"][inside]
    figure("out_swing_mv", (out.max() - out.min()) * 1e3)
    figure("check_seconds", waves["_seconds"])
    for edge in edges:
        at = np.searchsorted(t, edge)
        note(f"check run at REFCK {edge * 1e9:.2f} ns: vtune {waves['v(xpll.vtune)'][at]:.4f} V, "
             f"vctrl {waves['v(xpll.vctrl)'][at]:.4f} V")
    worst = max(worst, measure.stress(devices, waves), key=lambda item: item[0])
    return worst


def main():
    """Two runs at a time: the open-loop pair; the filter's AC run beside the pump walks' lock run; the walk
    beside the plateau walk; then the check run beside the settling run, whose length the model built from
    the walks sets."""
    context = sim.Context()
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        aperture_job = pool.submit(sampler_aperture, context)
        point = lockpoint.of_context(context)
        note(f"lock point: {point.describe()}")
        figure("cold_start_band", point.band)
        figure("cold_start_vtune_v", point.vtune)
        band, vtune, runs, worst = lock_start(context, pool, point)
        t_ap, aperture_stress = aperture_job.result()
        worst = max(worst, aperture_stress, key=lambda item: item[0])
        law = lean_law(runs)
        at_lock = runs[-1]
        figure("t_ap_ps", t_ap * 1e12)
        if not 0 < t_ap < REF_PERIOD / 4:
            raise measure.MeasureError(f"t_ap of {t_ap * 1e12:.0f} ps is not a delay within the first quarter of the "
                                       "reference period, so no phase error can be measured against it")
        figure("band", band)
        figure("vtune_preset_v", vtune)
        figure("f_open_ghz", at_lock["f"] / 1e9)
        note(f"lock point: cold start band {point.band} at {point.vtune:.4f} V (model); this bench locks band "
             f"{band} at {vtune:.4f} V (open-loop runs, {at_lock['f'] / 1e9:.5f} GHz)")
        corner = committed_model(context, t_ap)
        kvco = np.polyval(np.polyder(law), vtune)

        # the pump walked at this lock point, on the samples' deck
        pump_state(context)
        filter_job = pool.submit(fit_filter, context, vtune)
        _, lock = pump_lock(context, band, vtune)
        walk_job = pool.submit(pump_walk, context, band, vtune, t_ap, lock)
        plateau_job = pool.submit(pump_plateau, context, band, vtune, t_ap, lock)
        values, _ = filter_job.result()
        walked, plateau = walk_job.result(), plateau_job.result()
        worst = max(worst, walked["stress"], plateau["stress"], key=lambda item: item[0])
        note(f"pump walks done ({time.monotonic() - began:.0f} s)")
        params = lock_params(context, corner, band, vtune, runs, values, walked, plateau)
        cycles, tail = model_transient(params, band, vtune)
        figure("tail_ps", tail * 1e12)
        figure("settling_cycles", cycles)

        check_job = pool.submit(check, context, band, vtune, at_lock, kvco, t_ap, worst)
        errors, worst = pool.submit(settling, context, law, at_lock, vtune, t_ap, cycles, worst).result()
        model = loop.settle(params, band, lock_of(law, vtune), errors[0], len(errors), f_ref=1 / REF_PERIOD,
                            fll=False)
        report("model", model)
        figure("model_error_pct", max(abs(errors - model)) / abs(errors[0]) * 100)
        worst = max(worst, check_job.result(), key=lambda item: item[0])
    figure("stress_v", worst[0])
    note(f"stress at {worst[1]} ({worst[2]}) t={worst[3]:.4g}")
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"loop bench: {time.monotonic() - began:.0f} s, ngspice and the logic "
         f"{(spent.ru_utime + spent.ru_stime) / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    sim.bench("loop", main)
