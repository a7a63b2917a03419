"""Cases of the logic bench: the RTL in Icarus closed around the model's plant."""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import LOCKED, Loop, lock_rise, nearest_band_error, phase_times, read_register, write_register
from model.params import LoopParams
from model.plant import Plant

LOCK_LIMIT_S = 30e-6       # the specification's cold-start lock time
RUN_LIMIT_S = 40e-6
HOLD_S = 2e-6              # lock must hold this long, silent and within the error limit
ERROR_LIMIT_S = 10e-12
COUNT_SLACK = 2            # counts of a 128-clk window by which a choice may miss the nearest band
RELOCK_LIMIT_S = 15e-6
DISABLE_CLK = 20           # clk for which CONTROL.enable is cleared in the search (R4-8)
DISABLE_POINTS = 7         # disable points spread over the band search
SHARE_SLACK = 0.05         # a band-edge case's reached share may miss its planned share by this much (R4-9)
SEARCH, IDLE = 1, 0        # sequencer state SEARCH, band search phase IDLE
CONTROL, STATUS, BAND, WINDOW, COUNT_LOW, COUNT_HIGH = range(6)


def now_s():
    return get_sim_time("ps") * 1e-12


def load(path):
    return LoopParams.from_json(path)


# RUNNING THE LOOP

RUNNING = []


async def start(dut, params, f_ref, offset_s):
    dut.rst_n.value = 0
    for pin in (dut.tap16, dut.divck, dut.pfd_up, dut.pfd_dn, dut.reg_we, dut.reg_addr, dut.reg_wdata):
        pin.value = 0
    await Timer(1, "ns")
    loop = Loop(dut, Plant(params, f_ref, divider_offset_s=offset_s), f_ref)
    loop.task = cocotb.start_soon(loop.run())
    RUNNING.append(loop)
    await Timer(100, "ns")
    dut.rst_n.value = 1
    return loop, now_s()


async def stop(loop):
    loop.running = False
    await Timer(round(2e12 / loop.f_ref), "ps")


async def run_until(loop, condition, limit_s):
    began = now_s()
    while now_s() - began < limit_s and not condition():
        await Timer(500, "ns")
        if loop.error is not None:
            raise loop.error


def locked_and_held(loop, after_s):
    index = lock_rise(loop.records, after_s)
    return index is not None and loop.records[-1].time_s - loop.records[index].time_s >= HOLD_S


def judge_lock(loop, params, f_ref, released_s, misses, limit_s=LOCK_LIMIT_S):
    """Checks a start from RELEASED_S: lock in time, on the nearest band, quiet and within 10 ps."""
    records = loop.records
    index = lock_rise(records, released_s)
    if any(record.calfail for record in records if record.time_s >= released_s):
        misses.append("calibration failure flagged with a reachable reference")
    if index is None:
        misses.append(f"no lock within {(records[-1].time_s - released_s) * 1e6:.1f} us")
        return None
    lock_time = records[index].time_s - released_s
    if lock_time > limit_s:
        misses.append(f"lock after {lock_time * 1e6:.2f} us")
    error = records[index].phase_error_s
    if abs(error) > ERROR_LIMIT_S:
        misses.append(f"phase error {error * 1e12:.1f} ps as lock rose")

    held = [record for record in records[index:] if record.time_s - records[index].time_s <= HOLD_S]
    if not all(record.lock for record in held):
        misses.append("lock fell while held")
    worst = max(abs(record.phase_error_s) for record in held)
    if worst > ERROR_LIMIT_S:
        misses.append(f"phase error up to {worst * 1e12:.1f} ps while locked")
    pulses = sum(1 for record in held if record.up_width_s > 0 or record.dn_width_s > 0)
    if pulses:
        misses.append(f"{pulses} PFD pulses while locked")

    searched = [record for record in records[:index] if record.preset and record.time_s >= released_s]
    if searched:
        target = params.n * f_ref
        excess = nearest_band_error(params, target, records[index].band, searched[-1].vtune)
        if excess > COUNT_SLACK * target / 512:
            misses.append(f"band {records[index].band} is {excess / 1e6:.1f} MHz farther than the nearest")
    return lock_time, error


