"""The VCO with its real loads: its deck, band change, warm start and tuning points, for the vco, model and
noise benches."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, netlist, sim
from .stimulus import ADC_LOAD, REF_PERIOD, reference

VTUNE_RANGE = (0.35, 1.35)
VTUNES = (0.35, 0.85, 1.35)
BANDS = range(16)
STEP = 5e-12
F_LOCK = 3.92e9

# tuning points: each from its operating point, one reference period measured
POINT_RUN = 11e-9
SETTLED_RUN = 60e-9
POINT_REF_START = 1e-9
KICK_A = 27e-3  # coil current of a 1 V differential swing, sqrt(C/L) x 1 V
TUNING_PARTS = 4  # the 32 tuning points as this many ngspice runs side by side: the vco bench runs last in CI

# band change: the lowest band to the highest (every bit toggles) once the amplitude loop has settled
SWITCH_FROM, SWITCH_TO = 0, 15
SWITCH_VTUNE = 0.85
BAND_SWITCH = 40e-9
BAND_RUN = 120e-9
BAND_REF_START = 2e-9

TANK = ("v(vcop)", "v(vcon)")

# nodes that settle slowly after a start from the operating point: the amplitude loop and the tail,
# the varactor gates and bias ladder, the SSPD inputs and the bank switches' bias
WARM = ("xvco.pbias", "xvco.tail", "xvco.vpk", "xvco.detp", "xvco.detn", "xvco.vbtap", "xvco.vrtap", "xvco.var_p", "xvco.var_n", "xvco.vvar", "xvco.vmid",
        "xvco.vlow", "xsspd.sp", "xsspd.sn",
        *(f"xvco.{name}{bit}" for bit in range(4) for name in ("bank_p", "bank_n", "bias")))
LOOP = ("v(xvco.pbias)", "v(xvco.vpk)", "v(xvco.vrep)")
# the tank's own devices, whose stress moves with VTUNE: pairs, tail and varactors
CORE = ("v(vtune)", "v(vddvco)", "v(xvco.tail)", "v(xvco.var_p)", "v(xvco.var_n)")


def deck(context, stop, bits, vtune, ref_start, start):
    """The VCO with the blocks that load its tank, VTUNE from the filter's output resistance.

    START maps nodes to their initial values (numbers, or parameters that a sweep alters).
    """
    names = {node: f"ic_{index}" for index, node in enumerate(start)}
    values = " ".join(f"{names[node]}={value:.4f}" for node, value in start.items())
    held = (f".param {values}\n.ic " + " ".join(f"v({node})={{{names[node]}}}" for node in start) + "\n"
            if start else "")  # an empty start (the powerup bench's supply step) writes neither line
    sources = "\n".join(f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(bits))
    return f"""{context.include('ks_sspd')}
vdd vdd 0 {{vdd}}
vddvco vddvco 0 {{vdd}} $ the VCO's own supply, for its power
{reference(start=ref_start)}
* CONTROLS
{sources}
vtune vtune_src 0 {vtune}
rtune vtune_src vtune 3k $ output resistance of the loop filter
Cw_vtune vtune 0 20f $ wire, filter to varactors, 200 um at 0.1 fF/um
vctrl vctrl 0 0.9 $ holds the disabled pump's output

* OSCILLATOR AND ITS LOADS
xvco vcop vcon vtune b0 b1 b2 b3 ibvco 0 vddvco 0 ks_vco $ SSEN low: the band search's fast amplitude loop
xcoil vcop vcon 0 ks_coil
xref refin refck cklog vdd 0 ks_refbuf
Cw_ss_p vcop 0 10f $ wire, tank to SSPD couplings, 100 um at 0.1 fF/um
Cw_ss_n vcon 0 10f $ wire, tank to SSPD couplings, 100 um
xsspd vcop vcon refck q2 0 ibss vctrl vdd 0 ks_sspd
Cw_div_p vcop 0 6f $ wire, tank to div2, 60 um at 0.1 fF/um
Cw_div_n vcon 0 6f $ wire, tank to div2, 60 um
xdiv2 vcop vcon 0 q2 q2b vdd 0 ks_div2
* divide-by-16 input stage as the divider's load: clock inverter and the gates it drives
xl16p q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 nf=2 ad=1.334 as=1.334 pd=10.36 ps=10.36
xl16n q2b q2 0 0 sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
Cw_out_p vcop 0 15f $ wire, tank to output buffer, 150 um at 0.1 fF/um
Cw_out_n vcon 0 15f $ wire, tank to output buffer, 150 um
xout vcop vcon outp outn ibout vdd 0 ks_outbuf
{ADC_LOAD}
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pump's mirror input

