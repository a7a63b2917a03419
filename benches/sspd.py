"""SSPD and pump on the real tank at the loop's lock point of the corner (sspd bench)."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kettle import lockpoint, measure, sim
from kettle.aperture import BIAS_LOADS, check_spread
from kettle.pll import (CP_MIRROR, F_TARGET, LONG_RUN_MINUTES, N, PRESET_VTUNE, PUMP_ON, SAMPLE_STATE,
                        SAMPLE_STATE_DRIFT, SAMPLE_T_AP, SAMPLE_T_AP_DRIFT, SETTLED_CYCLES, START, STATES, STEP,
                        TANK_PROBES, VTUNE_SETTLE, Run, held_at_start, lean, plateau_walk, reference_delay,
                        shared_aperture, tank, walk)
from kettle.stimulus import REF_PERIOD

# The lock band is the logic's cold start's on the corner's committed model (kettle.lockpoint), computed in
# the run; no table.
SECOND_VTUNE = 1.25         # second point of the first lock run, for Kvco
VTUNE_RANGE = (0.35, 1.35)
CLOSE_ENOUGH = 2e6          # lock frequency found
LOOP_SETTLE = SETTLED_CYCLES + 2     # closed loop: reference periods before the record
LOOP_RECORD = 8             # reference periods in the spur record
FILTER_NODES = ("vctrl", "xlpf.nc1", "vtune")
START_TOLERANCE = 2e-3
RON_CURRENT = 10e-6
RON_EDGE = 1e-9            # reference edge that clocks the on-resistance deck
RON_FROM, RON_TO = 3e-9, 13e-9    # input ramp across the swing, while the switch tracks
PARALLEL_RUNS = 2           # ngspice runs at a time in a nominal run (aperture beside the lock search)
BAND_STEP = 40e6            # only to choose the next band to try, at a crossing


def band_search(run, first_band, preset):
    """At a crossing, which has no committed model of its own and so no cold start of its own: the band whose
    tank runs nearest N fref at PRESET (the filter's preset level, where the logic's search counts),
    searched on the real tank from FIRST_BAND, and the VTUNE at which it runs at N fref. Returns what
    lock_search returns.
    """
    band = first_band
    tried = {}
    for _ in range(4):
        (f_preset, f_second), _, _ = lean(run, f"search_b{band}", band, [preset, SECOND_VTUNE])
        tried[band] = (f_preset, f_second)
        move = int(round((f_preset - F_TARGET) / BAND_STEP))     # a higher band code runs slower
        if move == 0 or band + move in tried or not 0 <= band + move <= 15:
            break
        band += move
    band = min(tried, key=lambda b: abs(tried[b][0] - F_TARGET))
    f_preset, f_second = tried[band]
    kvco = (f_second - f_preset) / (SECOND_VTUNE - preset)
    points = [(SECOND_VTUNE, f_second), (preset, f_preset)]
    (v1, f1), (v2, f2) = points
    run.settle(band, float(np.clip(v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1), *VTUNE_RANGE)))
    for attempt in range(3):
        (v1, f1), (v2, f2) = points[-2:]
        vtune = float(np.clip(v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1), *VTUNE_RANGE))
        (f_new,), rising, buffer_delay = lean(run, f"lock_b{band}_{attempt}", band, [vtune], skip=SETTLED_CYCLES)
        if abs(f_new - F_TARGET) < CLOSE_ENOUGH or vtune in VTUNE_RANGE:
            return band, vtune, kvco, (f_new, rising, buffer_delay)
        points.append((vtune, f_new))
    raise sim.SimulationError(f"band {band}: VTUNE search for {F_TARGET / 1e9:.4f} GHz did not converge")


def lock_search(run, point):
    """VTUNE at which the tank runs at N fref in the cold start's band (POINT, a kettle.lockpoint.LockPoint):
    one settle run at the model's VTUNE, then the secant on VTUNE. The band never moves: a band that cannot
    reach N fref inside VTUNE_RANGE fails the bench.

    The first lock run also steps VTUNE to SECOND_VTUNE for one more period, for Kvco.
    Returns band, vtune, Kvco there, and the open tank's (frequency, crossings, buffer delay) at that VTUNE.
    """
    band, vtune = point.band, point.vtune
    # From the DC start at the lock VTUNE the ff settle run fell back to ngspice's transient operating point
    # and ran past its time-out; from the one at the preset VTUNE, where every earlier search began, it
    # starts by Newton (design note on the settle run's DC start).
    run.settle(band, vtune, start_vtune=PRESET_VTUNE)
    state = STATES[(str(run.context.folder), run.context.corner)]
    print(f"settled state at band {band}, {vtune:.4f} V: { {node: round(value, 4) for node, value in state.items()} }",
          file=sys.stderr, flush=True)
    (f_lock, f_second), rising, buffer_delay = lean(run, f"lock_b{band}_0", band, [vtune, SECOND_VTUNE],
                                                    skip=SETTLED_CYCLES)
    print(f"lock: band {band} at {vtune:.4f} V runs at {f_lock / 1e9:.5f} GHz, {f_second / 1e9:.5f} GHz at "
          f"{SECOND_VTUNE} V", file=sys.stderr)
    kvco = (f_second - f_lock) / (SECOND_VTUNE - vtune)
    step = START + (SETTLED_CYCLES + 2) * REF_PERIOD - VTUNE_SETTLE     # crossings after it run at SECOND_VTUNE
    lock = (f_lock, rising[rising < step], buffer_delay)
    points = [(SECOND_VTUNE, f_second), (vtune, f_lock)]
    attempt = 0
    while abs(f_lock - F_TARGET) >= CLOSE_ENOUGH:
        attempt += 1
        if attempt > 3:
            raise sim.SimulationError(f"band {band}: VTUNE search for {F_TARGET / 1e9:.4f} GHz did not converge")
        (v1, f1), (v2, f2) = points[-2:]
        if not (f2 - f1) * (v2 - v1) > 0:
            raise measure.MeasureError(f"band {band}, the cold start's: no rising slope between {v1:.4f} and "
                                       f"{v2:.4f} V ({f1 / 1e9:.5f}, {f2 / 1e9:.5f} GHz)")
        vtune = float(v2 + (F_TARGET - f2) * (v2 - v1) / (f2 - f1))
        if not VTUNE_RANGE[0] <= vtune <= VTUNE_RANGE[1]:
            raise measure.MeasureError(f"band {band}, the cold start's, cannot reach {F_TARGET / 1e9:.4f} GHz inside "
                                       f"VTUNE {VTUNE_RANGE[0]}-{VTUNE_RANGE[1]} V: the secant points at {vtune:.3f} V "
                                       f"({f2 / 1e9:.5f} GHz at {v2:.4f} V); the model put it at {point.vtune:.4f} V")
        (f_lock,), rising, buffer_delay = lean(run, f"lock_b{band}_{attempt}", band, [vtune], skip=SETTLED_CYCLES)
        lock = (f_lock, rising, buffer_delay)
        points.append((vtune, f_lock))
    return band, vtune, kvco, lock


def ron(run, swing):
    """On-resistance of one sampling switch while tracking, over the input swing seen in the walk.

    The switch's clocks come from the reference buffer and the pulser, as in the SSPD: the reference
    rises once at RON_EDGE, falls 1 ns later and stays low, so the switch tracks for the whole ramp.
    """
    low, high = swing
    rise, fall = RON_EDGE, RON_EDGE + 1e-9
    wave = " ".join(f"{time:.4e} {volts:g}" for time, volts in
                    ((0, 0), (rise - 50e-12, 0), (rise + 50e-12, 0.5), (fall - 50e-12, 0.5), (fall + 50e-12, -0.5)))
    body = f"""vdd vdd 0 {{vdd}}