def write_trace(records, released_s, target_hz, name):
    """One line a reference period, for the cold-start plot."""
    lines = ["time_us,state,band,vtune_v,offset_mhz,phase_error_ps,up_ps,dn_ps,lock"]
    for record in records:
        lines.append(f"{(record.time_s - released_s) * 1e6:.5f},{record.state},{record.band},{record.vtune:.4f},"
                     f"{(record.f_vco - target_hz) / 1e6:.4f},{record.phase_error_s * 1e12:.3f},"
                     f"{record.up_width_s * 1e12:.1f},{record.dn_width_s * 1e12:.1f},{record.lock}")
    (Path(os.environ["LOGIC_RESULTS"]).parent / name).write_text("\n".join(lines) + "\n")


# CASES

async def started_and_locked(dut, params, f_ref, offset_s=0.0, trace=None):
    """A cold start run until it has locked and held, or flagged; returns its outcome, misses and loop."""
    misses = []
    loop, released = await start(dut, params, f_ref, offset_s)
    await run_until(loop, lambda: locked_and_held(loop, released) or loop.records[-1].calfail, RUN_LIMIT_S)
    await stop(loop)
    if trace:
        write_trace(loop.records, released, f_ref * params.n, trace)
    timing = judge_lock(loop, params, f_ref, released, misses)
    result = {"lock_time_s": timing[0] if timing else math.inf,
              "error_at_lock_s": timing[1] if timing else math.nan,
              "parts_s": phase_times(loop.records, released, released + timing[0] if timing else math.inf),
              "band": loop.records[-1].band}
    return result, misses, loop, released


async def cold_start(dut, params, f_ref, offset_s=0.0, trace=None):
    result, misses, _, _ = await started_and_locked(dut, params, f_ref, offset_s, trace)
    return result, misses


def step_share(params, f_target, pair, vtune):
    """Where F_TARGET lies from the first band of PAIR (0) to the second (1), at VTUNE."""
    low, high = (params.f_vco(band, vtune) for band in pair)
    return (f_target - low) / (high - low)


async def band_edge(dut, params, f_ref, share, pair):
    """A cold start with 32 x fref SHARE of a step from one band of PAIR to the other at the preset VTUNE.

    The share is read again at the VTUNE of the search's last count, which is what the search saw;
    it must lie within SHARE_SLACK of the plan, or the case does not test the boundary it names.
    """
    result, misses, loop, released = await started_and_locked(dut, params, f_ref)
    searched = [record for record in loop.records if record.time_s >= released and record.state == SEARCH]
    if not searched:
        misses.append("no band search seen")
        return result, misses
    vtune = searched[-1].vtune
    reached = step_share(params, params.n * f_ref, pair, vtune)
    result.update(share_planned=share, share_reached=reached, search_vtune=vtune, pair=list(pair),
                  note=f"{reached:.3f} of the step from band {pair[0]} to {pair[1]} at the search's "
                       f"VTUNE {vtune:.4f} V, planned {share:g}; chose band {result['band']}")
    if abs(reached - share) > SHARE_SLACK:
        misses.append(f"reached {reached:.3f} of a step, planned {share:g}")
    return result, misses


async def search_span(dut, params, f_ref):
    """Rising clk edges from reset release to the one that starts the band search and to the one on
    which the sequencer leaves SEARCH, and the band chosen, on a start left alone."""
    loop, _ = await start(dut, params, f_ref, 0.0)
    clocks, first = 0, None
    limit = round(RUN_LIMIT_S * f_ref / 2)
    while clocks < limit:
        await RisingEdge(dut.clk)
        await ReadOnly()                       # the values this edge has set
        clocks += 1
        if loop.error is not None:
            raise loop.error
        if first is None and int(dut.band_search.phase.value) != IDLE:
            first = clocks
        if first is not None and int(dut.sequencer.state.value) != SEARCH:
            break
    band = int(dut.band.value)
    await stop(loop)
    if first is None or clocks >= limit:
        raise AssertionError("the undisturbed band search did not end")
    return first, clocks, band


