"""The SSPD and its pump on the real tank: the tank deck, its runs (DC starts and the amplitude loop's held
state), the open tank's lock runs, the pump walks, the shared aperture, and the sampler's start state that
the mismatch samples and the loop bench take. The sspd, loop and model benches run them."""

import os
import sys
from math import pi

import numpy as np

from . import junction, lockpoint, measure, netlist, sim
from .aperture import measure_aperture
from .stimulus import ADC_LOAD, REF_FREQUENCY, REF_PERIOD, reference

N = 32
F_TARGET = N * REF_FREQUENCY
STEP = 5e-12                # 50 steps a VCO cycle
KICK_AT = 0.5e-9
START = 1e-9                # reference source starts; counting starts one period later, the tank settled
PRESET_VTUNE = 0.9          # the DC start of the tank decks: from it the settle run starts by Newton at ff
VTUNE_SETTLE = 0.3e-9       # VTUNE steps this long before the reference edge that opens a segment, in the
                            # quiet end of the cycle, which the frequency of the segment before leaves out
WALK_STEP = 4e-12           # reference period this much shorter than N VCO periods: the walk's pace
WALK_START = -24e-12        # phase error aimed at for the first counted cycle
# At the end of the 6 ns hold the peak detector's coupling has not settled: the tank rises to about 1.01 V
# and the VCO moves by about 5 MHz over the next 30-40 ns (tt). Lock runs and walks count after it.
SETTLED_CYCLES = 4          # reference cycles left out at the start of a lock run, a walk or the closed loop
WALK_CYCLES = 11            # counted cycles
KSS_SPAN = 12e-12           # K_ss fitted within this distance of the zero
QUARTER = 64e-12            # a quarter VCO period: beyond it the charge turns back
PLATEAU_STEP = 12e-12       # the plateau walk's pace, from -QUARTER - PLATEAU_STEP
PLATEAU_CYCLES = 13         # counted cycles of the plateau walk, to about +QUARTER + PLATEAU_STEP
# The track-length check (make track-dependence) scales the reference's low half, in which the samplers track.
TRACK_SCALE = float(os.environ.get("KETTLE_TRACK_SCALE", "1"))
TANK_PROBES = ("v(vcop)", "v(vcon)", "v(refck)")
# ngspice time-outs only catch a run that hangs, so they sit far above a loaded run's time: in the whole run of
# 1dd8dc5 (twelve ngspice runs on 8 cores) the nominal aperture run passed the 6 minutes it had then
RUN_MINUTES = sim.RUN_MINUTES  # a short run (kettle/sim.py); the aperture run took 12.0 minutes in 9cd1656's whole run
SETTLE_MINUTES = 30         # a 120 ns settle run took up to 8.6 minutes in the whole run of 9cd1656
LONG_RUN_MINUTES = 55        # three times the 18.0 minutes of a plateau walk at ff in the whole run of 5d16242
WALK_PROBES = TANK_PROBES + ("i(vctrl)", "i(vdds)", "v(xsspd.sp)", "v(xsspd.sn)", "v(xsspd.pump)", "v(xsspd.ck)",
                             "v(xsspd.ckb)")
# Newton, gmin and source stepping fail on the tank with the sampler's floating nodes, and the transient
# operating point that follows hung at ff: these start it from the sampler's resting state.
NODESETS = ".nodeset " + " ".join(
    [f"v(xsspd.{node})=0.9" for node in ("hp", "hn", "dp", "dn")] + [f"v(vco{side})=0.9" for side in "pn"] +
    [f"v(xsspd.{sampler}.{node})={level}" for sampler in ("xswp", "xswn", "xsdp", "xsdn") for node, level in
     (("top", "1.8"), ("zg", "1.8"), ("bot", "0"), ("gate", "0"))])