vrefsrc refsrc 0 pwl({wave})
rrefsrc refsrc refin 50 $ source impedance of the reference
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate, 300 um to the SSPD and PFD
Clog_ck cklog 0 5f $ logic clock input, estimate
xpul refck 0 ck ckb pump vdd 0 ks_pulser $ no divider: the pump window stays shut
Cl_ck ck 0 30f $ three more bootstrap clock pins and wire, estimate
Cl_ckb ckb 0 30f $ three more bootstrap clock pins and wire, estimate
{BIAS_LOADS}
xmb ibss ibss 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pump's bias diode
vin in 0 pwl(0 {low:.4f} {RON_FROM:.4e} {low:.4f} {RON_TO:.4e} {high:.4f})
xsw in out ck ckb ibss vdd 0 ks_bootsw
xch out 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ hold
itest out 0 pwl(0 0 {fall + 0.4e-9:.4e} 0 {fall + 0.5e-9:.4e} {RON_CURRENT:g}) $ test current out of the held side, once the switch is on
.tran 10e-12 {RON_TO:.4e} 0 10e-12
"""
    waves = run.sim("ron", body, ("v(in)", "v(out)"))
    t = waves["time"]
    tracking = t >= RON_FROM + 0.1e-9
    values = (waves["v(in)"][tracking] - waves["v(out)"][tracking]) / RON_CURRENT
    return measure.ron_spread_pct(values), float(values.min()), float(values.max())


def filter_r(run):
    """The loop filter's R (ks_lpf, VCTRL to C1) at this corner, from an operating point."""
    body = """vdd vdd 0 {vdd}
vctrl vctrl 0 1.0
vc1 xlpf.nc1 0 0.9
vpreset preset 0 0
xlpf vctrl vtune preset vdd 0 ks_lpf
.op
"""
    waves = sim.run(run.context, "filter_r", body, saves=("i(vctrl)",), nominal=True)
    current = -float(np.real(waves["i(vctrl)"][0]))
    if not current > 0:
        raise measure.MeasureError(f"filter R: {current:.3e} A through R at 0.1 V")
    return 0.1 / current