* START: the slow nodes at their held values, the coil's current of the held swing released at 0
{held}ikick vcop vcon pwl(0 {KICK_A:.4g} 10p 0) $ coil current at a zero crossing of the held swing
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
"""


def bits_of(band, vdd):
    return [vdd if band >> bit & 1 else 0.0 for bit in range(4)]


def step(start, end):
    return f"pwl(0 {start} {BAND_SWITCH:.4e} {start} {BAND_SWITCH + 50e-12:.4e} {end})"


def rolling_frequency(t, diff):
    """Frequency over one reference period (32 cycles), so each window holds one sampler kick."""
    rising = measure.crossings(t, diff, 0.0, "rise")
    periods = 32
    if len(rising) <= periods:
        raise measure.MeasureError("too few cycles for a frequency over one reference period")
    centres = (rising[periods:] + rising[:-periods]) / 2
    return centres, periods / (rising[periods:] - rising[:-periods])


def amplitude(t, diff, start, stop):
    """Differential peak amplitude: mean of the cycle peaks in the window."""
    inside = (t >= start) & (t <= stop)
    rising = measure.crossings_in(t, diff, 0.0, "rise", start=start, stop=stop)
    if len(rising) < 3:
        raise measure.MeasureError("too few cycles for an amplitude")
    peaks = [diff[inside & (t >= a) & (t < b)].max() for a, b in zip(rising[:-1], rising[1:])]
    return float(np.mean(peaks))


def band_change(context):
    """Band 7 to 8 after the loop has settled: settling time of frequency and amplitude, stress."""
    waves = [step(*(context.vdd if band >> bit & 1 else 0 for band in (SWITCH_FROM, SWITCH_TO)))
             for bit in range(4)]
    guess = {"xvco.pbias": context.vdd - 0.75, "xvco.vpk": 0.45}
    result = sim.run(context, "band_change", deck(context, BAND_RUN, waves, SWITCH_VTUNE, BAND_REF_START, guess))
    t = result["time"]
    diff = result["v(vcop)"] - result["v(vcon)"]
    centres, frequency = rolling_frequency(t, diff)
    final = frequency[-1]
    outside = centres[(abs(frequency - final) > 1e6) & (centres > BAND_SWITCH)]
    settle = (outside[-1] if len(outside) else BAND_SWITCH) - BAND_SWITCH

    last = np.searchsorted(centres, BAND_SWITCH - REF_PERIOD / 2) - 1
    before_drift = abs(frequency[last] - frequency[np.searchsorted(centres, centres[last] - 10e-9)])
    end = t[-1]
    held = {}
    for band, stop in ((SWITCH_FROM, BAND_SWITCH), (SWITCH_TO, end)):
        inside = (t > stop - REF_PERIOD) & (t <= stop)
        held[band] = {node: float(np.mean(result[f"v({node})"][inside])) for node in WARM}
        held[band]["f_hz"] = measure.frequency(t, diff, start=stop - REF_PERIOD, stop=stop, level=0.0)
    figures = {
        "band_settle_ns": settle * 1e9,
        "start_drift_mhz": before_drift / 1e6,
        "amplitude_before_v": amplitude(t, diff, BAND_SWITCH - REF_PERIOD, BAND_SWITCH),
        "amplitude_after_v": amplitude(t, diff, end - REF_PERIOD, end),
        "tank_min_v": float(min(result["v(vcop)"][t > BAND_SWITCH - 20e-9].min(),
                                result["v(vcon)"][t > BAND_SWITCH - 20e-9].min())),
        "vco_power_mw": max(float(-np.mean(result["i(vddvco)"][(t > stop - REF_PERIOD) & (t <= stop)]))
                            for stop in (BAND_SWITCH, end)) * context.vdd * 1e3,
        "out_swing_mv": float(np.ptp((result["v(outp)"] - result["v(outn)"])[t > end - REF_PERIOD])) * 1e3,
    }
    devices = netlist.flatten_deck(context.folder / "band_change.sp")
    return figures, held, measure.stress(devices, result)


def start_state(held, band):
    """Held values of the slow nodes: the bank's from the run with each bit in the same state, the rest
    interpolated over the band code between the two bands of the band change."""
    share = (band - SWITCH_FROM) / (SWITCH_TO - SWITCH_FROM)
    state = {}
    for node in WARM:
        bank = node[-1].isdigit() and "bank" in node or "bias" in node and node[-1].isdigit()
        if bank:
            bit = int(node[-1])
            state[node] = held[SWITCH_TO if band >> bit & 1 else SWITCH_FROM][node]
        else:
            state[node] = held[SWITCH_FROM][node] + share * (held[SWITCH_TO][node] - held[SWITCH_FROM][node])
    return state


def tuning(context, held, points, name="tuning", run=POINT_RUN):
    """Frequency and amplitude at each (band, VTUNE) point, each from its operating point."""
    sweep = []
    for band, vtune in points:
        state = start_state(held, band)
        sweep.append([*(f"alterparam ic_{index}={state[node]:.4f}" for index, node in enumerate(WARM)), "reset",
                      *(f"alter vb{bit} dc={level}" for bit, level in enumerate(bits_of(band, context.vdd))),
                      f"alter vtune dc={vtune}"])
    body = deck(context, run, [0] * 4, points[0][1], POINT_REF_START, start_state(held, 0))
    runs = sim.run(context, name, body, saves=TANK + LOOP + CORE, sweep=sweep)
    saved = {vector[2:-1] for vector in TANK + LOOP + CORE} | {"0"}
    devices = [device for device in netlist.flatten_deck(context.folder / f"{name}.sp")
               if all(node.lower() in saved for node in device[1:])]
    f_hz, amplitude_v, drift, worst = {}, {}, 0.0, (0.0, "", "", 0.0)
    for point, waves in zip(points, runs):
        worst = max(worst, measure.stress(devices, waves), key=lambda item: item[0])
        t = waves["time"]
        diff = waves["v(vcop)"] - waves["v(vcon)"]
        f_hz[point] = measure.frequency(t, diff, start=run - REF_PERIOD, stop=run, level=0.0)
        earlier = measure.frequency(t, diff, start=run - REF_PERIOD - 1.5e-9, stop=run - 1.5e-9, level=0.0)
        drift = max(drift, abs(f_hz[point] - earlier))
        amplitude_v[point] = amplitude(t, diff, run - REF_PERIOD, run)
    return f_hz, amplitude_v, drift, worst


# steady tuning curve: one band held at each VTUNE in turn, rising, and read at the end of each hold.
# From the warm start a point moves by up to 15 MHz after an 11 ns read and 5 MHz after a 40 ns read
# (ss, band 3); after a step of a quarter volt from a steady level it is within 0.9 MHz of its end
# 50 ns later and 0.2 MHz 100 ns later.
CURVE_FIRST = 150e-9          # the first level: the warm start's slow nodes come to rest
CURVE_HOLD = 60e-9            # each later level: its read lags its end by about 0.6 MHz, as do its
                              # neighbours', so a slope between reads moves by about 1 %
CURVE_READ = 16e-9            # frequency window at the end of each hold; the window before it gives the drift
CURVE_MINUTES = 135           # one band's curve run: three times the 44.6 minutes at tt in the whole run of
                              # 5d16242; it passed sim.run's 30 at tt and ss in the whole run of 1dbe304


def settled_curve(context, held, band, vtunes, name):
    """The band's frequency and amplitude once the VCO is steady at each of VTUNES (one run, VTUNE rising
    from level to level), the largest change over the read window before each read (drift), and the worst
    stress. Each read is CURVE_READ long at the end of its level's hold."""
    levels = sorted(vtunes)
    ends, corners, end = [], [], CURVE_FIRST
    for index, v in enumerate(levels):
        if index:
            corners.append(f"{end - CURVE_HOLD + 1e-9:.4e} {v:.4f}")
        corners.append(f"{end:.4e} {v:.4f}")
        ends.append(end)
        end += CURVE_HOLD
    wave = f"pwl(0 {levels[0]:.4f} " + " ".join(corners) + ")"
    stop = ends[-1]
    body = deck(context, stop, bits_of(band, context.vdd), wave, POINT_REF_START, start_state(held, band))
    waves = sim.run(context, name, body, saves=TANK + LOOP + CORE, klu=True, minutes=CURVE_MINUTES)
    t = waves["time"]
    diff = waves["v(vcop)"] - waves["v(vcon)"]
    f_hz, amplitude_v, drift = {}, {}, 0.0
    for v, end in zip(levels, ends):
        f = measure.frequency(t, diff, start=end - CURVE_READ, stop=end, level=0.0)
        before = measure.frequency(t, diff, start=end - 2 * CURVE_READ, stop=end - CURVE_READ, level=0.0)
        f_hz[band, v] = f
        amplitude_v[band, v] = amplitude(t, diff, end - CURVE_READ, end)
        drift = max(drift, abs(f - before))
    saved = {vector[2:-1] for vector in TANK + LOOP + CORE} | {"0"}
    devices = [device for device in netlist.flatten_deck(context.folder / f"{name}.sp")
               if all(node.lower() in saved for node in device[1:])]
    return f_hz, amplitude_v, drift, measure.stress(devices, waves)