async def disable_in_search(dut, params, f_ref, point):
    """CONTROL.enable cleared for DISABLE_CLK clk at POINT of DISABLE_POINTS spread evenly from the band
    search's first clk to its last, where its result is due as enable falls, then set again (R4-8):
    the search must abort to idle with its counter cleared, the new search must run, and the start
    must end locked on the undisturbed search's band with calfail low."""
    misses = []
    first, last, undisturbed = await search_span(dut, params, f_ref)
    at_clk = first + round(point * (last - 1 - first) / (DISABLE_POINTS - 1))
    loop, released = await start(dut, params, f_ref, 0.0)
    await ClockCycles(dut.clk, at_clk - 1)
    await write_register(dut, CONTROL, 0x0)            # enable reads low from the next rising edge
    state, searching = int(dut.sequencer.state.value), int(dut.sequencer.searching.value)
    phase, step = int(dut.band_search.phase.value), int(dut.band_search.step.value)
    if state != SEARCH or not searching:
        misses.append(f"disabled at clk {at_clk} outside the search (state {state}, searching {searching})")
    await ClockCycles(dut.clk, 3)
    after, count, gate = (int(dut.band_search.phase.value), int(dut.tap_counter.count.value),
                          int(dut.band_search.gate.value))
    if after != IDLE or count != 0 or gate != 0:
        misses.append(f"3 clk after the disable the search is in phase {after}, gate {gate}, count {count}")
    await ClockCycles(dut.clk, DISABLE_CLK - 4)     # enable reads high again DISABLE_CLK clk after it fell
    await write_register(dut, CONTROL, 0x1)
    enabled = now_s()
    await run_until(loop, lambda: locked_and_held(loop, enabled) or loop.records[-1].calfail, RUN_LIMIT_S)
    await stop(loop)
    if any(record.calfail for record in loop.records if released <= record.time_s < enabled):
        misses.append("calibration failure flagged while disabled")
    timing = judge_lock(loop, params, f_ref, enabled, misses)
    band = loop.records[-1].band
    if timing and band != undisturbed:
        misses.append(f"locked on band {band}, the undisturbed search chose {undisturbed}")
    result = {"lock_time_s": timing[0] if timing else math.inf, "band": band,
              "note": f"disabled {DISABLE_CLK} clk from clk {at_clk} after reset (search clk {first}-{last}, "
                      f"step {step}, phase {phase}); band {band}, undisturbed {undisturbed}"}
    return result, misses


async def out_of_range(dut, params, f_ref):
    misses = []
    loop, released = await start(dut, params, f_ref, 0.0)
    await run_until(loop, lambda: loop.records[-1].calfail, RUN_LIMIT_S)
    await stop(loop)
    if any(record.lock for record in loop.records):
        misses.append("lock rose with the reference out of range")
    flagged = loop.records[-1].calfail == 1 and int(dut.calfail.value) == 1
    if not flagged:
        misses.append(f"no calibration failure within {RUN_LIMIT_S * 1e6:.0f} us")
    return {"flagged": flagged}, misses


async def reset_mid_search(dut, params, f_ref):
    misses = []
    loop, released = await start(dut, params, f_ref, 0.0)
    await Timer(3, "us")
    if not loop.records[-1].preset or int(dut.lock.value):
        misses.append("not in the search 3 us after reset")
    dut.rst_n.value = 0
    await Timer(50, "ns")
    outputs = (int(dut.preset.value), int(dut.fllen.value), int(dut.ssen.value), int(dut.lock.value))
    if outputs != (1, 0, 0, 0):
        misses.append(f"outputs in reset (preset, fllen, ssen, lock) = {outputs}")
    dut.rst_n.value = 1
    again = now_s()
    await run_until(loop, lambda: locked_and_held(loop, again), RUN_LIMIT_S)
    await stop(loop)
    timing = judge_lock(loop, params, f_ref, again, misses)
    return {"lock_time_s": timing[0] if timing else math.inf}, misses


