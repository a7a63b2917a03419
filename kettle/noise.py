"""Noise sources of the loop on the schematic, from simulated sensitivities and .noise (model and noise benches)."""

import subprocess
import time
from math import pi

import numpy as np

from . import measure, netlist, raw, sim
from .stimulus import ADC_LOAD, REF_PERIOD, reference
from .tank import KICK_A, WARM, start_state

BOLTZMANN = 1.380649e-23
STEP = 2.5e-12                  # 100 steps a VCO cycle
SETTLED = 28e-9                 # the warm start's own amplitude transient (about 7 %) has died by here
SEARCH_RUN = 40e-9              # the search-mode settle run that gives the lock-mode decks their start
KICK_START = 36e-9              # end of the settled window; the tail and tail gate kicks come here
GATE_END = 66e-9                # each kick response is read up to here, then the ISF kicks
GATE_KICK = 10e-15              # about 50 uA of tail current for a few ns
TAIL_KICK = 50e-15              # into the tail node: 1.5 % of the tail current for a ns
GATE_DECAY = 0.1                # the response's last 3 ns must be under this share of its peak, or else
HELD_STEADY = 0.03              # their mean within this share of the 3 ns before (a step held beyond the run)
KICKS = 20
KICK_SPACING = 2.8e-9           # plus a random part of a period, so the kicks land at spread phases
KICK_PEAK = 16e-3               # triangle of 5 ps a side: 80 fC, about 25 mrad at the ISF's peak
KICK_EDGE = 5e-12
KICK_SEED = 1
AFTER_KICK = 1.8e-9             # the amplitude settles before the phase is read again
FIT_WINDOW = 0.8e-9
NOMINAL_PERIOD = 1 / 3.92e9
HARMONICS = 3
MAX_GAP = 0.35 * 2 * pi         # widest stretch of the cycle without a kick that the fit accepts
PHASES = 24                     # bias points over one cycle for the device noise
NOISE_GRID = "dec 10 1e3 1e11"
FLICKER_AT = 1e4                # flicker coefficient read here
WHITE_AT = 1e9                  # white level read here
HOLD_AT = (1e8, 2e8)            # the hold node must read the same capacitance at both
REF_START = 2e-9
REST_MATCH = 0.03               # V, a node of the amplitude loop at rest against its mean while running
DETECTOR = ("xmfp", "xmfn")     # the peak detector's followers in ks_vco
DETECTOR_OUTPUT = "vpk"
REFERENCE = ("xma2", "vrep")    # the lock amplifier's replica input and its node: the loop's noise is referred here
REF_STEP = 0.5e-6               # A into the replica node, each way: about 11 mV there, 3 MHz on the tank
REF_STEP_EDGE = 20e-12
REF_END = KICK_START + 100e-9   # the response has a few ns of delay and an 8 ns time constant at ss: over a
                                # 30 ns window a first-order fit read 39 % more frequency than over 100 ns
TAU_GRID = np.logspace(np.log10(0.2e-9), np.log10(1e-3), 400)  # s, the loop's time constants tried
OFFSET_SWEEP = (0.0, 0.8, 0.05)     # V on the followers' gates at rest: the output is linear within 1 mV over a step
HELD_CHECK = ("vpk", "detp", "vrep", "ota_d1")  # held one at a time beside the gate: the nodes held before
# the rest deck's other held nodes, as tank_deck and rest_body set them
REST_HELD = ("vctrl (the disabled pump's output, at VTUNE)", "vtune_src (VTUNE, behind the filter's 3 kohm)",
             "refsrc (the reference at rest, through 50 ohm)", "b0-b3 (the band)",
             "hp_on, hn_on, pump_on, vctrl_a, vctrl_b (the pump's own copies, apart from the loop)")
LEESON_Q = 10                   # the coil's Q, which sets the tank's
LEESON_F = 2                    # noise factor: the pairs' noise taken equal to the tank's loss
GRID = np.logspace(3, 8, 101)   # the sources' PSDs are given on this grid, Hz
# SSEN high: the amplitude loop in lock, long after the hand-over, from the operating point on; the
# settle run before them has it low, as in the search and acquisition
VCO_LINE = "xvco vcop vcon vtune b0 b1 b2 b3 ibvco vdd vdd 0 ks_vco"
VCO_SEARCH_LINE = "xvco vcop vcon vtune b0 b1 b2 b3 ibvco 0 vdd 0 ks_vco"
CP_MIRROR = "xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the FLL pump's mirror input"


# NETLIST READING

def subckt_lines(text, name):
    """Statements of one subcircuit, lower case, continuations joined."""
    lines, inside = [], False
    for raw_line in text.lower().splitlines():
        line = raw_line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            lines.append(line)
        elif words[0] == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise netlist.NetlistError(f"subcircuit {name} not found")


def instance(text, subckt, name):
    """Model and key=value parameters of one instance inside SUBCKT."""
    for line in subckt_lines(text, subckt)[1:]:
        words = line.split()
        if words[0] == name:
            plain = [word for word in words[1:] if "=" not in word]
            return plain[-1], [word for word in words[1:] if "=" in word]
    raise netlist.NetlistError(f"{subckt} has no instance {name}")


def vco_devices(context):
    """The VCO's MOS devices on the tank nodes, its tail node, and the devices that feed the tail."""
    devices = netlist.flatten(context.cells, VCO_LINE)
    tank = [device for device in devices if {device.d, device.s} & {"vcop", "vcon"}]
    if len(tank) < 2:
        raise measure.MeasureError(f"found {len(tank)} devices on the tank nodes")
    tails = {device.s for device in tank} - {"0", "vdd", "vcop", "vcon"}
    if len(tails) != 1:
        raise measure.MeasureError(f"no single tail node among the pairs' sources {sorted(tails)}")
    tail = tails.pop()
    feeding = [device for device in devices if device.d == tail and device not in tank]
    if not feeding:
        raise measure.MeasureError(f"no device feeds the tail node {tail}")
    return tank, tail, feeding


def gate_network(context, gate, tail):
    """Nodes reached from the tail gate through MOS terminals, short of the supplies, tank and tail."""
    devices = netlist.flatten(context.cells, VCO_LINE)
    stop = {"0", "vdd", "vcop", "vcon", "vtune", tail}
    found, frontier = {gate}, [gate]
    while frontier:
        node = frontier.pop()
        for device in devices:
            if node in device[1:]:
                for other in device[1:]:
                    if other not in found and other not in stop:
                        found.add(other)
                        frontier.append(other)
    return sorted(found)


