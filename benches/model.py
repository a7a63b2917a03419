"""Loop model fitted to the blocks at one corner: bandwidth, margin, jitter and lock time (model bench)."""

import json
import resource
import sys
import time
from dataclasses import replace
from math import pi

import numpy as np

from kettle import measure, pll, sim
from kettle.coldstart import cold_start
from kettle import pfd as pfd_block
from kettle.jobs import Jobs
from kettle.lockpoint import F_LOCK_REF
from kettle.lpf import FILTER_START, fit_filter
from model import loop
from model.params import LoopParams
from model.sizing import F_REFS
from kettle.stimulus import REF_PERIOD
from kettle.tank import start_state

LOCK_REFS = (F_REFS[0], F_LOCK_REF, F_REFS[1])   # lock_time_us: the worst cold start over these
F_OUT = (3.84e9, 4.00e9)
# steady levels of the bands in use, 0.05 V apart at the foot of the curve and 0.1 V apart up to where the
# loop locks: against steady curves on 0.05 V steps (bands 3, 6 and 9 at ss, tt and ff) the spline's slope
# reads within 1 % at 0.42-0.7 V and 5 % low at 0.85 V; on 0.25 V steps it read 24 % high at 0.39 V at ss
VTUNES = (0.35, 0.40, 0.45, 0.50, 0.55, 0.65, 0.75, 0.85, 0.95, 1.1, 1.35)
VTUNE_APART = 0.03            # a point this near the preset is the preset's own
SKETCH_KVCO = 150e6           # Hz/V, placeholder slope: the band search reads the preset point alone
DIVIDER_OFFSETS = 4           # cold starts, spread over one VCO period
OPEN_DRIFT = 2e-3             # warm-started tank: its two reference periods agree this well
WALK_STEP = 5e-12             # reference period this much shorter than N VCO periods: the error rises
WALK_START = -30e-12          # phase error at the first counted cycle
WALK_SKIP = 1                 # reference cycles left out at the start
WALK_CYCLES = 12              # counted cycles, -30 to +25 ps
KSS_SPAN = 20e-12             # K_ss: the slope at the zero of a fit within this distance
WALK_FASTEST = 15e-12         # a faster walk (the warm tank drifting) leaves too few points near the zero
PLATEAU_FLAT = 0.05            # a side of the walk is on the pump's plateau when its two outermost
                              # charges differ by less than this share
TUNING_PARTS = 2              # each tuning sweep split into this many ngspice sessions, run side by side


class Missing(RuntimeError):
    """Figures of the model bench that could not be made, each named with its reason."""


figure = sim.shared_figure
note = sim.note


# FILTER

def preset_ratio(context):
    """VCTRL over VDD with PRESET high, from the operating point of ks_lpf."""
    body = f"""vdd vdd 0 {{vdd}}
vpreset preset 0 {{vdd}}
xlpf vctrl vtune preset vdd 0 ks_lpf
Cw_vtune vtune 0 20f $ wire estimate
.op
"""
    waves = sim.run(context, "preset", body, saves=("v(vctrl)", "v(xlpf.nc1)"))
    vctrl, node = float(np.real(waves["v(vctrl)"][0])), float(np.real(waves["v(xlpf.nc1)"][0]))
    if abs(vctrl - node) > 1e-3:
        raise measure.MeasureError(f"preset: VCTRL {vctrl:.4f} V and C1 {node:.4f} V differ")
    return vctrl / context.vdd


# BLOCK FITS OWNED BY THE OTHER BENCHES

def worst_stress(*results):
    stresses = [result["stress"] for result in results if result.get("stress")]
    return max(stresses, key=lambda item: item[0]) if stresses else None


# JUDGED FIGURES