async def registers(dut, params, f_ref):
    """Status after lock, force acquire, disable and enable, manual band written and read back."""
    misses = []
    loop, released = await start(dut, params, f_ref, 0.0)
    await run_until(loop, lambda: locked_and_held(loop, released), RUN_LIMIT_S)
    judge_lock(loop, params, f_ref, released, misses)

    status = await read_register(dut, STATUS)
    if status & 0x7 != LOCKED or not status & 0x8:
        misses.append(f"status {status:#04x} while locked")
    window = await read_register(dut, WINDOW)
    count = await read_register(dut, COUNT_LOW) | (await read_register(dut, COUNT_HIGH)) << 8
    if window != 128 or abs(count - 4 * window) > 5:
        misses.append(f"window {window} and last count {count} after the search")

    # FORCE ACQUIRE
    await write_register(dut, CONTROL, 0x5)
    control = await read_register(dut, CONTROL)
    status = await read_register(dut, STATUS)
    if control != 0x1 or status & 0x7 == LOCKED or status & 0x8:
        misses.append(f"control {control:#04x} and status {status:#04x} after force acquire")
    forced = now_s()
    await run_until(loop, lambda: locked_and_held(loop, forced), RUN_LIMIT_S)
    judge_lock(loop, params, f_ref, forced, misses, limit_s=RELOCK_LIMIT_S)

    # DISABLE AND ENABLE
    await write_register(dut, CONTROL, 0x0)
    await Timer(100, "ns")
    status = await read_register(dut, STATUS)
    outputs = (int(dut.preset.value), int(dut.fllen.value), int(dut.ssen.value), int(dut.div_rst.value))
    if status & 0x1f != 0 or outputs != (1, 0, 0, 1):
        misses.append(f"status {status:#04x}, (preset, fllen, ssen, div_rst) = {outputs} while disabled")
    await write_register(dut, CONTROL, 0x1)
    enabled = now_s()
    await run_until(loop, lambda: locked_and_held(loop, enabled), RUN_LIMIT_S)
    judge_lock(loop, params, f_ref, enabled, misses)

    # MANUAL BAND
    searched = int(dut.band.value)
    manual = (searched + 3) % 16
    await write_register(dut, BAND, manual)
    band = await read_register(dut, BAND)
    if band != (manual << 4 | searched):
        misses.append(f"band register reads {band:#04x} after writing {manual}")
    await write_register(dut, CONTROL, 0x3)
    control = await read_register(dut, CONTROL)
    if control != 0x3 or int(dut.band.value) != manual:
        misses.append(f"control reads {control:#04x}, band pin {int(dut.band.value)} in manual mode")
    await write_register(dut, CONTROL, 0x1)
    control = await read_register(dut, CONTROL)
    if control != 0x1 or int(dut.band.value) != searched:
        misses.append(f"control reads {control:#04x}, band pin {int(dut.band.value)} back in search mode")
    await stop(loop)
    return {}, misses


async def loss_of_lock(dut, params, f_ref):
    """Upsets the locked loop with a band one step off, then gives the band back."""
    misses = []
    loop, released = await start(dut, params, f_ref, 0.0)
    await run_until(loop, lambda: locked_and_held(loop, released), RUN_LIMIT_S)
    judge_lock(loop, params, f_ref, released, misses)

    searched = int(dut.band.value)
    upset = searched + 1 if searched < 15 else searched - 1
    await write_register(dut, BAND, upset)
    await write_register(dut, CONTROL, 0x3)
    upset_s = now_s()
    await run_until(loop, lambda: not loop.records[-1].lock, 4e-6)
    if loop.records[-1].lock:
        misses.append("lock stayed high 4 us after a band upset")
    else:
        lost_s = next(record.time_s for record in loop.records if record.time_s > upset_s and not record.lock)
        if lost_s - upset_s > 2e-6:
            misses.append(f"loss of lock seen {(lost_s - upset_s) * 1e6:.2f} us after the upset")

    await write_register(dut, CONTROL, 0x1)
    restored = now_s()
    await run_until(loop, lambda: locked_and_held(loop, restored), RUN_LIMIT_S)
    await stop(loop)
    timing = judge_lock(loop, params, f_ref, restored, misses, limit_s=RELOCK_LIMIT_S)
    return {"relock_time_s": timing[0] if timing else math.inf}, misses