def loop(run, band, vtune, kvco, t_ap, lock, static):
    """Closed sub-sampling loop from lock (no frequency loop); spur from the output and from VTUNE ripple.

    The filter is held at VTUNE over the first SETTLED_CYCLES reference periods, as the lock run holds it,
    and let go half a period before the edge at which the reference is placed at the static error. Let go
    at the start, the loop followed the tank's 5-7 MHz drift over those periods while the amplitude loop
    settled (ff, band 11) and pulled in from -82 ps through the whole record. Once free, VTUNE still takes
    the shift of the tank's rectified ripple that the held lock run lacks, so the loop still pulls in
    after the release (to -35 ps at ff): design note on the spur run pulled in through its record.
    """
    context = run.context
    f_vco, rising, buffer_delay = lock
    period = N / f_vco
    delay = reference_delay(rising, f_vco, buffer_delay, t_ap, period, SETTLED_CYCLES, static)
    release = START + delay + (SETTLED_CYCLES + 0.5) * period
    stop = START + delay + (LOOP_SETTLE + LOOP_RECORD + 1.5) * period
    extra = f"""{CP_MIRROR}
xlpf vctrl vtune 0 vdd 0 ks_lpf
Cw_vtune vtune 0 20f $ wire estimate, 200 um to the varactors
{held_at_start(dict.fromkeys(FILTER_NODES, vtune), release)}"""
    body = tank(context, band, "", "", PUMP_ON, delay, period, extra=extra) + \
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    waves = run.sim("loop", body, TANK_PROBES + ("v(vtune)",), minutes=LONG_RUN_MINUTES)
    t = waves["time"]
    for node in FILTER_NODES:
        if abs(waves[f"v({node})"][0] - vtune) > START_TOLERANCE:
            raise measure.MeasureError(f"loop: {node} starts at {waves[f'v({node})'][0]:.4f} V, not at {vtune:.4f} V")
    diff = waves["v(vcop)"] - waves["v(vcon)"]
    every = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    every = every[every + t_ap < stop - 0.2e-9]
    print("loop: phase error by cycle (ps): " +
          " ".join(f"{e * 1e12:.1f}" for e in measure.phase_errors(t, diff, every, t_ap)), file=sys.stderr)
    start = stop - (LOOP_RECORD + 0.5) * period
    f_ref = 1 / period
    output = measure.spur_dbc(t, waves["v(vcop)"] - waves["v(vcon)"], f_vco, f_ref, start=start, stop=stop)
    ripple = measure.ripple_spur_dbc(t, waves["v(vtune)"], kvco, f_ref, start=start, stop=stop)
    edges = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    edges = edges[(edges > start) & (edges + t_ap < stop - 0.2e-9)]
    errors = measure.phase_errors(t, waves["v(vcop)"] - waves["v(vcon)"], edges, t_ap)
    print(f"loop: output spur {output:.1f} dBc, ripple spur {ripple:.1f} dBc, "
          f"phase error {np.mean(errors) * 1e12:.2f} ps (spread {np.ptp(errors) * 1e12:.2f})", file=sys.stderr)
    rise, fall = steering_skew(t, waves[STEER[0]], waves[STEER[1]], context.vdd / 2, START + delay + LOOP_SETTLE * period)
    sim.figure("steer_skew_rise_ps", rise * 1e12)
    sim.figure("steer_skew_fall_ps", fall * 1e12)
    return max(output, ripple)