RETRY_OPTIONS = ".option gminsteps=200 srcsteps=200 itl1=500"
# The VCO's amplitude loop starts from the operating point at full tail current and takes 60-80 ns to
# settle, while the tank's frequency moves by up to 115 MHz (tt). A settle run at the band and VTUNE
# gives these nodes their settled levels; each tank deck after it holds them there while the tank grows
# from its kick, and lets them go before the first counted reference edge.
AMPLITUDE_STATE = ("xvco.pbias", "xvco.vpk")
HOLD_UNTIL = 6e-9
# The pump's enable rises before the first reference edge, as the logic raises SSEN after the band
# search: with SSEN high at the operating point the enable gates' start state is far from the guess of
# the lock run (SSEN low), and at ff one mismatch draw's walk fell back to a transient operating point
# that stalled (design note on the stalled ff walk).
PUMP_ON = "pwl(0 0 0.4n 0 0.5n {vdd})"
POWER_UP = 1e-9
SETTLE_TIME = 120e-9
SETTLE_STEP = 10e-12        # 25 steps a VCO cycle: only the amplitude loop's level is kept from this run
SETTLE_CHECK = 10e-9        # the tail gate moves less than SETTLE_DRIFT over this end of the run
SETTLE_DRIFT = 2e-3
CP_MIRROR = "xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ as the FLL pump's input diode"


# A mismatch sample's decks: the PFD and the divide-by-16 only load REFCK and the first divider's output
# there (no pump follows the PFD in a tank deck), so they stand as their input charge. Both decks list them
# last, so that every device before them draws the same mismatch at the same seed in both. The walk at the
# typical corner, same placement, mismatch off: static error 5.104 ps against 5.159 with the cells, in 88 s
# of ngspice against 258 (design note on the sample deck); the nominal run prints that difference.
STAND_INS = {"pfd": "Cpfd_in refck 0 4f $ ks_pfd's clock input: 7.1 fC a rising edge at tt",
             "div16": "Cdiv16_in q2 0 6.4f $ ks_div16's input: 10.8 fC rising, 12.3 fC falling at tt"}


def tank(context, band, vtune_line, vctrl_line, ssen, ref_delay=0.0, ref_period=REF_PERIOD, extra="",
         stand_ins=False):
    """VCO, coil and every real load of the tank, with the SSPD, from a started tank and a reference.

    STAND_INS puts the PFD and the divide-by-16 as their input charge (a mismatch sample's decks). The VCO's
    SSEN is low in every deck, the pump's whatever SSEN says: the decks start the tank from held or
    interpolated states that the search-mode amplitude loop brings where it runs, and the lock mode's one
    purpose, its noise, is not in a transient."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else '0'}" for bit in range(4))
    pfd = STAND_INS["pfd"] if stand_ins else """xpfd refck divck 0 0 up upb dn dnb vdd 0 ks_pfd
Clog_up up 0 3f $ lock detector input, estimate
Clog_dn dn 0 3f $ lock detector input, estimate"""
    div16 = STAND_INS["div16"] if stand_ins else """xdiv16 q2 0 divck tap16 vdd 0 ks_div16
Cw_divck divck 0 20f $ wire estimate, 200 um from the divider
Clog_tap tap16 0 5f $ logic counter input, estimate"""
    return f"""{context.include('ks_sspd')}
