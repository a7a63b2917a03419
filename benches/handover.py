"""The hand-over on the whole loop on transistors (handover bench).

The whole ks_pll with its own bias, filter, PFD and pumps, in the band of the logic's cold start. Its VCO
runs in search mode (SSEN low) with PRESET high, FLLEN and DZSEL low, as the sequencer leaves it before the
hand-over. The open run measures the steady tank. The closed run is the same deck up to a few reference
periods before the hand-over; then the reference runs at 1/N of the tank's frequency with its edges aimed
at a preset phase error at the first sample in lock and in step with DIVCK, as the frequency loop leaves
them, and at one reference edge PRESET falls and SSEN, FLLEN and DZSEL rise, as HANDOVER does it. The
closed run's tank does not repeat the open run's phase exactly (60-110 ps apart at the hand-over in the
runs so far), so the bench prints the preset error it got. The sub-sampling loop must settle from it with
no slipped cycle and the dead-zone PFD silent.
"""

import time

import numpy as np

from kettle import lockpoint, measure, sim, wholeloop
from kettle.stimulus import REF_EDGE, REF_PERIOD, REF_SWING

N = 32
STEP = 5e-12                  # 50 steps a VCO cycle, as the loop bench
KICK_AT = 1e-9
REF_START = 20e-9
OPEN_RELEASE = 100e-9         # both runs let the dividers go here
NEW_PERIODS = 3               # the closed run's reference runs at 1/N of the tank this many periods before
                              # the first sample in lock
STEADY_SPAN = 150e-9          # the open tank's frequency over the two halves of this span before the hand-over
HAND_TIMES = (450e-9, 525e-9, 600e-9)   # the first of these after a steady span is the hand-over's
STEADY_LIMIT = 0.05e6         # Hz between the two halves: the reference's frequency is set from a steady tank
SETTLE_CYCLES = 150           # reference cycles after the hand-over
LAST_CYCLES = 10              # the settled phase error over these
SILENT_CYCLES = 20            # and the PFD over these
PRESET_ERROR = wholeloop.PRESET_ERROR
OPEN_MINUTES = 60
CLOSED_MINUTES = 300
MEASURED = ("xpll.refck", "xpll.vcop", "xpll.vcon", "xpll.vtune", "xpll.vctrl", "xpll.xlpf.nc1", "divck", "up",
            "dn", "xpll.xvco.pbias", "xpll.xvco.vpk", "xpll.xvco.ota_d1")
TANK = ("v(xpll.vcop)", "v(xpll.vcon)")


def reference(stop, switch=None, first=None, period=None):
    """The reference as the stimulus draws it (1 V p-p square through 50 ohm, 100 ps edges), resting at its
    mean until REF_START and then at its nominal period. After SWITCH (None: never), which falls in a low
    half of both, it rises at FIRST + k PERIOD instead.

    The nominal edges are written out up to SWITCH (or STOP) with no repeat, and the edges after SWITCH come
    from a behavioural source, so that no source sets a breakpoint after the controls change: the closed
    runs that stopped on ngspice's "timestep too small" each stopped at a breakpoint of a reference source
    (design note on the amplitude loop at the hand-over)."""
    top, half, t0 = REF_SWING / 2, REF_EDGE / 2, REF_START
    limit = stop if switch is None else switch
    points = [(0.0, 0.0), (t0, 0.0), (t0 + half, top)]
    for k in range(int((limit - t0) / REF_PERIOD) + 2):
        fall, rise = t0 + (k + 0.5) * REF_PERIOD, t0 + (k + 1) * REF_PERIOD
        points += [(fall - half, top), (fall + half, -top), (rise - half, -top), (rise + half, top)]
    if switch is not None:
        points = [(time, volts) for time, volts in points if time < switch]
    wave = " ".join(f"{time:.9e} {volts:g}" for time, volts in points)
    lines = [f"vrefnom refnom 0 pwl({wave})"]
    if switch is None:
        lines.append("brefsrc refsrc 0 v = v(refnom)")
    else:
        # x: the time since the last rise of the new edges; a rise is centred on x = 0, a fall on PERIOD / 2
        x = f"(time-{first:.9e}-{period:.9e}*floor((time-{first:.9e})/{period:.9e}))"
        high = f"{top:g}*min(1,min({x},{period / 2:.9e}-{x})/{half:.3e})"
        low = f"-{top:g}*min(1,min({period:.9e}-{x},{x}-{period / 2:.9e})/{half:.3e})"
        lines.append(f"brefsrc refsrc 0 v = time < {switch:.9e} ? v(refnom) : "
                     f"(time < {first - half:.9e} ? -{top:g} : ({x} < {period / 2:.9e} ? {high} : {low}))")
    lines.append("rrefsrc refsrc refin 50 $ source impedance of the reference")
    return "\n".join(lines)