def sampler_nodes(context):
    """Input and held node of the first sampler inside ks_sspd."""
    text = (context.root / "cells" / "ks_sspd.spice").read_text()
    pairs = []
    for line in subckt_lines(text, "ks_sspd")[1:]:
        plain = [word for word in line.split() if "=" not in word]
        if plain[-1] == "ks_bootsw" and plain[0].lower().startswith("xsw"):   # XSD*: the dummies
            pairs.append((plain[1], plain[2]))
    if len(pairs) != 2:
        raise measure.MeasureError(f"ks_sspd holds {len(pairs)} samplers, expected 2")
    return pairs[0]


# DECKS

def bits(band, vdd):
    return "\n".join(f"vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))


def warm_start(state):
    """The tank started where it runs: the slow nodes (amplitude loop, tail, varactor gates, bank bias) at
    STATE, the coil carrying the current of the held swing, released at 0. From the operating point the
    amplitude loop takes about 60 ns to settle."""
    return "\n".join([".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in state.items()),
                      f"ikick_start vcop vcon pwl(0 {KICK_A:.4g} 10p 0) $ coil current of the held swing"])


def search_settled(context, band, vtune, held):
    """The slow nodes settled at BAND and VTUNE by the amplitude loop as it runs while SSEN is low, from the
    vco bench's band change states (interpolated over the band code), their means over the run's last 2 ns.
    In lock the loop is too slow to bring the interpolated start (16 mV off on the tail gate at ss) where
    it runs, and the hand-over leaves it there."""
    body = tank_deck(context, band, vtune, start=warm_start(start_state(held, band))).replace(VCO_LINE, VCO_SEARCH_LINE)
    waves = sim.run(context, "noise_settle", body + f".option klu\n.tran {STEP:.3e} {SEARCH_RUN:.6e} 0 {STEP:.3e}\n",
                    saves=tuple(f"v({node})" for node in WARM))
    t = waves["time"]
    return {node: float(np.mean(measure.node_voltage(waves, node)[t > SEARCH_RUN - 2e-9])) for node in WARM}


def tank_deck(context, band, vtune, extra="", start=None):
    """VCO, coil and every load of the tank, the reference at rest (the SSPD holds), VTUNE held.

    START, from warm_start, replaces the start-up kick."""
    return f"""{context.include('ks_sspd')}
vdd vdd 0 {{vdd}}
vrefsrc refsrc 0 dc 0 $ the reference at rest, at its mean
rrefsrc refsrc refin 50 $ source impedance of the reference
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate
Clog_ck cklog 0 5f $ logic clock input, estimate
{bits(band, context.vdd)}
vtune_src vtune_src 0 {vtune}
rtune vtune_src vtune 3k $ output resistance of the loop filter
vctrl vctrl 0 {vtune} $ holds the disabled pump's output
{VCO_LINE} $ SSEN high: the amplitude loop in lock
xcoil vcop vcon 0 ks_coil
Cw_vcop vcop 0 20f $ wire estimate
Cw_vcon vcon 0 20f $ wire estimate
xsspd vcop vcon refck q2 0 ibss vctrl vdd 0 ks_sspd
xdiv2 vcop vcon 0 q2 q2b vdd 0 ks_div2
xdiv16 q2 0 divck tap16 vdd 0 ks_div16
Cw_divck divck 0 20f $ wire estimate
Clog_tap tap16 0 5f $ logic counter input, estimate
xout vcop vcon outp outn ibout vdd 0 ks_outbuf
{ADC_LOAD}
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
{CP_MIRROR}
{start or "ikick_start vcop vcon pulse(0 10m 0.5n 10p 10p 20p 1) $ starts the tank, 0.2 pC"}
{extra}
"""


def kick_times(count=KICKS, seed=KICK_SEED):
    """Kick instants: a fixed spacing plus a seeded random part of a period, so they cover the cycle."""
    offsets = np.random.default_rng(seed).uniform(0, 1, count) * NOMINAL_PERIOD
    return GATE_END + np.arange(count) * KICK_SPACING + offsets


def kick_source(times, node="vcop"):
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_EDGE:.6e} 0", f"{t:.6e} {KICK_PEAK:g}", f"{t + KICK_EDGE:.6e} 0"]
    return f"ikick 0 {node} pwl({' '.join(points)})"


def replica(tag, model, params, volts):
    """One device held at a bias point, its drain current through a sense source, read out at 1 V/A."""
    d, g, s, b = volts
    return "\n".join([
        f"v{tag}d {tag}_d 0 {d:.5f}", f"v{tag}g {tag}_g 0 {g:.5f} ac 1", f"v{tag}s {tag}_s 0 {s:.5f}",
        f"v{tag}b {tag}_b 0 {b:.5f}", f"v{tag}i {tag}_dd {tag}_d 0",
        f"x{tag} {tag}_dd {tag}_g {tag}_s {tag}_b {model} {' '.join(params)}",
        f"h{tag} {tag}_o 0 v{tag}i 1"])


# MEASUREMENTS ON WAVES

def phase_step(rise, fall, kick, before, after, stop):
    """Phase shift in radians (positive: advanced) from a kick at KICK.

    The crossings before and after are each fitted as a line in the half-period count, with one offset
    for falling crossings shared by both, and the two lines are compared at the kick.
    """
    times, kinds, late = [], [], []
    for start, end, flag in ((before, kick - KICK_EDGE, 0.0), (after, stop, 1.0)):
        for edges, kind in ((rise, 0.0), (fall, 1.0)):
            inside = edges[(edges >= start) & (edges <= end)]
            times += list(inside)
            kinds += [kind] * inside.size
            late += [flag] * inside.size
    times, kinds, late = np.array(times), np.array(kinds), np.array(late)
    if np.count_nonzero(late == 0) < 4 or np.count_nonzero(late == 1) < 4:
        raise measure.MeasureError(f"kick at {kick:.4g} s: fewer than 4 crossings on a side")
    early = np.sort(times[late == 0])
    half = np.median(np.diff(early))
    count = np.round((times - early[0]) / half)
    design = np.column_stack([1 - late, late, count * (1 - late), count * late, kinds])
    (a0, a1, b0, b1, _), *_ = np.linalg.lstsq(design, times, rcond=None)
    n = (kick - a0) / b0
    delay = (a1 + b1 * n) - (a0 + b0 * n)
    return -pi * delay / b0