async def retries_run_out(dut, params, f_ref):
    """A manual band out of reach, at least four steps off: every acquisition times out, the retries run
    out, calfail rises. Out of reach is judged on the model itself: the band runs past the target at
    neither end of VTUNE's range (0 to VDD). Four steps alone was not enough: with the corner models of
    e0abfd7 band 4 reaches 3.92 GHz at tt near 0.1 V, and the loop locked there."""
    misses = []
    loop, released = await start(dut, params, f_ref, 0.0)
    vtune = params.vdd / 2
    target = params.n * f_ref
    nearest = min(params.bands, key=lambda band: abs(params.f_vco(band, vtune) - target))

    def reaches(band):
        ends = (params.f_vco(band, 0.0), params.f_vco(band, params.vdd))
        return min(ends) <= target <= max(ends)

    step = 1 if nearest < 8 else -1
    far = nearest + 4 * step
    while far in params.bands and reaches(far):
        far += step
    if far not in params.bands:
        raise AssertionError(f"no band out of reach beyond band {nearest + 4 * step} at {target / 1e9:.3f} GHz")
    await Timer(200, "ns")                # writes are ignored until the reset release has reached clk
    await write_register(dut, BAND, far)
    await write_register(dut, CONTROL, 0x2)
    await write_register(dut, CONTROL, 0x3)
    restarted = now_s()
    await run_until(loop, lambda: loop.records[-1].calfail, 2 * RUN_LIMIT_S)
    status = await read_register(dut, STATUS)
    if any(record.lock for record in loop.records if record.time_s >= restarted):
        misses.append(f"lock rose on band {far}, out of reach on the model, {abs(far - nearest)} steps from the nearest")
    if status != (5 | 0x10 | 3 << 5):
        misses.append(f"status {status:#04x}, not FAIL with calfail and three retries")

    # FAIL is left by clearing enable; the search then finds the band again
    await write_register(dut, CONTROL, 0x0)
    await write_register(dut, CONTROL, 0x1)
    enabled = now_s()
    await run_until(loop, lambda: locked_and_held(loop, enabled), RUN_LIMIT_S)
    await stop(loop)
    judge_lock(loop, params, f_ref, enabled, misses)
    return {"flagged_after_s": next((record.time_s - restarted for record in loop.records
                                     if record.time_s >= restarted and record.calfail), math.inf)}, misses


def band_targets(params, share, low=120e6, high=125e6):
    """References that put 32 x fref SHARE of the way from one band to the next at the preset VTUNE,
    where the search counts (R4-9: placed at VDD/2 they fell between other bands, 0.07-0.63 of a step).

    Share 0.5 is the edge between two bands, where either may be chosen; near 0.2 or 0.8 the walk
    must keep the nearer band. The lowest and the highest such reference inside LOW-HIGH are returned,
    each with its pair of bands (the higher frequency first).
    """
    vtune = params.v_preset
    bands = sorted(params.bands)
    targets = sorted((((1 - share) * params.f_vco(a, vtune) + share * params.f_vco(b, vtune)) / params.n, (a, b))
                     for a, b in zip(bands, bands[1:]))
    targets = [(target, pair) for target, pair in targets if low <= target <= high]
    return targets if len(targets) <= 2 else [targets[0], targets[-1]]


# PLAN