# The pump's steering gates in the flattened deck: PEN turns the pump onto VCTRL, PENB onto its dummy (R5-2).
STEER = ("v(xsspd.xcp.pen)", "v(xsspd.xcp.penb)")


def steering_skew(t, pen, penb, level, after):
    """PEN's crossings of LEVEL against PENB's opposite crossings, over the windows after AFTER: at the
    window's start PEN rises as PENB falls, at its end PEN falls as PENB rises. Returns the largest
    magnitude of (PEN - PENB) at each, signed (positive: PEN later).
    """
    skews = []
    for pen_edge, penb_edge in (("rise", "fall"), ("fall", "rise")):
        pens = measure.crossings_in(t, pen, level, pen_edge, after, t[-1])
        penbs = measure.crossings(t, penb, level, penb_edge)
        if not len(pens) or not len(penbs):
            raise measure.MeasureError(f"steering skew: no {pen_edge} of PEN or {penb_edge} of PENB after "
                                       f"{after * 1e9:.2f} ns")
        pairs = [pen_at - penbs[np.argmin(abs(penbs - pen_at))] for pen_at in pens]
        print("steering skew, PEN " + pen_edge + " less PENB " + penb_edge + " (ps): " +
              " ".join(f"{pair * 1e12:.1f}" for pair in pairs), file=sys.stderr)
        skews.append(float(max(pairs, key=abs)))
    return tuple(skews)


def fit(context, band, vtune):
    """K_ss, static offset, t_ap and pump window at BAND and VTUNE, for the loop model."""
    run = Run(context)
    t_ap, _, _ = shared_aperture(context, run, False)
    run.settle(band, vtune)
    (f_vco,), rising, buffer_delay = lean(run, f"fit_b{band}_{vtune:.3f}", band, [vtune], skip=SETTLED_CYCLES)
    result = walk(run, band, vtune, t_ap, (f_vco, rising, buffer_delay))
    return {"kss_a_per_rad": result["kss"], "static_offset_s": result["static"], "t_ap_s": t_ap,
            "window_s": result["window"], "t_pump_s": result["t_pump"], "f_vco_hz": f_vco,
            "stress": run.worst, "junction_fwd_v": run.forward[0]}


