"""Aperture delay t_ap of the sub-sampling phase detector, from ramps placed about its switch-off edge."""

import numpy as np

from . import measure, sim
from .stimulus import REF_PERIOD, reference

REF_START = 5e-9            # the reference buffer's coupling settles within the first cycle
SLOPE = 0.1e9               # V/s on each side: small held values, where the sampler is linear
RUN_IN = 0.7e-9             # linear part of a ramp starts this long before the switch-off edge
FLAT_AFTER = 0.1e-9         # and ends this long after it, so the input is still when the held value is read
LEAD = 1.1e-9               # pre-ramp from the common mode to the start of the linear part
RETURN_AFTER = 1.0e-9       # back to the common mode after the pump window, over LEAD
FIT_SPAN = (-0.3e-9, 0.1e-9)    # span about the switch-off edge searched for the instant
PLACEMENTS = (-0.15e-9, 0.15e-9)    # placement centres about the switch-off edge; t_ap is the first
HALF_GAP = 0.25e-9          # each placement crosses zero at its centre -/+ this, either side of the instant
MAX_SPREAD = 1e-12          # two placements must agree within this
COMMON = 0.9
EDGE_CYCLE = 1              # reference edge whose CKB edge is measured
READ_AFTER = 40e-12         # held value read this long after the switch-off edge: the switch has opened
                            # and the pump's first kick on the held nodes has not come
SAVES = ("v(refck)", "v(xsspd.ckb)", "v(xsspd.sp)", "v(xsspd.sn)", "v(xsspd.hp)", "v(xsspd.hn)")

BIAS_LOADS = """xbias ibvco ibss ibcp ibout vdd 0 ks_bias
xlvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ as the VCO's input diode
xlcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ as the FLL pump's input diode
xlout ibout ibout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the output buffer's input diode"""


class Ramp:
    """One differential ramp: sign (+1 rising on VCOP), zero crossing from its reference edge, placement."""

    def __init__(self, sign, crossing, placement):
        self.sign, self.crossing, self.placement = sign, crossing, placement


def ramps(switch_off, placements=PLACEMENTS):
    """Each placement a rising and a falling ramp crossing at its centre -/+ HALF_GAP."""
    plan = []
    for placement, centre in enumerate(placements):
        for sign in (+1, -1):
            for side in (-1, +1):
                plan.append(Ramp(sign, switch_off + centre + side * HALF_GAP, placement))
    return plan


def ramp_sources(plan, refck_edges, switch_off):
    """VCOP and VCON through 50 ohm: one ramp a reference cycle, flat from just after the switch-off edge."""
    sides = {"p": [(0.0, COMMON)], "n": [(0.0, COMMON)]}
    for ramp, edge in zip(plan, refck_edges):
        begin, end = edge + switch_off - RUN_IN, edge + switch_off + FLAT_AFTER
        zero = edge + ramp.crossing
        low, high = SLOPE * (begin - zero), SLOPE * (end - zero)
        for time, level in ((begin - LEAD, 0.0), (begin, low), (end, high), (end + RETURN_AFTER, high),
                            (end + RETURN_AFTER + LEAD, 0.0)):
            sides["p"].append((time, COMMON + ramp.sign * level))
            sides["n"].append((time, COMMON - ramp.sign * level))
    lines = []
    for side, points in sides.items():
        wave = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in points)
        lines += [f"vramp{side} ramp{side} 0 pwl({wave})", f"rramp{side} ramp{side} vco{side} 50 $ source impedance"]
    return "\n".join(lines)


def deck(context, inputs, stop):
    return f"""{context.include('ks_sspd')}
vdd vdd 0 {{vdd}}
{reference(start=REF_START)}
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate, 300 um to the SSPD and PFD
Clog_ck cklog 0 5f $ logic clock input, estimate
xpfd refck 0 0 0 up upb dn dnb vdd 0 ks_pfd
{inputs}
vssen ssen 0 {{vdd}}
vctrl vctrl 0 0.9 $ holds the pump's output
{BIAS_LOADS}
xsspd vcop vcon refck 0 ssen ibss vctrl vdd 0 ks_sspd $ no divider: the pump window never opens, the held values stay
.tran 2e-12 {stop:.6e} 0 2e-12
"""


def source_edge(cycle):
    """Mid-point of the reference source's rising edge number CYCLE (the first full edge is 1)."""
    return REF_START + cycle * REF_PERIOD


def nearest(times, at):
    return float(times[np.argmin(abs(times - at))])


def plain(context):
    """Runs a deck saving only the probes, mismatch off."""
    return lambda name, body, probes, nominal=True: sim.run(context, name, body, saves=probes, nominal=nominal)