def isf_fourier(phases, values, harmonics=HARMONICS):
    """Least-squares series c0 + sum(a_n cos nx + b_n sin nx) through scattered samples of one cycle."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise measure.MeasureError("phases and values must be 1-D and equal in length")
    if phases.size < 2 * harmonics + 3:
        raise measure.MeasureError(f"{phases.size} samples for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("ISF samples hold nan or inf")
    wrapped = np.sort(phases % (2 * pi))
    gaps = np.diff(np.concatenate([wrapped, [wrapped[0] + 2 * pi]]))
    if gaps.max() > MAX_GAP:
        raise measure.MeasureError(f"the samples leave a gap of {gaps.max():.2f} rad in the cycle")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def isf_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def isf_from_kicks(t, diff, kicks, charge):
    """ISF samples in rad/C from kicks of CHARGE at KICKS; phase 0 at the tank's rising zero crossing."""
    rise = measure.crossings(t, diff, 0.0, "rise")
    fall = measure.crossings(t, diff, 0.0, "fall")
    phases, steps = [], []
    for k, kick in enumerate(kicks):
        before = rise[rise < kick]
        if before.size < 2:
            raise measure.MeasureError(f"kick {k}: no tank cycle before it")
        period = before[-1] - before[-2]
        stop = min(kicks[k + 1] - KICK_EDGE if k + 1 < len(kicks) else t[-1], kick + AFTER_KICK + FIT_WINDOW)
        steps.append(phase_step(rise, fall, kick, kick - FIT_WINDOW, kick + AFTER_KICK, stop))
        phases.append(2 * pi * ((kick - before[-1]) / period % 1.0))
    return np.array(phases), np.array(steps) / charge


def harmonic_weights(coefficients):
    """Mean square of each harmonic of a series from isf_fourier: c0^2, then (a_n^2 + b_n^2)/2."""
    weights = [coefficients[0] ** 2]
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        weights.append((coefficients[2 * n - 1] ** 2 + coefficients[2 * n] ** 2) / 2)
    return np.array(weights)


def on_grid(frequency, values, grid=GRID):
    """Log-log interpolation of a spectrum."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def at(frequency, values, f):
    return float(on_grid(frequency, values, np.array([f]))[0])


# NGSPICE .NOISE

def deck_head(context, name, body):
    """Title, models, shunts, nominal devices and netlist of a noise or operating-point deck. Both carry the
    1 Tohm shunts of the transient decks (kettle.sim.SHUNT), so the rest decks sit at the operating point
    that chose their held nodes: at ff, -40 C, source stepping stalled without them, first in noise_op with
    the sampler's follower at 480 uA, then in noise_rest with the sampler's ZG parker at 0.42 um."""
    return [f"* {name} at {context.corner or 'hand'}", f'.include "{context.header}"', sim.SHUNT,
            ".param MC_MM_SWITCH=0", f'.include "{context.netlist}"', body]


def run_noise(context, name, body, analyses, nodes=(), minutes=30):
    """Run one .noise for each (output node, input source) in one session, on the default solver.

    Returns (frequency, output noise in unit^2/Hz, gain from the input source) for each, then the
    operating point's voltage at each of NODES.
    """
    folder = context.folder
    rawfile = folder / f"{name}.raw"
    rawfile.unlink(missing_ok=True)
    commands = [f"noise v({output}) {source} {NOISE_GRID}" for output, source in analyses]
    commands += [f"write {rawfile.name} " + " ".join(f"noise{2 * k + 1}.all" for k in range(len(analyses)))]
    if nodes:
        commands += ["op", f"write {name}_op.raw " + " ".join(f"v({node})" for node in nodes)]
    log = run_control(context, name, body, commands, minutes)
    if not rawfile.exists():
        raise sim.SimulationError(f"{name}: ngspice wrote no {rawfile.name}; see {log}")
    plots = raw.read_plots(rawfile)
    if len(plots) != len(analyses):
        raise sim.SimulationError(f"{name}: {len(plots)} noise plots for {len(analyses)} analyses; see {log}")
    results = []
    for plot in plots:
        frequency = np.real(plot["frequency"])
        output = np.real(plot["onoise_spectrum"]) ** 2
        referred = np.real(plot["inoise_spectrum"]) ** 2
        if not (np.all(np.isfinite(output)) and np.all(output > 0) and np.all(referred > 0)):
            raise measure.MeasureError(f"{name}: a noise spectrum holds nan, inf or zero")
        results.append((frequency, output, np.sqrt(output / referred)))
    if nodes:
        point = raw.read(folder / f"{name}_op.raw")
        results.append([float(np.real(point[f"v({node})"])[0]) for node in nodes])
    return results


# THE SOURCES

def settled_frequency(run):
    """Frequency before the first kick, once the tank's amplitude holds within 2 %."""
    t, diff = run["time"], run["v(vcop)"] - run["v(vcon)"]
    early, late = (abs(diff[(t > start) & (t < start + 1e-9)]).max() for start in (SETTLED, KICK_START - 1.1e-9))
    if abs(early / late - 1) > 0.02:
        raise measure.MeasureError(f"tank not settled from {SETTLED:.3g} s: amplitude {early:.3f} V, then {late:.3f} V "
                                   f"(the estimate does not cover a VCO whose amplitude loop settles slowly)")
    return measure.frequency(t, diff, start=SETTLED, stop=KICK_START - KICK_EDGE, level=0.0)


def tank_body(context, band, vtune, tail, start, extra="", tail_current=0.0):
    return tank_deck(context, band, vtune, f"{extra}\niinjt 0 {tail} dc {tail_current:g}", start) + ".option klu\n"


def kicked_tank(context, band, vtune, tail, probes, start):
    """The settled tank, unkicked up to GATE_END, then the charge kicks into VCOP, in one transient."""
    kicks = kick_times()
    stop = kicks[-1] + AFTER_KICK + FIT_WINDOW + 0.1e-9
    body = tank_body(context, band, vtune, tail, start, kick_source(kicks))
    waves = sim.run(context, "noise_isf", body + f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}\n", saves=probes)
    f_vco = settled_frequency(waves)
    t, diff = waves["time"], waves["v(vcop)"] - waves["v(vcon)"]
    phases, isf = isf_from_kicks(t, diff, kicks, KICK_PEAK * KICK_EDGE)
    return waves, f_vco, phases, isf


def kick_transfer(context, band, vtune, tail, node, charge, name, reference, f_vco, start):
    """Frequency response (Hz/A) from a current into NODE with the amplitude loop closed: a charge kick
    at KICK_START, its phase against the unkicked REFERENCE run."""
    kick = (f"ikickn 0 {node} pwl(0 0 {KICK_START - KICK_EDGE:.6e} 0 {KICK_START:.6e} {charge / KICK_EDGE:g} "
            f"{KICK_START + KICK_EDGE:.6e} 0)")
    body = tank_body(context, band, vtune, tail, start, kick)
    waves = sim.run(context, name, body + f".tran {STEP:.3e} {GATE_END:.6e} 0 {STEP:.3e}\n",
                    saves=("v(vcop)", "v(vcon)"))
    times, phase = paired_phase(reference, waves, f_vco, name)
    return kick_response(times, phase, KICK_START, charge), waves["_seconds"], float(phase[-1])