def bench_cases(corners):
    cases = []
    tt = corners["tt"]
    for corner, params in corners.items():
        for f_ref in (120e6, 122.5e6, 125e6):
            trace = {"trace": "cold_start_tt.csv"} if corner == "tt" and f_ref == 122.5e6 else {}
            cases.append((f"cold start {corner} {f_ref / 1e6:g} MHz", cold_start, params, f_ref, trace))
    # divider start offset over one VCO period: eighths at tt, quarters at the other corners
    for corner, params in corners.items():
        period = 1 / (params.n * 122.5e6)
        steps = 8 if corner == "tt" else 4
        for step in range(1, steps):
            offset = step * period / steps
            cases.append((f"cold start {corner} 122.5 MHz divider offset {offset * 1e12:.0f} ps", cold_start, params,
                          122.5e6, {"offset_s": offset}))
    for share, chosen in ((0.5, slice(None)), (0.2, slice(0, 1)), (0.8, slice(-1, None))):
        targets = band_targets(tt, share)
        if not targets:
            cases.append((f"band target tt at {share:g} of a step: none inside 120-125 MHz", None, tt, 0.0, {}))
        for f_ref, pair in targets[chosen]:
            cases.append((f"band target tt {f_ref / 1e6:.3f} MHz, {share:g} of a step from band {pair[0]} to {pair[1]}",
                           band_edge, tt, f_ref, {"share": share, "pair": pair}))
    cases += [("loss of lock and recovery tt 122.5 MHz", loss_of_lock, tt, 122.5e6, {}),
              ("registers: status, force acquire, disable, manual band tt 122.5 MHz", registers, tt, 122.5e6, {}),
              ("reset in mid-search tt 125 MHz", reset_mid_search, tt, 125e6, {}),
              *((f"disable {DISABLE_CLK} clk at {point}/{DISABLE_POINTS - 1} of the search tt 122.5 MHz",
                 disable_in_search, tt, 122.5e6, {"point": point}) for point in range(DISABLE_POINTS)),
              ("retries run out on a manual band out of reach tt 122.5 MHz", retries_run_out, tt, 122.5e6, {}),
              ("reference 100 MHz must flag", out_of_range, tt, 100e6, {}),
              ("reference 145 MHz must flag", out_of_range, tt, 145e6, {})]
    return cases


@cocotb.test()
async def logic_cases(dut):
    """Runs every case in order and writes their outcomes for the bench."""
    mode = os.environ.get("LOGIC_MODE", "bench")
    output = Path(os.environ["LOGIC_RESULTS"])
    if mode == "cold_start":
        params = load(os.environ["LOGIC_PARAMS"])
        f_ref = float(os.environ["LOGIC_FREF"])
        offsets = [float(value) for value in os.environ["LOGIC_OFFSETS"].split(",")]
        cases = [(f"cold start {params.corner} offset {offset * 1e12:.1f} ps", cold_start, params, f_ref,
                  {"offset_s": offset}) for offset in offsets]
    else:
        folder = Path(os.environ["LOGIC_CORNERS"])
        corners = {corner: load(folder / f"{corner}.json") for corner in ("tt", "ss", "ff")}
        cases = bench_cases(corners)
        only = os.environ.get("LOGIC_ONLY")      # a part of the names, to run some cases alone
        if only:
            cases = [case for case in cases if only in case[0]]

    results = []
    for name, case, params, f_ref, options in cases:
        began = now_s()
        if case is None:
            result, misses = {}, ["case could not be set up"]
        else:
            try:
                result, misses = await case(dut, params, f_ref, **options)
            except Exception as error:  # a case that breaks is a listed miss, and the others still run
                result, misses = {}, [f"case stopped: {type(error).__name__}: {error}"]
            for loop in RUNNING:
                loop.running = False
            RUNNING.clear()
            await Timer(100, "ns")
        result.update(name=name, f_ref=f_ref, misses=misses, passed=not misses, kind=getattr(case, "__name__", ""),
                      offset_s=options.get("offset_s", 0.0), sim_s=now_s() - began)
        results.append(result)
        note = f" ({result['note']})" if result.get("note") else ""
        dut._log.info("%s: %s%s", name, "pass" if not misses else "; ".join(misses), note)
        output.write_text(json.dumps({"planned": len(cases), "outcomes": results}, indent=1))