def main():
    context = sim.Context()
    sample = bool(context.seed)
    run = Run(context, stand_ins=sample)

    point = lockpoint.of_context(context)
    print(f"lock point: {point.describe()}", file=sys.stderr, flush=True)
    sim.figure("cold_start_band", point.band)
    sim.figure("cold_start_vtune_v", point.vtune)
    if sample and context.corner in SAMPLE_T_AP:
        t_ap, spread = SAMPLE_T_AP[context.corner], 0.0
        sim.figure("t_ap_ps", t_ap * 1e12)
        band, vtune = point.band, point.vtune
        STATES[(str(context.folder), context.corner)] = dict(SAMPLE_STATE[context.corner])
        (f_vco,), rising, buffer_delay = lean(run, f"lock_b{band}_sample", band, [vtune], skip=SETTLED_CYCLES,
                                              start=run.preset_start(band))
        lock = (f_vco, rising, buffer_delay)
        sim.figure("lock_band", band)
        sim.figure("lock_vtune_v", vtune)
    else:
        # two runs at a time: the aperture needs nothing from the lock search
        aperture_run = Run(context)
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            aperture_job = pool.submit(shared_aperture, context, aperture_run, not sample)
            try:
                if lockpoint.own_model(context):
                    band, vtune, kvco, lock = lock_search(run, point)
                else:
                    # a crossing: its process's model is not its own, and the cold start's band on it need not
                    # reach N fref here (ff's band 11 tops out at 3.82 GHz at ff_hot)
                    print(f"lock point: {context.corner} has no committed model of its own; the band is searched "
                          "on the real tank", file=sys.stderr, flush=True)
                    from model.params import LoopParams
                    preset = LoopParams.from_json(context.root / point.model).preset_ratio * context.vdd
                    band, vtune, kvco, lock = band_search(run, point.band, preset)
            finally:
                t_ap, spread, switch_off = aperture_job.result()
                run.merge(aperture_run)
                sim.figure("t_ap_ps", t_ap * 1e12)
                sim.figure("switch_off_ps", switch_off * 1e12)
                if not sample:
                    sim.figure("t_ap_spread_ps", spread * 1e12)
        sim.figure("lock_band", band)
        sim.figure("lock_vtune_v", vtune)
        sim.figure("kvco_mhz_per_v", kvco / 1e6)
    print(f"lock point: cold start band {point.band} at {point.vtune:.4f} V (model); this run locks band {band} at "
          f"{vtune:.4f} V ({lock[0] / 1e9:.5f} GHz)", file=sys.stderr, flush=True)

    result = walk(run, band, vtune, t_ap, lock)
    sim.figure("static_error_ps", result["static_size"] * 1e12)
    sim.figure("static_error_signed_ps", result["static"] * 1e12)
    sim.figure("kss_ua_per_rad", result["kss"] * 1e6)
    sim.figure("window_ps", result["window"] * 1e12)
    sim.figure("t_pump_ps", result["t_pump"] * 1e12)
    sim.figure("track_ps", result["track"] * 1e12)
    sim.figure("refck_to_ckb_ps", result["refck_to_ckb"] * 1e12)
    sim.figure("switch_on_step_mv", abs(result["switch_on_step"]) * 1e3)
    sim.figure("switch_on_step_walk_mv", abs(result["switch_on_step_max"]) * 1e3)
    sim.figure("window_vco_cycles", result["window"] * lock[0])
    worst_side = max(result["means"], key=lambda mean: abs(mean - context.vdd / 2))
    sim.figure("input_mean_v", worst_side)
    sim.figure("input_mean_error_v", abs(worst_side - context.vdd / 2))
    sim.figure("input_min_v", result["minimum"])
    print(f"band {band}, vtune {vtune:.4f} V, f_vco {lock[0] / 1e9:.5f} GHz, SSPD power {result['power'] * 1e3:.3f} mW",
          file=sys.stderr)

    if not sample:
        # the samples' deck beside the spur run, at this walk's placement
        stand_in_run = Run(context, stand_ins=True)
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            stand_in_job = pool.submit(walk, stand_in_run, band, vtune, t_ap, lock)
            plateau_run = Run(context)
            plateau_job = pool.submit(plateau_walk, plateau_run, band, vtune, t_ap, lock)
            try:
                resistance = filter_r(run)
                sim.figure("kss_r_mv_per_rad", result["kss"] * resistance * 1e3)
                print(f"filter R {resistance:.1f} ohm, K_ss {result['kss'] * 1e6:.3f} uA/rad", file=sys.stderr)
                ron_spread, low, high = ron(run, result["swing"])
                sim.figure("ron_spread_pct", ron_spread)
                print(f"ron {low:.0f} .. {high:.0f} ohm over {result['swing'][0]:.3f} .. {result['swing'][1]:.3f} V",
                      file=sys.stderr)
                sim.figure("spur_dbc", loop(run, band, vtune, kvco, t_ap, lock, result["static"]))
                stand_in = stand_in_job.result()
                print(f"samples' deck: static error {stand_in['static'] * 1e12:.3f} ps against "
                      f"{result['static'] * 1e12:.3f} ps with the cells", file=sys.stderr)
                sim.figure("sample_deck_offset_ps", abs(stand_in["static"] - result["static"]) * 1e12)
                _, _, up, down = plateau_job.result()
                sim.figure("plateau_up_fc", up * 1e15)
                sim.figure("plateau_down_fc", down * 1e15)
                sim.figure("plateau_asymmetry_pct", abs(up - down) / max(up, down) * 100)
            finally:
                run.merge(stand_in_run)
                run.merge(plateau_run)
                ends(run)
    else:
        ends(run)
    check_spread(spread)
    if not sample:
        check_sample_tables(context.corner, t_ap, band, vtune, STATES[(str(context.folder), context.corner)])