def paired_phase(reference, waves, f_vco, name, stop=GATE_END):
    """Phase (rad, positive: advanced) of WAVES against the REFERENCE run at the reference's rising zero
    crossings from just before KICK_START to STOP."""
    window = []
    for run in (reference, waves):
        t, diff = run["time"], run["v(vcop)"] - run["v(vcon)"]
        rise = measure.crossings(t, diff, 0.0, "rise")
        window.append(rise[(rise > KICK_START - 1e-9) & (rise < stop - 0.2e-9)])
    count = min(len(window[0]), len(window[1]))
    if count < 20 or abs(window[0][0] - window[1][0]) > 0.25 / f_vco:
        raise measure.MeasureError(f"{name}: the kicked and unkicked runs' crossings do not pair up")
    times = window[0][:count]
    return times, -2 * pi * f_vco * (window[1][:count] - times)


def first_order_step(times, phase, step, taus=TAU_GRID):
    """The frequency step (Hz) and time constant (s) of a first-order response that best explains the
    PHASE (rad) at TIMES after a step at STEP: phase = 2 pi df (x - tau (1 - exp(-x / tau))), x = t - STEP.
    A time constant at the grid's top end means the run saw only the response's initial ramp, and the
    figure bounds the noise (df / tau, the ramp's slope, is what such a run measures)."""
    times, phase = np.asarray(times, dtype=float), np.asarray(phase, dtype=float)
    if times.shape != phase.shape or times.size < 20 or not np.all(np.isfinite(phase)):
        raise measure.MeasureError("step response: times and phase must be equal, finite and at least 20 long")
    x = np.maximum(times - step, 0.0)
    if np.count_nonzero(x > 0) < 10:
        raise measure.MeasureError("step response: fewer than 10 crossings after the step")
    best = None
    for tau in taus:
        shape = 2 * pi * (x + tau * np.expm1(-x / tau))
        df = float(np.dot(shape, phase) / np.dot(shape, shape))
        error = float(np.sum((phase - df * shape) ** 2))
        if best is None or error < best[2]:
            best = (df, float(tau), error)
    df, tau, error = best
    residual = float(np.sqrt(error / np.sum(phase ** 2)))
    return df, tau, residual


def reference_run(context, band, vtune, tail, start, sign):
    """The tank with a current step of SIGN x REF_STEP into the replica node at KICK_START, loop closed,
    on transistors with every tank load, up to REF_END."""
    node = f"xvco.{REFERENCE[1]}"
    step = f"istepref 0 {node} pwl(0 0 {KICK_START:.6e} 0 {KICK_START + REF_STEP_EDGE:.6e} {sign * REF_STEP:g})"
    body = tank_body(context, band, vtune, tail, start, step)
    name = f"noise_ref_step_{'up' if sign > 0 else 'down'}"
    return sim.run(context, name, body + f".tran {STEP:.3e} {REF_END:.6e} 0 {STEP:.3e}\n",
                   saves=("v(vcop)", "v(vcon)", f"v({node})"))


def reference_step(up, down, f_vco):
    """The frequency's sensitivity to the amplitude loop's reference (Hz/V) and the loop's time constant, from
    the runs of reference_run stepped up and down: the phase of one against the other over the step's
    first-order response, and the replica node's move over the runs' last 3 ns."""
    node = f"xvco.{REFERENCE[1]}"
    times, phase = paired_phase(down, up, f_vco, "noise_ref_step", stop=REF_END)
    moved = []
    for run in (down, up):
        t = run["time"]
        moved.append(float(np.mean(measure.node_voltage(run, node)[(t > REF_END - 3e-9) & (t < REF_END)])))
    dv = moved[1] - moved[0]
    if not abs(dv) > 1e-4:
        raise measure.MeasureError(f"noise_ref_step: the replica node moved {dv * 1e3:.3f} mV only")
    df, tau, residual = first_order_step(times, phase, KICK_START + REF_STEP_EDGE / 2)
    return {"hz_per_v": df / dv, "tau_s": tau, "dv_v": dv, "df_hz": df, "fit_residual": residual,
            "seconds": up["_seconds"] + down["_seconds"]}


def kick_response(times, phase, kick, charge, freqs=GRID):
    """Frequency response (Hz/A) on FREQS from the phase shift (rad) that a charge kick at KICK leaves at
    TIMES: the Fourier transform of the frequency deviation, which must have died away by the end or hold
    steady over its last 3 ns. A steady deviation is a step that the loop takes back only after the run (the
    amplitude loop in lock, far slower than the run): it is carried on unchanged beyond the run, which
    leaves out the loop's correction below its crossover and so bounds the response there."""
    times, phase = np.asarray(times, dtype=float), np.asarray(phase, dtype=float)
    if times.shape != phase.shape or times.size < 20 or not np.all(np.diff(times) > 0):
        raise measure.MeasureError("kick response: times and phase must be equal, rising and at least 20 long")
    deviation = np.gradient(phase, times) / (2 * pi)
    after = times > kick
    peak = np.max(abs(deviation[after]))
    end = deviation[times > times[-1] - 3e-9]
    before = deviation[(times > times[-1] - 6e-9) & (times <= times[-1] - 3e-9)]
    held = float(np.mean(end))
    if not np.isfinite(peak) or peak == 0:
        raise measure.MeasureError("kick response: no frequency deviation")
    if np.max(abs(end)) <= GATE_DECAY * peak:
        held = 0.0
    elif abs(held - np.mean(before)) > HELD_STEADY * abs(held):
        raise measure.MeasureError(f"kick response: the frequency deviation has neither died away nor held "
                                   f"steady by {times[-1]:.3g} s")
    steps = np.gradient(times)
    freqs = np.asarray(freqs, dtype=float)
    inside = np.array([np.sum(deviation[after] * steps[after] * np.exp(-2j * pi * f * (times[after] - kick)))
                       for f in freqs])
    beyond = held * np.exp(-2j * pi * freqs * (times[-1] - kick)) / (2j * pi * freqs)
    return (inside + beyond) / charge