def sweep(params, missing):
    """bw_mhz and pm_deg for every band the search can pick, at both VTUNE ends and both reference ends."""
    ends = []
    for band, low, high in loop.bands_in_use(params, *F_OUT):
        for vtune in (low, high):
            if vtune is None:
                missing.append(f"bw_mhz, pm_deg: band {band} flattens out before a frequency it can be picked for")
                continue
            ends.append(vtune)
            if not params.vtune_min <= vtune <= params.vtune_max:
                note(f"band {band} locks at {vtune:.3f} V, outside the pumps' {params.vtune_min}-"
                     f"{params.vtune_max} V")
            for f_ref in F_REFS:
                bw = loop.bandwidth_mhz(params, band, vtune, f_ref)
                pm = loop.phase_margin_deg(params, band, vtune, f_ref)
                figure("bw_mhz", bw)
                figure("pm_deg", pm)
                note(f"band {band:2d} vtune {vtune:.3f} V fref {f_ref / 1e6:.1f} MHz: Kvco "
                     f"{params.kvco(band, vtune) / 1e6:.1f} MHz/V, K_ss {params.kss(vtune, band) * 1e6:.2f} uA/rad, "
                     f"bw {bw:.2f} MHz, pm {pm:.1f} deg")
    if ends:
        figure("vtune_end_low_v", min(ends))
        figure("vtune_end_high_v", max(ends))


def lock_ends(params):
    """{'low': (band, VTUNE), 'high': (band, VTUNE)}: the lowest and highest VTUNE at which any band in use can
    lock over the output range, on the fitted tuning law."""
    ends = [(band, vtune) for band, low, high in loop.bands_in_use(params, *F_OUT) for vtune in (low, high)
            if vtune is not None]
    if not ends:
        raise measure.MeasureError("no band in use has a VTUNE end")
    return {"low": min(ends, key=lambda item: item[1]), "high": max(ends, key=lambda item: item[1])}


def settled_sweep(params):
    """bw_settled_mhz and pm_settled_deg at the lowest and highest lock VTUNE: the bands in use take their
    tuning law from the VCO once it is steady at each VTUNE (kettle.tank.settled_curve)."""
    for end, (band, vtune) in lock_ends(params).items():
        kvco = params.kvco(band, vtune)
        figure(f"vtune_settled_{end}_v", vtune)
        figure(f"kvco_settled_{end}_mhz_per_v", kvco / 1e6)
        for f_ref in F_REFS:
            bw = loop.bandwidth_mhz(params, band, vtune, f_ref)
            pm = loop.phase_margin_deg(params, band, vtune, f_ref)
            figure("bw_settled_mhz", bw)
            figure("pm_settled_deg", pm)
            note(f"{end} lock end: band {band:2d} at {params.f_vco(band, vtune) / 1e9:.5f} GHz, {vtune:.3f} V, "
                 f"Kvco {kvco / 1e6:.1f} MHz/V, fref {f_ref / 1e6:.1f} MHz: bw {bw:.2f} MHz, pm {pm:.1f} deg")