def check_sample_tables(corner, t_ap, band, vtune, state):
    """The samples' t_ap and amplitude state still those of this nominal run (its settle run at the cold
    start's point, which the samples take)."""
    print(f"sample tables at {corner}: t_ap {t_ap * 1e12:.3f} ps, point ({band}, {vtune:.4f}), state "
          f"{ {node: round(value, 4) for node, value in state.items()} }", file=sys.stderr)
    if corner not in SAMPLE_T_AP:
        return
    stale = []
    if abs(t_ap - SAMPLE_T_AP[corner]) > SAMPLE_T_AP_DRIFT:
        stale.append(f"t_ap {SAMPLE_T_AP[corner] * 1e12:.3f} ps (SAMPLE_T_AP)")
    if corner not in SAMPLE_STATE or \
            max(abs(state[node] - level) for node, level in SAMPLE_STATE[corner].items()) > SAMPLE_STATE_DRIFT:
        stale.append(f"amplitude state {SAMPLE_STATE.get(corner)} (SAMPLE_STATE)")
    if stale:
        raise measure.MeasureError(f"the samples' {'; '.join(stale)} at {corner} are not this run's (above): "
                                   "enter this run's")


def ends(run):
    """Figures over every run of the bench so far: gate stress and junction forward bias."""
    sim.figure("stress_v", run.worst[0])
    sim.figure("junction_fwd_v", run.forward[0])
    print(f"stress at {run.worst[1]} ({run.worst[2]}) t={run.worst[3]:.4g}", file=sys.stderr)
    print(f"junction forward at {run.forward[1]} t={run.forward[2]:.4g}", file=sys.stderr)
    print("seconds: " + ", ".join(f"{name} {s:.0f}" for name, s in run.seconds.items()), file=sys.stderr)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice and the logic: {(spent.ru_utime + spent.ru_stime) / 60:.1f} CPU-minutes so far", file=sys.stderr)


if __name__ == "__main__":
    sim.bench("sspd", main)