def tank_device_noise(context, waves, tank, feeding):
    """.noise of each tank device held at PHASES bias points over one settled cycle, and of the tail
    devices at their mean bias, and of the coil shorted; the tail devices' current at that bias."""
    t = waves["time"]
    diff = waves["v(vcop)"] - waves["v(vcon)"]
    rise = measure.crossings(t, diff, 0.0, "rise")
    rise = rise[(rise > SETTLED) & (rise < KICK_START)]
    if rise.size < 2:
        raise measure.MeasureError("no settled tank cycle before the kicks")
    start, end = rise[-2], rise[-1]
    instants = start + (np.arange(PHASES) + 0.5) / PHASES * (end - start)
    in_cycle = (t >= start) & (t <= end)

    lines, analyses, roles, currents = [], [], [], []
    for device in tank + feeding:
        model, params = instance(context.cells, "ks_vco", device.name.split(".", 1)[1])
        points = range(PHASES) if device in tank else [None]
        for j in points:
            if j is None:
                volts = [float(np.mean(measure.node_voltage(waves, node)[in_cycle])) for node in device[1:]]
            else:
                volts = [float(np.interp(instants[j], t, measure.node_voltage(waves, node))) for node in device[1:]]
            tag = f"r{len(roles)}"
            if j is None:
                currents.append(f"{tag}_o")
            lines.append(replica(tag, model, params, volts))
            analyses.append((f"{tag}_o", f"v{tag}g"))
            roles.append((device, j))
    # the coil's short-circuit noise as a differential current, (i_P - i_N) / 2
    lines.append("""vcoilp coil_p 0 dc 0 ac 1
vcoiln coil_n 0 dc 0
xcoilnoise coil_p coil_n 0 ks_coil
hcoil1 coil_o coil_x vcoilp 0.5
hcoil2 coil_x 0 vcoiln -0.5""")
    analyses.append(("coil_o", "vcoilp"))
    spectra = run_noise(context, "noise_devices", "\n".join(lines), analyses, currents)
    tail_current = float(sum(abs(value) for value in spectra[-1]))
    return roles, spectra[:-2], spectra[-2], tail_current


def vco_noise(isf, f_vco, tail_transfer, roles, spectra, coil):
    """Free-running VCO phase noise (rad^2/Hz, one-sided) on GRID: tank devices, coil, tail devices.

    Tank devices: h(phase)^2 times the white noise at each bias point, averaged over the cycle, and the
    flicker through the cycle average of h times its root (Hajimiri and Lee). A device on VCON sees the
    ISF half a cycle on. The coil is folded from each harmonic of the differential ISF; the tail
    devices' current moves the frequency through the measured transfer from the tail node, the amplitude
    loop closed.
    """
    omega = 2 * pi * GRID
    per_device, tail_psd, tail_gm = {}, np.zeros_like(GRID), 0.0
    for (device, j), (frequency, psd, gain) in zip(roles, spectra):
        if j is None:
            tail_psd += on_grid(frequency, psd)
            tail_gm += at(frequency, gain, 1e6)
            continue
        phase = 2 * pi * (j + 0.5) / PHASES + (0 if "vcop" in (device.d, device.s) else pi)
        h = float(isf_eval(isf, [phase])[0])
        white = at(frequency, psd, WHITE_AT)
        flicker = max(at(frequency, psd, FLICKER_AT) - white, 0.0) * FLICKER_AT
        entry = per_device.setdefault(device.name, {"white": 0.0, "flicker_root": 0.0})
        entry["white"] += h ** 2 * white / PHASES
        entry["flicker_root"] += h * np.sqrt(flicker) / PHASES
    white = sum(entry["white"] for entry in per_device.values())
    flicker = sum(entry["flicker_root"] ** 2 for entry in per_device.values())
    devices = white / omega ** 2 + flicker / GRID / omega ** 2

    samples = np.linspace(0, 2 * pi, 720, endpoint=False)
    differential = isf_fourier(samples, isf_eval(isf, samples) - isf_eval(isf, samples + pi))
    weights = harmonic_weights(differential)
    folded = sum(weights[n] * at(*coil[:2], n * f_vco) for n in range(1, len(weights)))
    return devices, folded / omega ** 2, np.abs(tail_transfer) ** 2 * tail_psd / GRID ** 2, tail_gm, per_device


def rest_vco(context):
    """ks_vco for the decks at rest, as ks_vco_rest with one more port, OFFSET: each detector follower's gate
    sits OFFSET above its own node through a noiseless controlled source. At rest the tank does not swing,
    so the followers carry the detector's mean current only with their gates lifted toward the swing's
    peaks; for a follower in weak inversion the cycle mean of its conductance at the hold node is that of
    the same mean current held steady, so the lifted follower stands for the running one. Two more ports,
    OTA_IN and OTA_REF, carry the amplifier's replica input and the replica node out, where the deck closes
    them through a source that refers the loop's noise to the amplifier's input (vota)."""
    lines = subckt_lines(context.cells, "ks_vco")
    words = lines[0].split()
    if words[:2] != [".subckt", "ks_vco"]:
        raise netlist.NetlistError("ks_vco: no subcircuit line")
    ground = words[-1]
    device, node = REFERENCE
    body = [" ".join([".subckt", "ks_vco_rest", *words[2:], "offset", "ota_in", "ota_ref"]),
            f"vota_ref ota_ref {node} 0 $ the replica node out, through the deck's vota, to the amplifier"]
    found = []
    for line in lines[1:]:
        words = line.split()
        if words[0] == device:
            if words[2] != node:
                raise netlist.NetlistError(f"ks_vco: {device}'s gate is {words[2]}, not {node}")
            words[2] = "ota_in"
            found.append(device)
            line = " ".join(words)
        if words[0] in DETECTOR:
            gate = words[2]
            words[2] = f"{gate}_rest"
            body.append(f"e{words[0]} {gate}_rest {gate} offset {ground} 1")
            found.append(words[0])
            line = " ".join(words)
        body.append(line)
    if sorted(found) != sorted([*DETECTOR, device]):
        raise netlist.NetlistError(f"ks_vco: detector followers {sorted(DETECTOR)} and the amplifier's replica "
                                   f"input {device} not found (found {found})")
    return "\n".join(body + [".ends ks_vco_rest"])