def nominal_rises(stop):
    return list(REF_START + REF_PERIOD * np.arange(int((stop - REF_START) / REF_PERIOD) + 2))


def deck(context, band, preset, source, hand, stop):
    """The whole PLL from a kicked tank with the filter at its preset level. The reference is SOURCE,
    the dividers run from OPEN_RELEASE, and the controls change at HAND (None: never)."""
    vdd = context.vdd

    def rise(level_before, level_after):
        if hand is None:
            return f"{level_before}"
        return f"pwl(0 {level_before} {hand:.6e} {level_before} {hand + 100e-12:.6e} {level_after})"

    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else '0'}" for bit in range(4))
    return f"""{context.include('ks_sspd')}
{context.include('ks_pll')}
vdd vdd 0 {{vdd}}
{source}
* CONTROLS: the sequencer's outputs before the hand-over and at it
{bits}
vpreset preset 0 {rise(vdd, 0)}
vssen ssen 0 {rise(0, vdd)}
vfllen fllen 0 {rise(0, vdd)}
vdzsel dzsel 0 {rise(0, vdd)}
vdivrst divrst 0 pwl(0 {{vdd}} {OPEN_RELEASE:.6e} {{vdd}} {OPEN_RELEASE + 100e-12:.6e} 0)
xpll refin outp outn cklog divck tap16 up dn b0 b1 b2 b3 preset ssen fllen dzsel divrst vdd 0 ks_pll

* LOADS
{wholeloop.PLL_LOADS}

* START: TANK AT ITS COMMON MODE WITH A SMALL KICK, FILTER AT ITS PRESET LEVEL
ikick xpll.vcop xpll.vcon pulse(0 1m {KICK_AT:.3e} 10p 10p 10p 1)
{wholeloop.start_at(dict.fromkeys(("xpll.vctrl", "xpll.xlpf.nc1", "xpll.vtune"), preset) | wholeloop.WINDOW_SHUT)}
{wholeloop.amplitude_hold(context)}
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
"""


def simulate(context, name, body, minutes):
    _, saves = wholeloop.saved_nodes(context, body, MEASURED)
    guess = sim.dc_start(context, f"{name}_dc", body, saves)
    waves = sim.run(context, name, body, saves=saves, minutes=minutes, klu=True, guess=guess)
    sim.note(f"{name} run: whole PLL on transistors, {waves['_seconds']:.0f} s")
    return waves


def open_run(context, band, preset):
    """The VCO steady in search mode: its frequency, the tank's crossings and the dividers' delay."""
    stop = HAND_TIMES[-1]
    body = deck(context, band, preset, reference(stop), None, stop)
    waves = simulate(context, "open", body, OPEN_MINUTES)
    t = waves["time"]
    diff = waves[TANK[0]] - waves[TANK[1]]
    for hand_at in HAND_TIMES:
        start, middle = hand_at - STEADY_SPAN, hand_at - STEADY_SPAN / 2
        first = measure.frequency(t, diff, start=start, stop=middle, level=0.0)
        second = measure.frequency(t, diff, start=middle, stop=hand_at, level=0.0)
        sim.note(f"open run over {start * 1e9:.0f}-{hand_at * 1e9:.0f} ns: {first / 1e9:.6f} then "
                 f"{second / 1e9:.6f} GHz")
        if abs(second - first) <= STEADY_LIMIT:
            break
    sim.figure("open_drift_mhz", abs(second - first) / 1e6)
    if abs(second - first) > STEADY_LIMIT:
        raise measure.MeasureError(f"the open VCO is not steady to {STEADY_LIMIT / 1e6:.2f} MHz over "
                                   f"{STEADY_SPAN * 1e9:.0f} ns by {HAND_TIMES[-1] * 1e9:.0f} ns")
    f = measure.frequency(t, diff, start=start, stop=hand_at, level=0.0)
    divider = measure.crossings_in(t, waves["v(divck)"], context.vdd / 2, "rise", OPEN_RELEASE, None)
    if not len(divider) or abs(divider - hand_at).min() > REF_PERIOD:
        raise measure.MeasureError(f"DIVCK does not run at {hand_at * 1e9:.0f} ns in the open run")
    sim.figure("f_open_ghz", f / 1e9)
    sim.figure("hand_at_ns", hand_at * 1e9)
    at = np.searchsorted(t, hand_at)
    sim.note(f"open run: {f / 1e9:.6f} GHz over {start * 1e9:.0f}-{hand_at * 1e9:.0f} ns, VTUNE "
             f"{waves['v(xpll.vtune)'][at]:.4f} V")
    return {"f": f, "rise": measure.crossings(t, diff, 0.0, "rise"), "fall": measure.crossings(t, diff, 0.0, "fall"),
            "div": divider, "hand_at": hand_at}