def tuning_parts(context, held, points):
    """tuning over POINTS as TUNING_PARTS ngspice runs side by side, merged."""
    parts = [points[index::TUNING_PARTS] for index in range(TUNING_PARTS)]
    with ThreadPoolExecutor(max_workers=TUNING_PARTS) as pool:
        results = list(pool.map(lambda item: tuning(context, held, item[1], f"tuning_{item[0] + 1}"),
                                 enumerate(parts)))
    f_hz, amplitude_v, drift, worst = {}, {}, 0.0, (0.0, "", "", 0.0)
    for part_f, part_amplitude, part_drift, part_worst in results:
        f_hz |= part_f
        amplitude_v |= part_amplitude
        drift = max(drift, part_drift)
        worst = max(worst, part_worst, key=lambda item: item[0])
    return f_hz, amplitude_v, drift, worst


def fit(context, vtunes=VTUNES):
    """Frequency and amplitude of every band at each VTUNE, and the worst gate voltage, for the model."""
    figures, held, stress = band_change(context)
    f_hz, amplitude_v, _, core = tuning(context, held, [(band, vtune) for band in BANDS for vtune in vtunes])
    return {"f_hz": f_hz, "amplitude_v": amplitude_v, "stress": max(stress, core, key=lambda item: item[0])}