def rest_body(context, band, vtune, hold, sampler_mean, gate, offset, also_held=None):
    """The loop at rest for .noise: the tail gate held at its running voltage and nothing else (ALSO_HELD
    adds nodes for the check), the detector followers lifted by OFFSET (rest_vco), the reference at rest (its
    source noiseless), the pump switched on (fed by its own bias block, and by a noiseless copy of that
    bias current). The current into the held gate is every loop device's noise as a Norton source there;
    referred to vota, in series with the amplifier's replica input, it is the loop's noise at that input."""
    body = tank_deck(context, band, vtune).replace("ikick_start", "* ikick_start")
    if VCO_LINE not in body:
        raise netlist.NetlistError("the tank deck has no ks_vco line to replace")
    body = body.replace(VCO_LINE, VCO_LINE.replace(" ks_vco", " detoffset ota_in ota_ref ks_vco_rest"))
    body = rest_vco(context) + "\n" + body + f"vdetoffset detoffset 0 dc {offset:.5f}\nvota ota_in ota_ref dc 0 ac 1\n"
    body = body.replace("vrefsrc refsrc 0 dc 0", "vrefsrc refsrc 0 dc 0 ac 1")
    body = body.replace("rrefsrc refsrc refin 50", "rrefsrc refsrc refin 50 noisy=0")
    extra = "\n".join(f"vheld{index} {node} 0 {volts:.5f}" for index, (node, volts) in enumerate((also_held or {}).items()))
    body += f"""{extra}
vclampg {gate[0]} 0 {gate[1]:.5f}
hclampg gate_o 0 vclampg 1
iin 0 ibvco dc 0 ac 1
ihold 0 xsspd.{hold} dc 0 ac 1
vhp hp_on 0 {sampler_mean:.5f}
vhn hn_on 0 {sampler_mean:.5f} ac 1
vpump pump_on 0 {{vdd}}
xbias2 bias2_vco bias2_ss bias2_cp bias2_out vdd 0 ks_bias
xload2v bias2_vco bias2_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ stand-in for the VCO's bias input
xload2c bias2_cp bias2_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stand-in for the FLL pump's input
xload2o bias2_out bias2_out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stand-in for the CML tail input
vsense_ss bias2_ss ibss_a 0
xpumpa hp_on hn_on pump_on pump_on ibss_a vctrl_a vdd 0 ks_sscp
vouta vctrl_a 0 {vtune}
hpumpa pumpa_o 0 vouta 1
fcopy 0 ibss_b vsense_ss 1
xpumpb hp_on hn_on pump_on pump_on ibss_b vctrl_b vdd 0 ks_sscp
voutb vctrl_b 0 {vtune}
hpumpb pumpb_o 0 voutb 1
"""
    return body