.option klu
{NODESETS}
vdd vdd 0 {{vdd}}
{reference(ref_delay, start=START, period=ref_period, low_share=TRACK_SCALE / 2)}
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate, 300 um to the SSPD and PFD
Clog_ck cklog 0 5f $ logic clock input, estimate
* CONTROLS
{bits}
vssen ssen 0 {ssen}
{vtune_line}
{vctrl_line}
* OSCILLATOR AND ITS LOADS
xvco vcop vcon vtune b0 b1 b2 b3 ibvco 0 vdd 0 ks_vco $ SSEN low: the amplitude loop settles each deck's start
xcoil vcop vcon 0 ks_coil
Cw_vcop vcop 0 20f $ wire estimate, tank routing to three loads
Cw_vcon vcon 0 20f $ wire estimate, tank routing to three loads
vdds vdds 0 {{vdd}} $ the SSPD's own supply, for its power
xsspd vcop vcon refck q2 ssen ibss vctrl vdds 0 ks_sspd
xdiv2 vcop vcon 0 q2 q2b vdd 0 ks_div2
xout vcop vcon outp outn ibout vdd 0 ks_outbuf
{ADC_LOAD}
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
{extra}
* LOADS THAT A SAMPLE'S DECK STANDS IN FOR, LAST: the devices before them draw the same mismatch in both decks
{pfd}
{div16}
* START: TANK AT ITS COMMON MODE WITH A SMALL KICK
ikick vcop vcon pulse(0 1m {KICK_AT:.3e} 10p 10p 10p 1)
"""


def held_at_start(levels, until=0.0):
    """Holds each node at its level in the operating point and up to UNTIL, then lets go.

    It does what .ic should do: where the operating point needs source stepping, ngspice scales the .ic
    values down with the sources.
    """
    return "\n".join(f"bstart_{node.replace('.', '_')} {node} 0 i = time > {until:.3e} ? 0 : v({node}) - {volts:.6f}"
                     for node, volts in levels.items())


def held(vtune):
    """VTUNE from a source, and the pump's output held at the same voltage by the ammeter."""
    return f"vtune vtune 0 {vtune:.5f}", f"vctrl vctrl 0 {vtune:.5f} $ ammeter, holds the pump's output"


GUESSES = {}     # the DC start of the last tank deck, for each run folder, corner and bank setting
STATES = {}      # the amplitude loop's state at the end of the last tank deck, likewise