def closed_timing(steady, t_ap):
    """The closed run's reference (the instant it leaves the nominal edges and its first new rise), hand-over
    and first sample in lock, from the open run's tank and DIVCK, whose edges the closed run repeats up to the
    last nominal reference edge.

    The dividers run from the open run's release in both runs, as the sequencer's divider reset leaves
    them, so the first sample in lock (FIRST) is taken at DIVCK's rise nearest the open run's steady span:
    one tank crossing after it, less t_ap and the preset error, within half a tank period of DIVCK. From
    NEW_PERIODS periods before FIRST the reference runs at 1/N of the tank, in step with DIVCK; the last
    nominal edge comes at least half a nominal period before that. The controls change 1 ns after the
    reference edge before FIRST, as the logic's registered outputs."""
    period = N / steady["f"]
    divider = steady["div"][np.argmin(abs(steady["div"] - steady["hand_at"]))]
    rise = steady["rise"]
    crossing = rise[np.argmin(abs(rise - (divider + t_ap + PRESET_ERROR)))]
    first = crossing - t_ap - PRESET_ERROR
    new = first - period * NEW_PERIODS
    nominal = [time for time in nominal_rises(first) if time <= new - REF_PERIOD / 2 - 3 * REF_EDGE][-1]
    switch = nominal + REF_PERIOD / 2 + REF_EDGE
    hand = first - period + 1e-9
    return period, (switch, new), first, hand


def main():
    context = sim.Context()
    began = time.monotonic()
    point = lockpoint.of_context(context)
    band = point.band
    preset = lockpoint.preset_level(context, point)
    t_ap, _ = wholeloop.sampler_aperture(context)
    sim.note(f"band {band}: the logic's lock band on the committed model ({point.describe()}); preset "
             f"{preset:.4f} V; t_ap {t_ap * 1e12:.3f} ps")
    sim.figure("band", band)

    steady = open_run(context, band, preset)
    period, (switch, new), first, hand = closed_timing(steady, t_ap)
    stop = first + (SETTLE_CYCLES - 1) * period + t_ap + period / 2
    body = deck(context, band, preset, reference(stop, switch, new, period), hand, stop)
    waves = simulate(context, "closed", body, CLOSED_MINUTES)
    sim.figure("closed_seconds", waves["_seconds"])

    t = waves["time"]
    diff = waves[TANK[0]] - waves[TANK[1]]
    edges = measure.crossings(t, waves["v(xpll.refck)"], context.vdd / 2, "rise")
    edges = edges[(edges > hand) & (edges + t_ap + period / N < t[-1])]
    errors = measure.phase_errors(t, diff, edges, t_ap)
    wholeloop.report("hand-over", errors)
    sim.figure("preset_error_ps", errors[0] * 1e12)
    # A slip is the error passing half a tank period and wrapping to the other side. The tank's crossings
    # between samples are not counted: a sampler's kick near a settled zero crossing can cross twice.
    slipped = np.flatnonzero(abs(np.diff(errors)) > period / N / 2)
    sim.figure("slips", len(slipped))
    if len(slipped):
        sim.note("slips after the samples at " + " ".join(f"{edges[index] * 1e9:.1f}" for index in slipped) + " ns")
    sim.figure("residual_ps", max(abs(errors[-LAST_CYCLES:])) * 1e12)
    sim.figure("pfd_pulses", wholeloop.pfd_pulses(context, waves, edges[-SILENT_CYCLES - 1], edges[-1]))
    sim.figure("pfd_pulses_after_handover", wholeloop.pfd_pulses(context, waves, hand, edges[-1]))
    before = measure.frequency(t, diff, start=hand - 100e-9, stop=hand, level=0.0)
    after = measure.frequency(t, diff, start=edges[0], stop=edges[0] + 80e-9, level=0.0)
    sim.note(f"closed run: tank {before / 1e9:.6f} GHz over the 100 ns before the hand-over, "
             f"{after / 1e9:.6f} GHz over 80 ns after it; reference {1 / period / 1e6:.4f} MHz")
    for index in range(0, len(edges), 10):
        at = np.searchsorted(t, edges[index])
        sim.note(f"REFCK {edges[index] * 1e9:.1f} ns: error {errors[index] * 1e12:.1f} ps, vtune "
                 f"{waves['v(xpll.vtune)'][at]:.4f} V, pbias {waves['v(xpll.xvco.pbias)'][at]:.4f} V, vpk "
                 f"{waves['v(xpll.xvco.vpk)'][at]:.4f} V")
    sim.note(f"handover bench: {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    sim.bench("handover", main)