def run_control(context, name, body, commands, minutes=15):
    """One ngspice session of BODY running COMMANDS (analyses and writes); returns the log's path."""
    folder = context.folder
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    lines = deck_head(context, name, body) + [".control", "set num_threads=1", "set filetype=binary",
                                              *commands, ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise sim.SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if sim.ERROR_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise sim.SimulationError(f"{name}: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}); "
                                  f"see {log}")
    return log


def offset_for(offsets, detector, target):
    """The follower offset at which the detector's output at rest reads TARGET, by linear interpolation
    on a monotonic sweep."""
    offsets, detector = np.asarray(offsets, dtype=float), np.asarray(detector, dtype=float)
    if offsets.shape != detector.shape or offsets.size < 2 or not np.all(np.isfinite(detector)):
        raise measure.MeasureError("detector sweep: offsets and outputs must be equal, finite and at least 2")
    order = np.argsort(offsets)
    offsets, detector = offsets[order], detector[order]
    if not np.all(np.diff(detector) > 0):
        raise measure.MeasureError("detector sweep: the output does not rise with the offset")
    if not detector[0] <= target <= detector[-1]:
        raise measure.MeasureError(f"detector sweep: {target:.4f} V is outside {detector[0]:.4f}-{detector[-1]:.4f} V")
    return float(np.interp(target, detector, offsets))


def rest_point(context, band, vtune, kick):
    """The follower offset that puts the detector's output at rest on its running mean, and every node of
    the amplitude loop at rest against its running mean, with the tail gate held there alone."""
    detector = f"xvco.{DETECTOR_OUTPUT}"
    running = kick["running"]
    if detector not in running:
        raise measure.MeasureError(f"{detector} is not in the amplitude loop's nodes {sorted(running)}")
    body = rest_body(context, band, vtune, kick["hold"], kick["sampler_mean"], kick["gate"], 0.0)
    name = "noise_offset"
    (context.folder / f"{name}.raw").unlink(missing_ok=True)
    nodes = sorted(running)
    run_control(context, name, body, [f"dc vdetoffset {OFFSET_SWEEP[0]} {OFFSET_SWEEP[1]} {OFFSET_SWEEP[2]}",
                                      f"write {name}.raw " + " ".join(f"v({node})" for node in nodes)])
    sweep = raw.read(context.folder / f"{name}.raw")
    if "v(v-sweep)" not in sweep:
        raise measure.MeasureError(f"{name}: the sweep wrote no v-sweep scale")
    offsets = np.real(np.asarray(sweep["v(v-sweep)"]))
    offset = offset_for(offsets, np.real(sweep[f"v({detector})"]), running[detector])
    point = {node: float(np.interp(offset, offsets, np.real(sweep[f"v({node})"]))) for node in nodes}
    return offset, point


def at_rest(context, band, vtune, kick, check=()):
    """.noise with the loop at rest: the tail gate held where it runs and the detector lifted to its running
    output (rest_point). CHECK names nodes each held in one more run, for the held-node check."""
    started = time.monotonic()
    offset, point = rest_point(context, band, vtune, kick)
    gate = kick["gate"]
    far = {node: round(point[node] - kick["running"][node], 4) for node in point
           if node != gate[0] and abs(point[node] - kick["running"][node]) > REST_MATCH}
    if far:
        raise measure.MeasureError(f"the amplitude loop at rest is more than {REST_MATCH * 1e3:.0f} mV off its running "
                                   f"operating point at {far} (V, rest less running)")
    body = rest_body(context, band, vtune, kick["hold"], kick["sampler_mean"], gate, offset)
    spectra = run_noise(context, "noise_rest", body, [("gate_o", "iin"), ("xref.a1", "vrefsrc"),
                                                      (f"xsspd.{kick['hold']}", "ihold"), ("pumpa_o", "vhn"),
                                                      ("pumpb_o", "vhn"), ("gate_o", "vota")])
    checked = {}
    for index, node in enumerate(check):
        body = rest_body(context, band, vtune, kick["hold"], kick["sampler_mean"], gate, offset,
                         {node: kick["running"][node]})
        checked[node] = run_noise(context, f"noise_held_{index}", body, [("gate_o", "iin")])[0]
    rest = {"offset_v": offset, "held": [f"{gate[0]} (tail gate, its running mean)", *REST_HELD],
            "rest_v": point, "checked": checked}
    return rest, spectra, time.monotonic() - started


def refbuf_slope(context):
    """Slope of the buffer's first stage through its rest level, at the edges that make REFCK rise."""
    stop = REF_START + 2.6 * REF_PERIOD
    body = f"""vdd vdd 0 {{vdd}}
{reference(start=REF_START)}
xref refin refck cklog vdd 0 ks_refbuf
xpul refck 0 ck ckb pump vdd 0 ks_pulser
Cl_ck ck 0 35f $ four bootstrap clock pins and wire, estimate
Cl_ckb ckb 0 35f $ four bootstrap clock pins and wire, estimate
Cw_refck refck 0 30f $ wire estimate
Cpfd_ck refck 0 5f $ PFD clock pin, estimate
Clog_ck cklog 0 5f $ logic clock input, estimate
.option klu
.tran 2e-12 {stop:.6e} 0 2e-12
"""
    waves = sim.run(context, "noise_refbuf", body, saves=("v(xref.a1)", "v(refck)"))
    t, a1 = waves["time"], waves["v(xref.a1)"]
    rest = float(np.mean(a1[t < 0.9 * REF_START]))
    refck_rise = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    a1_cross = measure.crossings(t, a1, rest, "both")
    slope = np.gradient(a1, t)
    slopes = []
    for edge in refck_rise:
        before = a1_cross[a1_cross < edge]
        if before.size:
            slopes.append(abs(float(np.interp(before[-1], t, slope))))
    if not slopes:
        raise measure.MeasureError("refbuf: no first-stage crossing before a REFCK rise")
    return float(np.mean(slopes)), waves["_seconds"]


def kicked(context, band, vtune, held):
    """The warm-started tank, unkicked over the settled window, then the ISF kicks: the running bias of
    every node of the VCO, and the impulse sensitivity."""
    start = warm_start(search_settled(context, band, vtune, held))
    tank, tail, feeding = vco_devices(context)
    sampler_in, hold = sampler_nodes(context)
    nodes = gate_network(context, feeding[0].g, tail)
    probes = sorted({f"v({node})" for device in tank + feeding for node in device[1:] if node != "0"}
                    | {"v(vcop)", "v(vcon)", f"v(xsspd.{sampler_in})"})
    waves, f_vco, phases, samples = kicked_tank(context, band, vtune, tail,
                                                sorted(set(probes) | {f"v({n})" for n in nodes}), start)
    settled = (waves["time"] > SETTLED) & (waves["time"] < KICK_START)
    running = {node: float(np.mean(measure.node_voltage(waves, node)[settled])) for node in nodes}
    return {"start": start, "tank": tank, "tail": tail, "feeding": feeding, "hold": hold, "waves": waves,
            "f_vco": f_vco, "phases": phases, "samples": samples, "running": running,
            "sampler_mean": float(np.mean(measure.node_voltage(waves, f"xsspd.{sampler_in}")[settled])),
            "sampler_amplitude": float(np.ptp(measure.node_voltage(waves, f"xsspd.{sampler_in}")[settled]) / 2),
            "gate": (feeding[0].g, running[feeding[0].g])}


def source_jobs(jobs, context, band, vtune, held, refbuf=None, check=False):
    """Adds the runs of the noise sources at BAND and VTUNE to JOBS (kettle.jobs.Jobs), side by side
    where they do not depend on each other, and returns the function that waits for them and gives the
    sources. REFBUF names a part already added that runs refbuf_slope. CHECK adds the held-node check:
    the tail gate's noise again with each node of HELD_CHECK held as well, one at a time, and the amplitude
    loop's source again as its noise at the amplifier's input times the frequency's sensitivity to the
    reference (reference_step), which holds no node of the loop."""
    def tagged(name):
        return f"noise_{name}_b{band}_{vtune:.3f}"

    isf = jobs.add(tagged("isf"), lambda: kicked(context, band, vtune, held))
    # the tail gate's current noise (its short-circuit current at the running bias) through the loop,
    # and the tail devices' drain current noise into the tail node, through the same loop
    tail = jobs.add(tagged("tail"), lambda: kick_transfer(context, band, vtune, jobs.get(isf)["tail"],
                                                          jobs.get(isf)["tail"], TAIL_KICK, "noise_tail",
                                                          jobs.get(isf)["waves"], jobs.get(isf)["f_vco"],
                                                          jobs.get(isf)["start"]), after=(isf,))
    gate = jobs.add(tagged("gate"), lambda: kick_transfer(context, band, vtune, jobs.get(isf)["tail"],
                                                          jobs.get(isf)["gate"][0], GATE_KICK, "noise_gate",
                                                          jobs.get(isf)["waves"], jobs.get(isf)["f_vco"],
                                                          jobs.get(isf)["start"]), after=(isf,))
    checked = [f"xvco.{node}" for node in HELD_CHECK] if check else []
    rest = jobs.add(tagged("rest"), lambda: at_rest(context, band, vtune, jobs.get(isf), checked), after=(isf,))
    devices = jobs.add(tagged("devices"), lambda: timed(tank_device_noise, context, jobs.get(isf)["waves"],
                                                        jobs.get(isf)["tank"], jobs.get(isf)["feeding"]),
                       after=(isf,))
    refbuf = refbuf or jobs.add(tagged("refbuf"), lambda: refbuf_slope(context))
    # the loop's noise at the amplifier's input through the frequency's sensitivity to the reference
    steps = [jobs.add(tagged(f"ref_step_{sign}"), lambda sign=sign: reference_run(
        context, band, vtune, jobs.get(isf)["tail"], jobs.get(isf)["start"], sign), after=(isf,))
        for sign in (1, -1)] if check else []

    def collect():
        return assemble(context, band, vtune, jobs.get(isf), jobs.get(rest), jobs.get(gate), jobs.get(tail),
                        jobs.get(devices), jobs.get(refbuf),
                        reference_step(*map(jobs.get, steps), jobs.get(isf)["f_vco"]) if steps else None)
    return collect


def timed(function, *args):
    started = time.monotonic()
    return function(*args), time.monotonic() - started


def leeson(f_vco, amplitude, tail_current, kelvin, offset, q=LEESON_Q, factor=LEESON_F):
    """Leeson's L(OFFSET) in dBc/Hz above the flicker corner. The tank's power comes from the differential
    peak AMPLITUDE and the tail current of a current-limited complementary pair: A = (4/pi) I R_p, so
    P = A^2 / (2 R_p) = 2 A I / pi."""
    for value, what in ((f_vco, "frequency"), (amplitude, "amplitude"), (tail_current, "tail current"),
                        (kelvin, "temperature"), (offset, "offset"), (q, "Q"), (factor, "noise factor")):
        if not np.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"Leeson estimate: the {what} must be positive, got {value}")
    power = 2 * amplitude * tail_current / pi
    return float(10 * np.log10(2 * factor * BOLTZMANN * kelvin / power * (f_vco / (2 * q * offset)) ** 2))