def keep(context, name, result):
    """A block fit as JSON in the run folder, for reading after the run."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    (context.folder / f"fit_{name}.json").write_text(json.dumps(plain(result), indent=1) + "\n")


# OSCILLATOR BANDS

def tuning(jobs, context, held, points, name, stress):
    """vco.tuning over POINTS, split into TUNING_PARTS sessions that run side by side: each point starts
    from its own operating point, so the split changes no point."""
    from kettle import tank as vco
    parts = [points[index::TUNING_PARTS] for index in range(TUNING_PARTS)]
    names = [jobs.add(f"{name}_{index + 1}", lambda part=part, index=index:
                      vco.tuning(context, held, part, f"{name}_{index + 1}"))
             for index, part in enumerate(parts) if part]
    f_hz, amplitude_v = {}, {}
    for part in names:
        found, amplitudes, _, core = jobs.get(part)
        f_hz.update(found)
        amplitude_v.update(amplitudes)
        stress.append(core)
    return f_hz, amplitude_v


def oscillator(jobs, context, preset_v, stress):
    """Tuning curves and tank amplitude where the loop can use them, and the vco bench's held state.

    Every band at the preset VTUNE, where the search counts, 11 ns after a warm start; then the lowest and
    highest band that the search can pick, steady at each VTUNE (kettle.tank.settled_curve), and the bands
    between them from their own preset read and the two curves. A band the search never picks takes the
    curve of the nearest band it can pick, scaled to its own frequency at the preset: the model reads it
    at the preset alone.
    """
    from kettle import tank as vco
    figures, held, band_stress = jobs.get("band_change")
    stress.append(band_stress)
    f_preset, amplitude_preset = tuning(jobs, context, held, [(band, preset_v) for band in vco.BANDS],
                                        "tuning_preset", stress)
    sketch = {band: [(preset_v, f_preset[band, preset_v]),
                     (preset_v + 0.5, f_preset[band, preset_v] + 0.5 * SKETCH_KVCO)] for band in vco.BANDS}
    in_use = sorted(band for band, _, _ in loop.bands_in_use(sketch_params(context, sketch, preset_v / context.vdd),
                                                              *F_OUT))
    if not in_use:
        raise measure.MeasureError("the search picks no band for the output range at the preset VTUNE")
    # the lowest and highest band in use read once the VCO is steady at each VTUNE; a band between takes
    # its own preset read plus their curves' rise from their preset reads, weighted by the band code
    levels = sorted([preset_v, *(vtune for vtune in VTUNES if abs(vtune - preset_v) > VTUNE_APART)])
    ends = sorted({in_use[0], in_use[-1]})
    names = {band: jobs.add(f"curve_b{band}", lambda band=band: vco.settled_curve(context, held, band, levels,
                                                                                   f"curve_b{band}"))
             for band in ends}
    steady, steady_amplitude, drift = {}, {}, 0.0
    for band, name in names.items():
        found, amplitudes, band_drift, core = jobs.get(name)
        steady.update(found)
        steady_amplitude.update(amplitudes)
        drift = max(drift, band_drift)
        stress.append(core)
    figure("curve_drift_mhz", drift / 1e6)
    f_hz, amplitude_v = dict(f_preset), dict(amplitude_preset)
    for band in in_use:
        share = (band - ends[0]) / (ends[-1] - ends[0]) if len(ends) > 1 else 0.0
        weights = ((ends[0], 1 - share), (ends[-1], share))
        for v in levels:
            f_hz[band, v] = f_preset[band, preset_v] + sum(
                weight * (steady[end, v] - f_preset[end, preset_v]) for end, weight in weights)
            amplitude_v[band, v] = amplitude_preset[band, preset_v] + sum(
                weight * (steady_amplitude[end, v] - amplitude_preset[end, preset_v]) for end, weight in weights)
    bands, amplitudes = {}, {}
    for (band, vtune), f in f_hz.items():
        bands.setdefault(band, []).append((vtune, f))
        amplitudes.setdefault(band, []).append((vtune, amplitude_v[band, vtune]))
    for band in vco.BANDS:
        if band in in_use:
            continue
        nearest = min(in_use, key=lambda other: abs(other - band))
        scale = f_preset[band, preset_v] / f_preset[nearest, preset_v]
        bands[band] = [(vtune, f * scale) for vtune, f in sorted(bands[nearest])]
    note(f"vco: bands in use {in_use}, bands {ends} steady at {', '.join(f'{v:.3f}' for v in levels)} V; preset "
         f"reads of the bands in use against steady: " +
         ", ".join(f"{band} {(f_hz[band, preset_v] - f_preset[band, preset_v]) / 1e6:+.2f} MHz" for band in in_use) +
         "; amplitude held at "
         f"{figures['amplitude_after_v']:.3f} V after the band change")
    return bands, amplitudes, held, in_use


def sketch_params(context, bands, ratio, **values):
    """Loop parameters with placeholders, for the band search and the lock state alone."""
    filter_values = {**FILTER_START, **values}
    return LoopParams(f_ref=F_LOCK_REF, n=32, bands=bands, kss_a_per_rad={0.85: 1.0}, static_offset_s=0.0,
                      t_ap_s=0.0, window_s=1e-10, t_pump_s=1e-10, icp_up_a=5e-4, icp_dn_a=5e-4, dz_narrow_s=1e-10,
                      dz_wide_s=5e-10, vdd=context.vdd, preset_ratio=ratio, corner=context.corner,
                      **filter_values)


# SUB-SAMPLING PUMP

def warm_tank(context, band, vtune, ssen, held, ref_delay=0.0, ref_period=REF_PERIOD, stand_ins=False):
    """The sspd bench's tank deck (VCO, coil, SSPD and every load; STAND_INS as its mismatch samples run it)
    started where it runs, VTUNE and the pump's output held at VTUNE: from its operating point the amplitude
    loop takes about 60 ns to settle, and the frequency moves by 80-110 MHz meanwhile."""
    from kettle import noise
    body = pll.tank(context, band, *pll.held(vtune), ssen, ref_delay, ref_period, extra=pll.CP_MIRROR,
                    stand_ins=stand_ins)
    kick = [line for line in body.splitlines() if line.startswith("ikick")]
    if len(kick) != 1:
        raise measure.MeasureError("the sspd bench's tank deck has no single start kick to replace")
    return body.replace(kick[0], noise.warm_start(start_state(held, band)).replace("ikick_start", "ikick"))


def open_tank(run, band, vtune, held):
    """Frequency of the warm-started tank over its second reference period, its rising crossings and
    the reference buffer's delay: where the walk places its reference."""
    context = run.context
    edges = [pll.START + (index + 1) * REF_PERIOD for index in range(3)]
    body = warm_tank(context, band, vtune, "0", held, stand_ins=run.stand_ins) + f".tran {pll.STEP:.3e} {edges[-1] + 0.5e-9:.6e} 0 {pll.STEP:.3e}\n"
    waves = run.sim(f"open_b{band}_{vtune:.3f}", body, pll.TANK_PROBES)
    t, diff = waves["time"], waves["v(vcop)"] - waves["v(vcon)"]
    refck = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    found = [refck[np.argmin(abs(refck - edge))] for edge in edges]
    if max(abs(np.array(found) - edges)) > 1e-9:
        raise measure.MeasureError(f"open tank at band {band}, {vtune:.3f} V: reference edges missing")
    f_first, f_vco = (measure.frequency(t, diff, start=a, stop=b, level=0.0) for a, b in zip(found, found[1:]))
    if abs(f_vco / f_first - 1) > OPEN_DRIFT:
        raise measure.MeasureError(f"open tank at band {band}, {vtune:.3f} V: {f_first / 1e9:.5f} GHz, then "
                                   f"{f_vco / 1e9:.5f} GHz; the warm start has not settled")
    return f_vco, measure.crossings(t, diff, 0.0, "rise"), found[0] - edges[0]