class Run:
    """Runs the decks, saving only what the figures, the stress and the junction checks read."""

    def __init__(self, context, stand_ins=False):
        self.context = context
        self.stand_ins = stand_ins      # the PFD and the divide-by-16 as their input charge (tank)
        self.worst = (0.0, "", "", 0.0)
        self.forward = (-np.inf, "", 0.0)
        self.seconds = {}

    def sim(self, name, body, probes=(), nominal=False, minutes=RUN_MINUTES, start=None):
        """Runs BODY; a tank deck starts from its bank's DC start, found from START (name, body) when given."""
        context = self.context
        key = (str(context.folder), context.corner)
        tank_deck = NODESETS in body
        # a DC start for each band: at ff a deck started from another band's solution ran past its time-out
        bank = (*key, self.stand_ins, tuple(line for line in body.splitlines() if line.startswith("vb")))
        if tank_deck:
            if key not in STATES and not name.startswith("settle"):
                self.settle(lockpoint.of_context(context).band, PRESET_VTUNE)
            if key in STATES and not name.startswith("settle"):
                body += "\n" + held_at_start(STATES[key], HOLD_UNTIL)
        text = f'.include "{context.netlist}"\n{context.include("ks_sspd")}\n{body}'
        devices = netlist.flatten(text, None, context.folder)
        junctions = junction.junctions(text, context.folder)
        nodes = {node for device in devices for node in device[1:]}
        nodes |= {node for item in junctions for node in item[1:]}
        vectors = [f"v({node})" for node in sorted(nodes - {"0"})]
        vectors += [probe for probe in probes if probe not in vectors]
        if tank_deck and not GUESSES.get(bank):
            if start:   # found with mismatch off: with a sample's mismatch the ff DC start ran past 5 minutes
                GUESSES[bank] = sim.dc_start(context, f"{start[0]}_dc", start[1], vectors, nominal=True)
            else:
                GUESSES[bank] = sim.dc_start(context, f"{name}_dc", body, vectors, nominal=nominal)
        try:
            waves = sim.run(context, name, body, saves=vectors, nominal=nominal, minutes=minutes,
                            guess=GUESSES.get(bank) if tank_deck else None)
        except sim.SimulationError as error:
            if "op failed" not in str(error).lower() or NODESETS not in body:
                raise
            print(f"{name}: {error}; run again with {RETRY_OPTIONS}", file=sys.stderr)
            waves = sim.run(context, name, body.replace(NODESETS, f"{NODESETS}\n{RETRY_OPTIONS}"), saves=vectors,
                            nominal=nominal, minutes=minutes)
        if tank_deck:
            GUESSES[bank] = sim.dc_guess(waves, ("v(vcop)", "v(vcon)")) or GUESSES.get(bank)
        if name.startswith("settle"):
            STATES[key] = {node: float(waves[f"v({node})"][-1]) for node in AMPLITUDE_STATE}
        self.worst = max(self.worst, measure.stress(devices, waves), key=lambda item: item[0])
        self.forward = max(self.forward, junction.worst_forward(junctions, waves), key=lambda item: item[0])
        self.seconds[name] = self.seconds.get(name, 0.0) + waves["_seconds"]
        return waves

    def merge(self, other):
        """Stress, forward bias and run times of another Run of the same bench (run beside this one)."""
        self.worst = max(self.worst, other.worst, key=lambda item: item[0])
        self.forward = max(self.forward, other.forward, key=lambda item: item[0])
        for name, seconds in other.seconds.items():
            self.seconds[name] = self.seconds.get(name, 0.0) + seconds

    def settle_deck(self, band, vtune):
        """The settle run's deck: the open tank at BAND and VTUNE, its tail gate at VDD over the first POWER_UP."""
        context = self.context
        extra = CP_MIRROR + f"\nbpowerup xvco.pbias 0 i = time > 0 && time < {POWER_UP:.3e} ? v(xvco.pbias) - {context.vdd:.4f} : 0"
        return tank(context, band, *held(vtune), "0", extra=extra, stand_ins=self.stand_ins) + \
            f".tran {SETTLE_STEP:.3e} {SETTLE_TIME:.6e} 0 {SETTLE_STEP:.3e}\n"

    def preset_start(self, band, vtune=PRESET_VTUNE):
        """(name, body) whose DC solution, with mismatch off, starts the tank decks at BAND: the settle deck at VTUNE."""
        return f"start_b{band}_{vtune:.3f}", self.settle_deck(band, vtune)

    def settle(self, band, vtune, start_vtune=None):
        """The amplitude loop settled on the open tank at BAND and VTUNE, from a power-up.

        The tail gate is taken to VDD over the first POWER_UP and let go, as its 2.5 pF to VDD holds it
        while the supply comes up; from the DC operating point instead the tail starts at full current and
        the tank at 1.3-1.8 V, which no power-up does. The operating point itself stays the plain DC one,
        the start guess of the decks after it (at ff they stall in their operating point without one).
        """
        start = None if start_vtune is None else self.preset_start(band, start_vtune)
        waves = self.sim(f"settle_b{band}_{vtune:.3f}", self.settle_deck(band, vtune), TANK_PROBES,
                         minutes=SETTLE_MINUTES, start=start)
        t, tail = waves["time"], waves["v(xvco.pbias)"]
        drift = np.ptp(tail[t >= t[-1] - SETTLE_CHECK])
        print(f"settle: tail gate {tail[-1]:.4f} V, moving {drift * 1e3:.2f} mV over the last "
              f"{SETTLE_CHECK * 1e9:.0f} ns", file=sys.stderr)
        if drift > SETTLE_DRIFT:
            raise measure.MeasureError(f"settle: the amplitude loop still moves {drift * 1e3:.1f} mV at "
                                       f"{SETTLE_TIME * 1e9:.0f} ns")


def lean(run, name, band, vtunes, nominal=False, skip=0, start=None):
    """Open tank with the sampler running, VTUNE stepping once a reference period after SKIP periods: the
    frequency of each step over one whole period, and the tank crossings and reference buffer delay of the run."""
    context = run.context
    edges = [START + (skip + index + 1) * REF_PERIOD for index in range(len(vtunes) + 1)]
    points = [(0.0, vtunes[0])]
    for edge, (before, after) in zip(edges[1:], zip(vtunes, vtunes[1:])):
        points += [(edge - VTUNE_SETTLE, before), (edge - VTUNE_SETTLE + 50e-12, after)]
    wave = "pwl(" + " ".join(f"{time:.6e} {volts:.5f}" for time, volts in points) + ")"
    stop = edges[-1] + 0.5e-9
    body = tank(context, band, f"vtune vtune 0 {wave}", f"vctrl vctrl 0 {wave} $ holds the idle pump's output", "0",
                extra=CP_MIRROR, stand_ins=run.stand_ins) + f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    waves = run.sim(name, body, TANK_PROBES, nominal=nominal, start=start)
    t, diff = waves["time"], waves["v(vcop)"] - waves["v(vcon)"]
    refck = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    found = [refck[np.argmin(abs(refck - edge))] for edge in edges]
    if max(abs(np.array(found) - edges)) > 1e-9:
        raise measure.MeasureError(f"{name}: reference edges missing")
    frequencies = [measure.frequency(t, diff, start=a, stop=b - VTUNE_SETTLE, level=0.0) for a, b in zip(found, found[1:])]
    return frequencies, measure.crossings(t, diff, 0.0, "rise"), found[0] - edges[0]