def ktc_floor(variance, slope, f_ref):
    """In-band L(f) in dBc/Hz of a sampled phase detector from its held voltage's VARIANCE (V^2) alone,
    with SLOPE the sampled signal's volts per radian (its differential peak amplitude at a zero crossing),
    white at F_REF."""
    for value, what in ((variance, "variance"), (slope, "slope"), (f_ref, "sampling rate")):
        if not np.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"kT/C estimate: the {what} must be positive, got {value}")
    return float(10 * np.log10(variance / slope ** 2 / f_ref))


def assemble(context, band, vtune, kick, rest, gate, tail, devices, refbuf, step=None):
    """Every noise source of the loop from the runs of source_jobs, as PSDs at its injection point. With
    STEP (reference_step), "referred" holds the amplitude loop's source by the second estimate."""
    seconds = {"isf": kick["waves"]["_seconds"]}
    waves, f_vco, phases, samples = kick["waves"], kick["f_vco"], kick["phases"], kick["samples"]
    at_rest_point, (gate_noise, a1, hold_z, pump_fed, pump_clean, ota_in), seconds["rest"] = rest
    gate_transfer, seconds["gate"], gate_phase = gate
    tail_transfer, seconds["tail"], _ = tail
    (roles, spectra, coil, tail_current), seconds["devices"] = devices
    slope, seconds["refbuf"] = refbuf

    isf = isf_fourier(phases, samples)
    residual = float(np.std(samples - isf_eval(isf, phases)) / np.sqrt(np.mean(samples ** 2)))
    t = waves["time"]
    diff = (waves["v(vcop)"] - waves["v(vcon)"])[(t > SETTLED) & (t < KICK_START)]
    bias_psd = np.abs(gate_transfer) ** 2 * on_grid(gate_noise[0], gate_noise[1]) / GRID ** 2
    held_check = {node: {"psd": list(np.abs(gate_transfer) ** 2 * on_grid(spectrum[0], spectrum[1]) / GRID ** 2)}
                  for node, spectrum in at_rest_point["checked"].items()}
    amplitude = float(np.ptp(diff) / 2)
    devices, coil_psd, tail_psd, tail_gm, per_device = vco_noise(isf, f_vco, tail_transfer, roles, spectra, coil)

    caps = [1 / (2 * pi * f * at(hold_z[0], hold_z[2], f)) for f in HOLD_AT]
    if abs(caps[1] / caps[0] - 1) > 0.1:
        raise measure.MeasureError(f"hold node is not capacitive: {caps[0]:.3g} F and {caps[1]:.3g} F")
    c_hold = caps[0]
    kelvin = context.temp + 273.15
    gm = at(pump_clean[0], pump_clean[2], 1e6)
    pump_psd = on_grid(*pump_clean[:2])
    bias_pump_psd = np.maximum(on_grid(*pump_fed[:2]) - pump_psd, 0.0)
    a1_rms = float(np.sqrt(np.trapezoid(a1[1], a1[0])))
    gate = kick["gate"]
    # the loop's noise at the amplifier's input (V^2/Hz): the held gate's current over the gain from vota
    ota_psd = on_grid(ota_in[0], ota_in[1] / ota_in[2] ** 2)
    referred = {}
    if step is not None:
        seconds["ref_step"] = step["seconds"]
        response = step["hz_per_v"] ** 2 / (1 + (2 * pi * GRID * step["tau_s"]) ** 2)
        referred = {"bias_vco": {"point": "vco", "psd": list(ota_psd * response / GRID ** 2)},
                    **{key: value for key, value in step.items() if key != "seconds"}}

    return {
        "corner": context.corner, "temperature_k": kelvin, "band": band, "vtune": vtune,
        "f_vco_hz": f_vco, "f_hz": list(GRID),
        "vco_devices": {"point": "vco", "psd": list(devices)},
        "vco_coil": {"point": "vco", "psd": list(coil_psd)},
        "vco_tail": {"point": "vco", "psd": list(tail_psd)},
        "bias_vco": {"point": "vco", "psd": list(bias_psd)},
        "pump": {"point": "pump", "on_psd": list(pump_psd)},
        "bias_pump": {"point": "pump", "on_psd": list(bias_pump_psd)},
        "sampler": {"point": "ref", "variance_v2": 2 * BOLTZMANN * kelvin / c_hold, "gm_a_per_v": gm},
        "refbuf": {"point": "ref", "jitter_s": a1_rms / slope},
        "resistors": {"point": "vtune", "temperature_k": kelvin},
        "held_check": held_check,
        "referred": referred,
        "details": {
            "isf_rad_per_c": list(isf), "isf_fit_residual": residual, "kicks": len(phases),
            "kick_charge_c": KICK_PEAK * KICK_EDGE, "tank_amplitude_v": amplitude, "tail_current_a": tail_current,
            "leeson_1mhz_dbc": leeson(f_vco, amplitude, tail_current, kelvin, 1e6),
            "sampler_amplitude_v": kick["sampler_amplitude"],
            "sampler_ktc_floor_dbc": ktc_floor(2 * BOLTZMANN * kelvin / c_hold, 2 * kick["sampler_amplitude"],
                                              f_vco / 32),
            "tail_transfer_hz_per_a": [abs(tail_transfer[0]), abs(tail_transfer[-1])], "tail_gm_a_per_v": tail_gm,
            "tail_gate_v": gate[1], "devices": per_device,
            "held_at_rest": at_rest_point["held"], "detector_offset_v": at_rest_point["offset_v"],
            "rest_v": at_rest_point["rest_v"], "running_v": kick["running"],
            "gate_transfer_hz_per_a": [abs(gate_transfer[0]), abs(gate_transfer[-1])],
            "gate_kick_phase_rad": gate_phase,
            "ota_input_noise_v_per_rthz": {f"{f:g}": float(np.sqrt(at(GRID, ota_psd, f))) for f in (1e4, 1e6, 1e7)},
            "c_hold_f": c_hold, "sampler_input_v": kick["sampler_mean"], "gm_sscp_a_per_v": gm,
            "refbuf_a1_noise_v": a1_rms, "refbuf_a1_slope_v_per_s": slope, "seconds": seconds,
        },
    }