def slope_at(errors, charges, zero, span=None):
    """d(charge)/d(error) at ZERO from the walk's points within SPAN of it: a polynomial of up to third
    degree, since the warm tank's last drift makes the steps uneven and the sine bends within 20 ps."""
    span = KSS_SPAN if span is None else span
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    near = abs(errors - zero) <= span
    if near.sum() < 3:
        raise measure.MeasureError(f"walk: {near.sum()} cycles within {span * 1e12:.0f} ps of the zero, need 3")
    degree = min(3, int(near.sum()) - 1)
    scale = span
    fit = np.polynomial.Polynomial.fit((errors[near] - zero) / scale, charges[near], degree, domain=[-1, 1])
    return float(fit.deriv()(0.0)) / scale


def walk_run(run, band, vtune, held, t_ap, tank, start_error, name):
    """One walk: the reference placed so that the first counted cycle reads START_ERROR. Returns the
    waves, the counted reference edges, and each cycle's phase error and pump charge."""
    context = run.context
    f_vco, rising, buffer_delay = tank
    period = 32 / f_vco - WALK_STEP
    delay = pll.reference_delay(rising, f_vco, buffer_delay, t_ap, period, WALK_SKIP, start_error)
    stop = pll.START + delay + (WALK_SKIP + WALK_CYCLES + 1) * period + 0.5e-9
    body = warm_tank(context, band, vtune, "{vdd}", held, delay, period, stand_ins=run.stand_ins) + \
        f".tran {pll.STEP:.3e} {stop:.6e} 0 {pll.STEP:.3e}\n"
    waves = run.sim(name, body, pll.WALK_PROBES, minutes=pll.LONG_RUN_MINUTES)
    counted, errors, charges = pll.walk_cycles(context, waves, WALK_SKIP, WALK_CYCLES, t_ap,
                                               f"walk b{band} {vtune:.3f} V")
    return waves, counted, errors, charges