def reference_delay(rising, f_vco, buffer_delay, t_ap, period, cycle, error):
    """Delay of the reference source putting the given phase error at REFCK edge number CYCLE (from 0).

    The open tank keeps its phase from the lean run at the same VTUNE: crossings past that run's end
    are extended at its measured frequency.
    """
    instant = START + (cycle + 1) * period + buffer_delay + t_ap
    last = rising[-1]
    crossing = last + np.ceil((instant - last) * f_vco) / f_vco if instant > last else \
        rising[np.argmin(abs(rising - instant))]
    return (crossing - error - instant) % (1 / f_vco)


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


def walk_cycles(context, waves, skip, cycles, t_ap, label):
    """The walk's counted reference edges (CYCLES + 1 after SKIP), and each cycle's phase error and pump charge."""
    t = waves["time"]
    edges = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    counted = edges[skip:skip + cycles + 1]
    if len(counted) < cycles + 1:
        raise measure.MeasureError(f"walk: {len(counted)} reference edges, need {cycles + 1}")
    errors = measure.phase_errors(t, waves["v(vcop)"] - waves["v(vcon)"], counted[:-1], t_ap)
    charges = []
    for start, end in zip(counted[:-1], counted[1:]):
        inside = (t >= start) & (t <= end)
        charges.append(float(np.trapezoid(waves["i(vctrl)"][inside], t[inside])))
    for error, charge in zip(errors, charges):
        print(f"{label}: error {error * 1e12:8.2f} ps  charge {charge * 1e15:8.3f} fC", file=sys.stderr)
    return counted, errors, np.array(charges)


def plateau_walk(run, band, vtune, t_ap, lock):
    """Pump charge per cycle over a quarter VCO period each side of the zero: the pump's two plateaus.

    Returns the errors, the charges, and the largest charge each way (the second as a magnitude).
    """
    context = run.context
    f_vco, rising, buffer_delay = lock
    period = N / f_vco - PLATEAU_STEP
    delay = reference_delay(rising, f_vco, buffer_delay, t_ap, period, SETTLED_CYCLES, -QUARTER - PLATEAU_STEP)
    stop = START + delay + (SETTLED_CYCLES + PLATEAU_CYCLES + 1) * period + 0.5e-9
    body = tank(context, band, *held(vtune), PUMP_ON, delay, period, extra=CP_MIRROR, stand_ins=run.stand_ins) + \
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    name = f"plateau_b{band}_{vtune:.3f}" + ("_stand_ins" if run.stand_ins else "")
    waves = run.sim(name, body, WALK_PROBES, minutes=LONG_RUN_MINUTES)
    _, errors, charges = walk_cycles(context, waves, SETTLED_CYCLES, PLATEAU_CYCLES, t_ap, "plateau walk")
    # The walk's pace is its step only while the tank holds its frequency: at tt it grows from 14 to 21 ps
    # a cycle (from 12 to 17 at ss, 13 to 14 at ff), so within half a step of the quarter it can land no
    # point (tt, 0d9f145: 51.0 ps, then 71.9). The points within a whole step of the quarter count.
    inside = abs(errors) <= QUARTER + PLATEAU_STEP
    if not (errors[inside].min() < -0.8 * QUARTER and errors[inside].max() > 0.8 * QUARTER):
        raise measure.MeasureError(f"plateau walk: the error spans {errors.min() * 1e12:.1f} to "
                                   f"{errors.max() * 1e12:.1f} ps, not a quarter VCO period each side")
    return errors, charges, float(charges[inside].max()), float(-charges[inside].min())