def switch_off_edge(context, simulate):
    """REFCK to CKB rising edge and source to REFCK delay, inputs at the common mode, mismatch off."""
    quiet = "\n".join(f"v{side} vco{side} 0 {COMMON} $ common mode" for side in "pn")
    stop = source_edge(EDGE_CYCLE) + 2e-9
    waves = simulate("switch_off", deck(context, quiet, stop), ("v(refck)", "v(xsspd.ckb)"), nominal=True)
    t = waves["time"]
    refck = nearest(measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise"), source_edge(EDGE_CYCLE))
    ckb = measure.crossings(t, waves["v(xsspd.ckb)"], context.vdd / 2, "rise")
    ckb = ckb[ckb > refck]
    if not len(ckb) or ckb[0] - refck > 2e-9:
        raise measure.MeasureError("switch-off edge: no CKB rise within 2 ns of REFCK")
    return float(ckb[0] - refck), refck - source_edge(EDGE_CYCLE)


def estimate(records):
    """t_ap of one placement from (sign, crossing, held value, times, sampler input) of its four ramps.

    A rising and a falling ramp with the same crossing give the held difference D and the odd part V
    of the input; the pedestal and every even-order term cancel. The two crossings are mixed in the
    proportion that makes D zero, and the mixed V crosses zero at the instant whose input is held. The
    mix needs no straight ramp, so the coupling high-pass and the switch-on step may bend them.
    """
    pairs = {}
    for sign, crossing, held, times, values in records:
        pairs.setdefault(crossing, {})[sign] = (held, times, np.asarray(values, dtype=float))
    if len(pairs) != 2 or any(sorted(pair) != [-1, 1] for pair in pairs.values()):
        raise measure.MeasureError("aperture: a placement needs a rising and a falling ramp at each of two crossings")
    odd = []
    for crossing in sorted(pairs):
        (held_rise, times, rise), (held_fall, _, fall) = pairs[crossing][1], pairs[crossing][-1]
        if not np.isfinite([held_rise, held_fall]).all() or not np.isfinite(rise).all() or not np.isfinite(fall).all():
            raise measure.MeasureError("aperture: held value or input not finite")
        odd.append((held_rise - held_fall, (rise - fall) / 2))
    (first, first_input), (second, second_input) = odd
    if first == second:
        raise measure.MeasureError("aperture: two crossings held the same difference")
    mixed = first_input + first / (first - second) * (second_input - first_input)
    found = measure.crossings_in(times, mixed, 0.0, "rise")
    if len(found) != 1:
        raise measure.MeasureError(f"aperture: the zero-held mix crosses zero {len(found)} times in the span searched")
    gain = (second - first) / np.interp(found[0], times, second_input - first_input)
    if gain <= 0:
        raise measure.MeasureError("aperture: the held value moves against the input (swapped input or held side)")
    return float(found[0])


def measure_placements(t, source, held, plan, edges, switch_off):
    """t_ap of each placement from one run's waves; EDGES are the REFCK edges of the ramps."""
    grid = switch_off + np.arange(FIT_SPAN[0], FIT_SPAN[1], 0.5e-12)
    records = {}
    for ramp, edge in zip(plan, edges):
        read = edge + switch_off + READ_AFTER
        if not t[0] <= read <= t[-1]:
            raise measure.MeasureError("aperture: a ramp's held value lies outside the run")
        records.setdefault(ramp.placement, []).append(
            (ramp.sign, round(ramp.crossing * 1e15), float(np.interp(read, t, held)), grid, np.interp(edge + grid, t, source)))
    found = [estimate(records[placement]) for placement in sorted(records)]
    if max(found) > switch_off + READ_AFTER - 10e-12:
        raise measure.MeasureError(f"aperture: the instant ({max(found) * 1e12:.1f} ps) comes too close to the "
                                   f"held value's reading ({(switch_off + READ_AFTER) * 1e12:.1f} ps)")
    return found


def aperture(context):
    """t_ap in seconds from the first placement, for benches that need no spread."""
    return measure_aperture(context, check=False)[0]


def measure_aperture(context, simulate=None, check=True):
    """(t_ap, placement spread, switch-off edge), seconds; mismatch off so that every sample shares it.

    t_ap comes from the first placement; with CHECK the second is run too and the spread is their
    difference, else the spread is 0.
    """
    simulate = simulate or plain(context)
    switch_off, buffer_delay = switch_off_edge(context, simulate)
    plan = ramps(switch_off, PLACEMENTS if check else PLACEMENTS[:1])
    cycles = range(1, len(plan) + 1)
    expected = [source_edge(cycle) + buffer_delay for cycle in cycles]
    stop = source_edge(len(plan) + 1) + 1e-9
    waves = simulate("aperture", deck(context, ramp_sources(plan, expected, switch_off), stop), SAVES, nominal=True)
    t = waves["time"]
    refck = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    edges = [nearest(refck, edge) for edge in expected]
    placements = measure_placements(t, waves["v(xsspd.sp)"] - waves["v(xsspd.sn)"],
                                    waves["v(xsspd.hp)"] - waves["v(xsspd.hn)"], plan, edges, switch_off)
    return placements[0], float(np.ptp(placements)), switch_off


def check_spread(spread):
    if spread > MAX_SPREAD:
        raise measure.MeasureError(f"aperture: two ramp placements 0.3 ns apart differ by {spread * 1e12:.2f} ps")