def zero_estimate(errors, charges):
    """Where a walk that stayed on one side of the zero would cross it: a line through its three
    points nearest the zero."""
    nearest = np.argsort(abs(charges))[:3]
    slope, offset = np.polyfit(errors[nearest], charges[nearest], 1)
    if slope <= 0:
        raise measure.MeasureError("walk: the charge does not rise with the error near its end")
    return -offset / slope


def pump_walk(run, band, vtune, held, t_ap, tank):
    """K_ss, static offset, pump window and its centre from the sampling instant at BAND and VTUNE.

    The tank starts where it runs and the reference runs N VCO periods less WALK_STEP, as the locked
    loop does, so the phase error walks about WALK_STEP a cycle over the pump's linear range. The warm
    tank's last drift makes the steps uneven; a walk that ends on one side of the zero runs again,
    placed so that the zero it points at falls in its middle. TANK is open_tank's at BAND and VTUNE.
    """
    context = run.context
    f_vco = tank[0]
    waves, counted, errors, charges = walk_run(run, band, vtune, held, t_ap, tank, WALK_START,
                                               f"walk_b{band}_{vtune:.3f}")
    if not charges.min() < 0 < charges.max():
        start = WALK_START + zero_estimate(errors, charges) - errors[len(errors) // 2]
        note(f"walk b{band} {vtune:.3f} V: no zero between {errors[0] * 1e12:.1f} and {errors[-1] * 1e12:.1f} ps; "
             f"again from {start * 1e12:.1f} ps")
        waves, counted, errors, charges = walk_run(run, band, vtune, held, t_ap, tank, start,
                                                   f"walk_b{band}_{vtune:.3f}_again")
    t = waves["time"]
    steps = np.diff(errors)
    if np.any(steps <= 0) or np.any(steps > WALK_FASTEST):
        raise measure.MeasureError(f"walk at band {band}, {vtune:.3f} V: the error moves "
                                   f"{steps.min() * 1e12:.1f} to {steps.max() * 1e12:.1f} ps a cycle, not "
                                   f"0-{WALK_FASTEST * 1e12:.0f} ps: the tank is not running at N x fref")
    plateaus = plateau(charges)
    errors, charges = pll.stable_segment(errors, charges)
    static = measure.static_error(errors, charges)
    cycle = float(np.median(np.diff(counted)))
    kss = slope_at(errors, charges, static) / cycle / (2 * pi * f_vco)

    windows, sampling = pll.pump_windows(context, waves, counted, t_ap, WALK_CYCLES)
    diff = waves["v(vcop)"] - waves["v(vcon)"]
    inside = (t >= counted[0]) & (t <= counted[-1])
    return {"kss_a_per_rad": float(kss), "static_offset_s": float(static), "t_ap_s": t_ap,
            "window_s": float(np.mean([fall - rise for rise, fall in windows])),
            "t_pump_s": float(np.mean([(rise + fall) / 2 - at for (rise, fall), at in zip(windows, sampling)])),
            "f_vco_hz": f_vco, "amplitude_v": float(np.ptp(diff[inside]) / 2), "stress": run.worst,
            "up_plateau_c": plateaus[0], "dn_plateau_c": plateaus[1]}


def plateau(charges):
    """The pump's largest charge a cycle on each side of the walk, positive and negative (a magnitude),
    where the walk reaches it: its outermost cycle on that side no more than PLATEAU_FLAT above the one
    before. None for a side that the walk leaves while its charge still rises."""
    sides = []
    for outer in (charges[::-1], -charges):
        outer = outer[outer > 0]
        reached = len(outer) >= 2 and outer[0] <= outer[1] * (1 + PLATEAU_FLAT)
        sides.append(float(max(outer[:2])) if reached else None)
    return tuple(sides)


def aperture(context):
    """t_ap at this corner: at tt, ss and ff the sspd bench's table, which its nominal run checks against
    its own measurement in every sign-off run; at any other corner measured here."""
    if context.corner in pll.SAMPLE_T_AP:
        return pll.SAMPLE_T_AP[context.corner]
    t_ap, _, _ = pll.shared_aperture(context, pll.Run(context), False)
    return t_ap


def filter_fit(context):
    values, misfit = fit_filter(context, 0.85)
    figure("r_kohm", values["r"] / 1e3)
    figure("c1_pf", values["c1"] * 1e12)
    figure("c2_pf", values["c2"] * 1e12)
    figure("r3_kohm", values["r3"] / 1e3)
    figure("c3_pf", values["c3"] * 1e12)
    note(f"filter fit within {misfit * 100:.2f} % of the AC run")
    ratio = preset_ratio(context)
    figure("preset_v", ratio * context.vdd)
    return values, ratio


def pfd_fit(context):
    pfd = pfd_block.fit(context)
    keep(context, "pfd", pfd)
    for name in ("dz_narrow_s", "dz_wide_s"):
        figure(name.replace("_s", "_ps"), pfd[name] * 1e12)
    figure("icp_up_ua", pfd["icp_up_a"] * 1e6)
    figure("icp_dn_ua", pfd["icp_dn_a"] * 1e6)
    return pfd


def walk_job(context, band, vtune, held, t_ap, opened):
    """pump_walk after open_tank at BAND and VTUNE, its figure printed as soon as it is measured."""
    run, tank = opened
    result = pump_walk(run, band, vtune, held, t_ap, tank)
    keep(context, f"sspd_{vtune:.3f}", result)
    figure("kss_ua_per_rad", result["kss_a_per_rad"] * 1e6)
    note(f"sspd at band {band}, {vtune:.3f} V ({result['f_vco_hz'] / 1e9:.5f} GHz, amplitude "
         f"{result['amplitude_v']:.3f} V): K_ss {result['kss_a_per_rad'] * 1e6:.3f} uA/rad, static "
         f"{result['static_offset_s'] * 1e12:.2f} ps, t_ap {t_ap * 1e12:.1f} ps, window "
         f"{result['window_s'] * 1e12:.0f} ps, pump centre {result['t_pump_s'] * 1e12:.0f} ps")
    return result


def settle(context):
    """The power-up settle run that pll.Run makes before its first tank deck (the sspd bench's first
    search point): the amplitude loop's state that every walk deck holds until pll.HOLD_UNTIL. Run
    once, before any walk starts, so no two threads settle or write pll.STATES; its gate stress."""
    from kettle import lockpoint
    run = pll.Run(context)
    run.settle(lockpoint.of_context(context).band, pll.PRESET_VTUNE)
    return run.worst


def opened_tank(context, band, vtune, held):
    """The open tank and its walks on the samples' deck, which the sspd bench's nominal run holds to the
    whole deck's static error (sample_deck_offset_ps): the walk's charges agree within 0.03 fC, in a third
    of the time."""
    run = pll.Run(context, stand_ins=True)
    return run, open_tank(run, band, vtune, held)


def fit(context, jobs):
    """Loop parameters at this corner from the blocks' own runs, the worst gate stress of those runs, the
    held state, and the noise sources' runs added to JOBS at the lock point.

    Each fitted value is printed as it is measured.
    """
    from kettle import noise
    from kettle import tank as vco
    stress = []
    jobs.add("filter", lambda: filter_fit(context))
    jobs.add("band_change", lambda: vco.band_change(context))
    jobs.add("settle", lambda: settle(context))
    jobs.add("aperture", lambda: aperture(context))
    refbuf = jobs.add("noise_refbuf", lambda: noise.refbuf_slope(context))

    # oscillator bands, where the search and the loop use them
    values, ratio = jobs.get("filter")
    bands, amplitudes, held, in_use = oscillator(jobs, context, ratio * context.vdd, stress)

    # sub-sampling pump at the lock band, at both VTUNE ends the search can leave there
    sketch = sketch_params(context, bands, ratio, **values)
    lock_band, lock_vtune = loop.lock_state(sketch, F_LOCK_REF)
    ends = {band: (low, high) for band, low, high in loop.bands_in_use(sketch, *F_OUT)}
    if lock_band not in ends or None in ends[lock_band]:
        raise measure.MeasureError(f"band {lock_band}, where the model locks at {F_LOCK_REF * 32 / 1e9:.2f} GHz, "
                                   f"has no VTUNE end in use ({ends})")
    low, high = ends[lock_band]
    # the first open tank finds the band's DC start (pll.GUESSES); the second starts from it
    jobs.add("open_low", lambda: opened_tank(context, lock_band, low, held), after=("settle",))
    jobs.add("walk_low", lambda: walk_job(context, lock_band, low, held, jobs.get("aperture"), jobs.get("open_low")),
             after=("open_low", "aperture"))
    jobs.add("open_high", lambda: opened_tank(context, lock_band, high, held), after=("open_low",))
    jobs.add("walk_high", lambda: walk_job(context, lock_band, high, held, jobs.get("aperture"),
                                           jobs.get("open_high")), after=("open_high", "aperture"))
    # the pfd fit needs nothing from the oscillator, but beside the tuning sweeps it held one of the two
    # runs while their halves waited in turn (ss, 1ec7e7c); here it runs beside the first walk
    jobs.add("pfd", lambda: pfd_fit(context))
    # the noise sources at the lock point beside the walks: the first of them needs no walk
    collect_noise = noise.source_jobs(jobs, context, lock_band, lock_vtune, held, refbuf)

    t_ap = jobs.get("aperture")
    walks = {low: jobs.get("walk_low"), high: jobs.get("walk_high")}
    stress += [jobs.get("settle"), walks[low]["stress"], walks[high]["stress"]]
    share = (lock_vtune - low) / (high - low)

    def at_lock(key):
        return walks[low][key] + share * (walks[high][key] - walks[low][key])

    # frequency loop
    pfd = jobs.get("pfd")
    stress.append(pfd["stress"])

    limits = {}
    for side in ("up", "dn"):
        reached = [result[f"{side}_plateau_c"] for result in walks.values() if result[f"{side}_plateau_c"]]
        if reached:
            figure(f"pump_{side}_plateau_fc", float(np.mean(reached)) * 1e15)
            limits[f"sscp_{side}_limit_a"] = float(np.mean(reached)) / at_lock("window_s")
        else:
            note(f"pump plateau {side}: neither walk reaches it; the model keeps the sine law on that side")

    params = LoopParams(f_ref=F_LOCK_REF, n=32, bands=bands,
                        kss_a_per_rad={vtune: result["kss_a_per_rad"] for vtune, result in walks.items()},
                        static_offset_s=at_lock("static_offset_s"), t_ap_s=t_ap, window_s=at_lock("window_s"),
                        t_pump_s=at_lock("t_pump_s"), icp_up_a=pfd["icp_up_a"], icp_dn_a=pfd["icp_dn_a"],
                        dz_narrow_s=pfd["dz_narrow_s"], dz_wide_s=pfd["dz_wide_s"], vdd=context.vdd,
                        preset_ratio=ratio, corner=context.corner, kss_band=lock_band, amplitude_v=amplitudes,
                        pfd_widths=pfd.get("widths", {}),
                        generated_by=f"model bench (benches/model.py) at {context.corner}, fitted to its own block runs",
                        extra={"lock_point": [lock_band, lock_vtune], "bands_in_use": in_use}, **limits, **values)
    params.to_json(context.folder / "fit.json")
    figure("static_offset_ps", params.static_offset_s * 1e12)
    # the nominal static error at both VTUNE ends that the search can leave in the lock band (R5-1, RE-5):
    # the sspd bench walks the whole deck at the cold start's point only
    for end, vtune in (("low", low), ("high", high)):
        figure(f"static_offset_{end}_ps", walks[vtune]["static_offset_s"] * 1e12)
    figure("static_offset_ends_ps", max(abs(walk["static_offset_s"]) for walk in walks.values()) * 1e12)
    figure("t_ap_ps", params.t_ap_s * 1e12)
    figure("window_ps", params.window_s * 1e12)
    figure("lock_band", lock_band)
    figure("lock_vtune", lock_vtune)
    figure("kvco_lock_mhz_per_v", params.kvco(lock_band, lock_vtune) / 1e6)
    note(f"fit done ({time.monotonic() - jobs.began:.0f} s)")
    return params, max(stress, key=lambda item: item[0]), collect_noise


def main():
    context = sim.Context()
    jobs = Jobs()
    try:
        run(context, jobs)
    finally:
        jobs.close()
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"model bench: {time.monotonic() - jobs.began:.0f} s, ngspice and the logic "
             f"{(spent.ru_utime + spent.ru_stime) / 60:.1f} CPU-minutes; parts (minutes): " +
             ", ".join(f"{name} {minutes:.1f}" for name, minutes in jobs.minutes.items()))