def switch_on_step(t, wave, on, cycle):
    """Jump of a sampler input's mean over one VCO cycle across the switch-on edge ON."""
    before = (t >= on - cycle) & (t < on)
    after = (t >= on) & (t < on + cycle)
    if before.sum() < 3 or after.sum() < 3:
        raise measure.MeasureError("walk: a switch-on edge too near the run's ends")
    return float(np.trapezoid(wave[after], t[after]) - np.trapezoid(wave[before], t[before])) / cycle


def pump_windows(context, waves, counted, t_ap, cycles):
    """The pump's windows over the COUNTED cycles of a walk, as (rise, fall) of PUMP at VDD/2, and the
    sampling instant (CKB's edge plus t_ap) that opens each; fewer than CYCLES - 1 windows fail."""
    t, pump = waves["time"], waves["v(xsspd.pump)"]
    rises = measure.crossings_in(t, pump, context.vdd / 2, "rise", counted[0], counted[-1])
    falls = measure.crossings_in(t, pump, context.vdd / 2, "fall", counted[0], counted[-1] + 2e-9)
    windows = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if len(windows) < cycles - 1:
        raise measure.MeasureError(f"walk: {len(windows)} pump windows in {cycles} cycles")
    return windows, [counted[np.searchsorted(counted, rise) - 1] + t_ap for rise, _ in windows]


def walk(run, band, vtune, t_ap, lock):
    """Pump charge per reference cycle against phase error, the VCO open loop at BAND and VTUNE."""
    context = run.context
    f_vco, rising, buffer_delay = lock
    period = N / f_vco - WALK_STEP
    delay = reference_delay(rising, f_vco, buffer_delay, t_ap, period, SETTLED_CYCLES, WALK_START)
    stop = START + delay + (SETTLED_CYCLES + WALK_CYCLES + 1) * period + 0.5e-9
    body = tank(context, band, *held(vtune), PUMP_ON, delay, period, extra=CP_MIRROR, stand_ins=run.stand_ins) + \
        f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n"
    name = f"walk_b{band}_{vtune:.3f}" + ("_stand_ins" if run.stand_ins else "")
    waves = run.sim(name, body, WALK_PROBES, minutes=LONG_RUN_MINUTES)
    t = waves["time"]
    counted, all_errors, all_charges = walk_cycles(context, waves, SETTLED_CYCLES, WALK_CYCLES, t_ap, "walk")
    errors, charges = stable_segment(all_errors, all_charges)
    static = measure.static_error(errors, charges)
    near = abs(errors - static) <= KSS_SPAN
    if near.sum() < 3:
        near = np.argsort(abs(errors - static))[:3]
        print(f"walk: fewer than 3 cycles within {KSS_SPAN * 1e12:.0f} ps of the zero; K_ss from the 3 nearest",
              file=sys.stderr)
    cycle = float(np.median(np.diff(counted)))
    kss = np.polyfit(errors[near], charges[near], 1)[0] / cycle / (2 * pi * f_vco)

    inside = (t >= counted[0]) & (t <= counted[-1])
    windows, sampling = pump_windows(context, waves, counted, t_ap, WALK_CYCLES)
    track_clock = waves["v(xsspd.ck)"]
    ons = measure.crossings_in(t, track_clock, context.vdd / 2, "rise", counted[0], counted[-1])
    offs = measure.crossings_in(t, waves["v(xsspd.ckb)"], context.vdd / 2, "rise", counted[0], counted[-1] + 2e-9)
    tracks = [offs[offs > on][0] - on for on in ons if np.any(offs > on)]
    sampling_edges = [offs[offs > edge][0] - edge for edge in counted[:-1] if np.any(offs > edge)]
    if len(sampling_edges) < WALK_CYCLES or len(tracks) < WALK_CYCLES - 1:
        raise measure.MeasureError(f"walk: {len(sampling_edges)} sampling edges and {len(tracks)} tracks in "
                                   f"{WALK_CYCLES} cycles")
    # the step before each counted sampling edge, and those of the cycles near the zero (the loop's lock)
    steps, near_steps = [], []
    for edge, error in zip(counted[1:], all_errors[1:]):
        before = ons[(ons < edge) & (ons > edge - REF_PERIOD)]
        if not len(before):
            continue
        pair = [switch_on_step(t, waves[f"v(xsspd.{side})"], before[-1], 1 / f_vco) for side in ("sp", "sn")]
        steps += pair
        if abs(error - static) <= KSS_SPAN:
            near_steps += pair
    if not near_steps:
        raise measure.MeasureError("walk: no switch-on before a cycle near the zero")
    sides = [waves["v(xsspd.sp)"][inside], waves["v(xsspd.sn)"][inside]]
    means = [float(np.trapezoid(side, t[inside]) / (counted[-1] - counted[0])) for side in sides]
    power = -np.trapezoid(waves["i(vdds)"][inside], t[inside]) / (counted[-1] - counted[0]) * context.vdd
    return {"static": static, "static_size": measure.static_error_magnitude(errors, charges), "kss": kss,
            "window": float(np.mean([fall - rise for rise, fall in windows])), "track": float(np.mean(tracks)),
            "refck_to_ckb": float(np.mean(sampling_edges)), "switch_on_step": float(max(near_steps, key=abs)), "switch_on_step_max": float(max(steps, key=abs)),
            "t_pump": float(np.mean([(rise + fall) / 2 - at for (rise, fall), at in zip(windows, sampling)])),
            "means": means, "minimum": float(min(side.min() for side in sides)),
            "swing": (float(sides[0].min()), float(sides[0].max())), "power": power}