def run(context, jobs):
    missing = []
    params, worst, collect_noise = fit(context, jobs)
    band, vtune = params.extra["lock_point"]
    note(f"lock point: band {band} at {vtune:.3f} V")

    # loop dynamics over every band in use, and at the lock ends on the steady VCO
    sweep(params, missing)
    settled_sweep(params)
    figure("stress_v", worst[0])
    note(f"stress at {worst[1]} ({worst[2]}) t={worst[3]}")

    # cold starts with the logic over the reference range, each at the swept divider offsets, while the
    # noise sources' runs go on: the row is the worst of all, and each reference's worst is printed beside it
    worst_lock, failed = 0.0, []
    for f_ref in LOCK_REFS:
        period = 1 / (32 * f_ref)
        offsets = [period * index / DIVIDER_OFFSETS for index in range(DIVIDER_OFFSETS)]
        worst, outcomes = cold_start(params, f_ref, offsets)
        name = f"lock_time_{f_ref / 1e6:g}mhz_us".replace(".", "p")
        if np.isfinite(worst):
            figure(name, worst * 1e6)
        else:
            failed.append(f"at {f_ref / 1e6:g} MHz: " + "; ".join(", ".join(outcome.get("misses", []))
                                                               for outcome in outcomes if not outcome["passed"]))
        note(f"cold starts at {f_ref / 1e6:g} MHz, divider offsets " +
             ", ".join(f"{offset * 1e12:.0f}" for offset in offsets) + " ps: " +
             ", ".join(f"{outcome['lock_time_s'] * 1e6:.2f} us" if outcome["passed"] else "no lock"
                       for outcome in outcomes))
        worst_lock = max(worst_lock, worst)
    if failed:
        missing.append("lock_time_us: a cold start did not lock " + "; ".join(failed))
    else:
        figure("lock_time_us", worst_lock * 1e6)
    note(f"cold start done ({time.monotonic() - jobs.began:.0f} s)")

    # jitter estimate at the lock point
    from model import noise
    found = collect_noise()
    (context.folder / "noise_sources.json").write_text(json.dumps(found, indent=1) + "\n")
    _, estimates = noise.summary(params, band, vtune, found)
    for name, value in estimates:
        figure(name, value)
    if missing:
        raise Missing("; ".join(missing))


if __name__ == "__main__":
    try:
        sim.bench("model", main)
    except Missing as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