APERTURES = {}


def shared_aperture(context, run, check):
    """t_ap once for each bench process and corner: two fit calls of the model bench share it."""
    key = (str(context.folder), context.corner, check)
    if key not in APERTURES:
        APERTURES[key] = measure_aperture(context, run.sim, check)
    return APERTURES[key]


# A mismatch sample works at its corner's lock point of the logic's cold start (band and the model's VTUNE,
# kettle.lockpoint, computed in its own run), and starts its amplitude loop from the state that the nominal
# run's settle run at that point ended in, instead of searching and settling: the walk sets its reference
# period and placement from a lock run of the sample's own tank there, so the static error does not depend
# on the point or the state being exact. A sample's tank runs 0.7-5.6 MHz away from the nominal one at the
# same VTUNE (tt seeds 1-3), which moves an unplaced walk's pace by 1.4-11.7 ps a cycle: the lock run stays
# (design note on a sample's walk placed from the nominal lock run). The nominal run settles at the same
# point before its secant search, so both hold the same state.
# SAMPLE_T_AP: `signoff sim` of the sspd bench at each corner on the circuits of 9e23d24 (the sampler's
# follower at 480 uA, the pump at 38 uA), unchanged since.
SAMPLE_T_AP = {"tt": 86.749e-12, "ss": 104.831e-12, "ff": 69.402e-12}
# The nominal run fails when its own t_ap or amplitude state has left these, so the samples never use a stale one.
SAMPLE_T_AP_DRIFT = 0.5e-12
SAMPLE_STATE_DRIFT = 3e-3     # V, tail gate or peak detector
# SAMPLE_STATE: the nominal run's settle run at the cold start's point, `signoff sim` of the sspd bench at
# each corner on the cells of 9ba0d2d with the lock-point change (the band 7, 3 and 13 states before it were
# 6.3, 15.1 and 2.5 mV away on the tail gate). With the preset at 0.36 VDD the points are tt band 6 at
# 0.498 V, ss band 2 at 0.479 V and ff band 11 at 0.657 V on transistors, and the sspd bench's states there
# are within 1.6 mV of these. The loop bench's decks hold the same state (benches.loop).
SAMPLE_STATE = {"tt": {"xvco.pbias": 1.0734, "xvco.vpk": 0.9790},
                "ss": {"xvco.pbias": 1.0216, "xvco.vpk": 0.9170},
                "ff": {"xvco.pbias": 1.1603, "xvco.vpk": 1.0691}}
