"""The phase-frequency detector, its pump and the dead-zone switch on the real dividers' edges: decks and
measurements, for the pfd and model benches."""

import sys

import numpy as np

from . import measure, netlist, sim
from .stimulus import REF_PERIOD, REF_START, reference

HELD = 2                    # reference edges while the dividers are held
RELEASE = REF_START + (HELD - 0.25) * REF_PERIOD   # DIVRST falls, in a low phase of REFCK
LOGIC_EDGE = 100e-12        # edges of the logic's outputs (DIVRST, FLLEN, DZSEL)
DIV_EDGE = 100e-12          # edges of the last divider stage, into the kit inverters below
F_VCO_MIN = 3.84e9
STATIC_ERROR = 10e-12       # the static error's limit; the wide zone must also cover it
ZONE_MARGIN = 0.1e-9
VCTRL_LEVELS = (0.35, 0.85, 1.35)
PUMP_ERROR = 1.8e-9         # longer than the wide zone at ss, within a quarter period
SAVED = ("i(vctrl)",)


def edge_time(k):
    """Rising edge K of the reference source; K = 0 is the half step from its mean."""
    return REF_START + k * REF_PERIOD


def divider(edges, vdd):
    """DIVCK: the last divider stage's edges through the kit's inverters, rising at EDGES.

    Two inverters of the kit's inv_1 and inv_4 sizes give 87 ps rise and 53 ps fall (20-80 %) at tt
    into the PFD and its wire, against 94 and 56 ps from ks_div16 itself on that load.
    """
    half, points = DIV_EDGE / 2, [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    wave = "\n+ ".join(" ".join(f"{time:.6e} {volts:g}" for time, volts in points[i:i + 8])
                       for i in range(0, len(points), 8))
    return f"""vdivsrc divsrc 0 pwl({wave})
rdivsrc divsrc divin 50 $ source impedance
* the kit's inv_1 and inv_4 written out, as the divider's taper and output stage
xdiv1n divb divin 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xdiv1p divb divin vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xdiv2n0 divck divb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xdiv2n1 divck divb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xdiv2n2 divck divb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xdiv2n3 divck divb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xdiv2p0 divck divb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xdiv2p1 divck divb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xdiv2p2 divck divb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xdiv2p3 divck divb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"""


def logic(name, steps):
    """A control from the logic: STEPS of (time, level) with the logic's edges through 1 kohm."""
    points = [(0.0, steps[0][1])]
    for time, level in steps[1:]:
        points += [(time, points[-1][1]), (time + LOGIC_EDGE, level)]
    wave = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"v{name} {name}src 0 pwl({wave})\nr{name} {name}src {name} 1k $ output resistance of a logic gate"


def deck(context, div_edges, fllen, dzsel, stop, vctrl=0.85):
    """PFD and pump with the reference buffer on REFCK, the divider's output stage on DIVCK, and the
    other loads of both clocks."""
    vdd = context.vdd
    return f"""vdd vdd 0 {{vdd}}
{reference(start=REF_START)}
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate, as in the PLL
xpulser refck 0 ck ckb pump vdd 0 ks_pulser $ the SSPD's pulser on REFCK
Cl_ck ck 0 35f $ four bootstrap clock pins and wire, estimate
Cl_ckb ckb 0 35f $ four bootstrap clock pins and wire, estimate
Cl_pump pump 0 10f $ pump window input, estimate
Clog_ck cklog 0 5f $ logic clock input, estimate

* DIVCK
{divider(div_edges, vdd)}
Cw_divck divck 0 20f $ wire estimate, as in the PLL
Clog_div divck 0 5f $ logic input, estimate

* CONTROLS FROM THE LOGIC
{logic("divrst", [(0, vdd), (RELEASE, 0)])}
{logic("fllen", [(time, vdd * level) for time, level in fllen])}
{logic("dzsel", [(time, vdd * level) for time, level in dzsel])}

* PFD, ITS PUMP AND THE LOCK DETECTOR'S INPUTS
xpfd refck divck dzsel divrst up upb dn dnb vdd 0 ks_pfd
Clog_up up 0 3f $ lock detector input, estimate
Clog_dn dn 0 3f $ lock detector input, estimate
xcp up upb dn dnb fllen ibcp vctrl vdd 0 ks_cp
vctrl vctrl 0 {vctrl} $ ammeter, holds the pump's output

* BIAS, ITS OTHER OUTPUTS INTO THEIR MIRROR INPUTS
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
xmvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ VCO mirror input
xmss ibss ibss 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SSPD pump mirror input
xmout ibout ibout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output buffer mirror input
.option klu method=gear
.tran 200e-12 {stop:.6e}
"""


class Run:
    """Runs the decks, saving every node for the stress check, and keeps the worst stress of PFD and pump."""

    def __init__(self, context):
        self.context = context
        self.worst = (0.0, "", "", 0.0)
        self.seconds = 0.0

    def sim(self, name, body, sweep=None):
        context = self.context
        devices = netlist.flatten(f'.include "{context.netlist}"\n{body}', None, context.folder)
        nodes = sorted({node for device in devices for node in device[1:]} - {"0"})
        vectors = [f"v({node})" for node in nodes] + list(SAVED)
        saves = "\n".join(".save " + " ".join(vectors[i:i + 16]) for i in range(0, len(vectors), 16))
        result = sim.run(context, name, f"{body}\n{saves}\n", sweep=sweep)
        own = [device for device in devices if device.name.startswith(("xpfd.", "xcp."))]
        for waves in result if isinstance(result, list) else [result]:
            self.worst = max(self.worst, measure.stress(own, waves), key=lambda item: item[0])
            self.seconds += waves["_seconds"]
        return result


def sweep_cycles(first, errors):
    """Reference cycles from FIRST on, one an error, with alternating signs in order of size."""
    ordered = [sign * size for size in errors for sign in (1, -1)]
    return {first + index: error for index, error in enumerate(ordered)}


def cycles(context, waves, plan):
    """For each cycle of PLAN, the measured error (DIVCK - REFCK at mid-supply), the UP and DN pulse
    widths (0 for none) and the charge into VCTRL from a quarter period before its edge to the next."""
    t, half = waves["time"], context.vdd / 2
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (waves["i(vctrl)"][1:] + waves["i(vctrl)"][:-1]) / 2)))
    rows = {}
    for k in plan:
        start, stop = edge_time(k) - REF_PERIOD / 4, edge_time(k + 1) - REF_PERIOD / 4
        ref = measure.crossings_in(t, waves["v(refck)"], half, "rise", start, stop)
        div = measure.crossings_in(t, waves["v(divck)"], half, "rise", start, stop)
        if len(ref) != 1 or len(div) != 1:
            raise measure.MeasureError(f"cycle {k}: {len(ref)} REFCK and {len(div)} DIVCK edges")
        widths = []
        for name in ("v(up)", "v(dn)"):
            rises = measure.crossings_in(t, waves[name], half, "rise", start, stop)
            falls = measure.crossings_in(t, waves[name], half, "fall", start, stop)
            if len(rises) > 1 or len(rises) != len(falls) or (len(rises) and falls[0] < rises[0]):
                raise measure.MeasureError(f"cycle {k}: {name} has {len(rises)} rises and {len(falls)} falls")
            widths.append(falls[0] - rises[0] if len(rises) else 0.0)
        q = np.interp(stop, t, charge) - np.interp(start, t, charge)
        rows[k] = (div[0] - ref[0], *widths, q)
    return rows


def skew(context, waves, plan, div_edges):
    """Delay of the reference buffer minus that of the divider's output stage, from PLAN's cycles."""
    t, half = waves["time"], context.vdd / 2
    ref = measure.crossings(t, waves["v(refck)"], half, "rise")
    div = measure.crossings(t, waves["v(divck)"], half, "rise")
    delays = [(ref[np.argmin(abs(ref - edge_time(k)))] - edge_time(k),
               div[np.argmin(abs(div - edge))] - edge) for k, edge in zip(plan, div_edges)]
    return float(np.mean([r - d for r, d in delays]))


# (error, FLLEN) a cycle; FLLEN is high from the operating point on, so the pump starts settled
PUMP_PLAN = ((PUMP_ERROR, 1), (-PUMP_ERROR, 1), (0, 1), (0, 0), (PUMP_ERROR, 0), (-PUMP_ERROR, 0), (0, 0), (0, 1))


def pump(run, report):
    """Pump current into VCTRL held at each level, the off current, and the charge at FLLEN's edges.

    The wide zone is selected, so the cycles without error give no pulse wherever the edges land; the
    1.8 ns errors pass whole, and the current is the cycle's charge over the output's width. FLLEN
    switches half a period after a cycle's edges, so that cycle's charge holds the switching charge.
    """
    context = run.context
    plan = {HELD + index: step for index, step in enumerate(PUMP_PLAN)}
    ks = sorted(plan)
    div_edges = [edge_time(k) + plan[k][0] for k in ks]
    switches = [k for k in ks[1:] if plan[k][1] != plan[k - 1][1]]
    fllen = [(0, 1)] + [(edge_time(k - 1) + REF_PERIOD / 2, plan[k][1]) for k in switches]
    body = deck(context, div_edges, fllen, [(0, 1)], edge_time(max(ks) + 1))
    results = run.sim("pump", body, sweep=[[f"alter vctrl dc={level}"] for level in VCTRL_LEVELS])
    up = next(k for k in ks if plan[k] == (PUMP_ERROR, 1))
    down = next(k for k in ks if plan[k] == (-PUMP_ERROR, 1))
    off_edge, on_edge = (next(k - 1 for k in switches if plan[k][1] == level) for level in (0, 1))
    off = [k for k in ks if plan[k][0] and not plan[k][1]]
    table = {}
    for level, waves in zip(VCTRL_LEVELS, results):
        rows = cycles(context, waves, plan)
        if rows[up][1] <= 0 or rows[down][2] <= 0:
            raise measure.MeasureError(f"VCTRL {level} V: no output pulse for a {PUMP_ERROR * 1e9:g} ns error")
        table[level] = {"up": rows[up][3] / rows[up][1], "down": -rows[down][3] / rows[down][2],
                        "off_pulse": max((rows[k][3] for k in off), key=abs),
                        "off_edge": rows[off_edge][3], "on_edge": rows[on_edge][3]}
        print(f"VCTRL {level} V: " + " ".join(f"{key} {value:.4g}" for key, value in table[level].items()),
              file=sys.stderr)
    mid = VCTRL_LEVELS[1]
    report("icp_up_ua", table[mid]["up"] * 1e6)
    report("icp_dn_ua", table[mid]["down"] * 1e6)
    currents = [value for row in table.values() for value in (row["up"], row["down"])]
    report("icp_min_ua", min(currents) * 1e6)
    report("icp_max_ua", max(currents) * 1e6)
    report("icp_mismatch_pct", max(abs(row["up"] - row["down"]) / ((row["up"] + row["down"]) / 2)
                                   for row in table.values()) * 100)
    report("off_pulse_fc", max((row["off_pulse"] for row in table.values()), key=abs) * 1e15)
    report("fllen_on_fc", max((row["on_edge"] for row in table.values()), key=abs) * 1e15)
    report("fllen_off_fc", max((row["off_edge"] for row in table.values()), key=abs) * 1e15)
    return table, skew(context, results[1], ks, div_edges)


def leakage(run, report):
    """DC current into VCTRL at each level with the pump off and the PFD held in reset."""
    body = deck(run.context, [], [(0, 0)], [(0, 1)], 1e-9)
    results = run.sim("leak", body, sweep=[[f"alter vctrl dc={level}"] for level in VCTRL_LEVELS])
    currents = [float(np.mean(waves["i(vctrl)"])) for waves in results]
    print("off current (nA): " + " ".join(f"{level} V {current * 1e9:.4g}" for level, current
                                            in zip(VCTRL_LEVELS, currents)), file=sys.stderr)
    report("cp_off_na", max(abs(current) for current in currents) * 1e9)


# 5 ps steps where the narrow zone's 0.2 ns row is judged
NARROW_ERRORS = np.concatenate((np.arange(50e-12, 150e-12, 10e-12), np.arange(150e-12, 255e-12, 5e-12)))
# the wide sweep reaches down to 200 ps in coarse steps, so that a short wide zone still prints its margin
WIDE_ERRORS = np.concatenate((np.arange(200e-12, 440e-12, 60e-12), np.arange(440e-12, 1310e-12, 20e-12)))
PASSED = {"narrow": (0.5e-9, 1.0e-9), "wide": (1.5e-9, 1.9e-9)}   # within a quarter period
# errors of the frequency search and the start-up, longer than a clock's high time, so that each flop is
# reset with its clock low; stepped, so that DIVCK's period stays above half the reference period
LONG_ERRORS = (0.0, 1.5e-9, 3.0e-9, 4.6e-9, 3.0e-9, 1.5e-9, 0.0, -1.5e-9, -3.0e-9, -4.6e-9, -3.0e-9, -1.5e-9, 0.0)


class BelowSweep(measure.MeasureError):
    """A zone shorter than the smallest error swept; BOUND is that error, the zone's upper bound."""

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def zone_edge(rows, zone, sign):
    """Smallest error of one sign that gives a pulse on its own output, with every larger one too."""
    own, other = (1, 2) if sign > 0 else (2, 1)
    points = sorted((abs(row[0]), row[own] > 0) for row in rows if row[0] * sign > 0)
    wrong = [row[0] for row in rows if row[0] * sign > 0 and row[other] > 0]
    if wrong:
        raise measure.MeasureError(f"{zone} zone: pulse on the wrong output at {wrong[0] * 1e12:.0f} ps")
    if points[0][1]:
        raise BelowSweep(f"{zone} zone: pulse at the smallest error swept, {points[0][0] * 1e12:.0f} ps", points[0][0])
    if not points[-1][1]:
        raise measure.MeasureError(f"{zone} zone: no pulse up to {points[-1][0] * 1e12:.0f} ps")
    last_silent = max(index for index, (_, pulsed) in enumerate(points) if not pulsed)
    return points[last_silent + 1][0]


def zones(run, report, skew_s):
    """Both dead zones from one run that sweeps the error cycle by cycle, narrow zone then wide, and then
    the errors of LONG_ERRORS, which only the stress check reads.

    A zone is the smallest error that gives an output pulse with every larger error pulsing too,
    found to the step of the sweep (5 ps narrow above 150 ps, 20 ps wide above 440 ps); the narrow zone is the larger of the
    two signs and the wide zone the smaller, so that both figures err on the failing side.
    """
    context = run.context
    narrow = sweep_cycles(HELD + 1, [*NARROW_ERRORS, *PASSED["narrow"]])
    wide = sweep_cycles(max(narrow) + 2, [*WIDE_ERRORS, *PASSED["wide"]])
    plan = {HELD: 0.0, **narrow, max(narrow) + 1: 0.0, **wide}
    long = {max(wide) + 1 + index: error for index, error in enumerate(LONG_ERRORS)}
    div_edges = [edge_time(k) + skew_s + error for k, error in {**plan, **long}.items()]
    fllen = [(0, 1)]
    dzsel = [(0, 0), (edge_time(max(narrow) + 1) + REF_PERIOD / 2, 1)]
    waves = run.sim("zones", deck(context, div_edges, fllen, dzsel, edge_time(max(long) + 1)))
    t = waves["time"]
    held = sum(len(measure.crossings_in(t, waves[name], context.vdd / 2, "rise", 0.0, RELEASE))
               for name in ("v(up)", "v(dn)"))
    report("held_pulses", held)
    rows = cycles(context, waves, plan)
    result = {}
    for zone, part in (("narrow", narrow), ("wide", wide)):
        measured = [rows[k] for k in part]
        edges, below = [], None
        for sign in (1, -1):
            try:
                edges.append(zone_edge(measured, zone, sign))
            except BelowSweep as error:
                if zone == "narrow":
                    raise
                edges.append(error.bound)
                below = error
        result[zone] = max(edges) if zone == "narrow" else min(edges)
        if below:
            # the wide zone is at most the smallest error swept, so the margin is at most the one
            # printed; only a margin that fails even so is printed
            bound = result["wide"] - (result["narrow"] + 1 / F_VCO_MIN / 2 + STATIC_ERROR + ZONE_MARGIN)
            if bound >= 0:
                raise below
            print(f"{below}: dz_wide_ns and dz_wide_margin_ns are upper bounds", file=sys.stderr)
        report(f"dz_{zone}_ns", result[zone] * 1e9)
        passed = [row for row in measured if abs(row[0]) >= result[zone] + 100e-12]
        if passed:
            report(f"{zone}_loss_ps", max(abs(row[0]) - row[1] - row[2] for row in passed) * 1e12)
        silent = [row[3] for row in measured if row[1] == 0 and row[2] == 0]
        if silent:
            report(f"{zone}_silent_fc", max(silent, key=abs) * 1e15)
        result[f"{zone}_widths"] = [(row[0], row[1], row[2]) for row in sorted(measured)]
        for row in sorted(measured):
            print(f"{zone} error {row[0] * 1e12:8.1f} ps: up {row[1] * 1e12:7.1f} dn {row[2] * 1e12:7.1f} ps"
                  f" charge {row[3] * 1e15:8.2f} fC", file=sys.stderr)
    # wide >= narrow + T_vco/2 at 3.84 GHz + the static error at its 10 ps limit + 0.1 ns
    margin = result["wide"] - (result["narrow"] + 1 / F_VCO_MIN / 2 + STATIC_ERROR + ZONE_MARGIN)
    report("dz_wide_margin_ns", margin * 1e9)
    return result


def fit(context, report=lambda name, value: None):
    """Dead zones, FLL pump currents at mid-range and the stress of PFD and pump, for the model."""
    run = Run(context)
    table, skew_s = pump(run, report)
    leakage(run, report)
    found = zones(run, report, skew_s)
    report("stress_v", run.worst[0])
    report("pfd_seconds", run.seconds)
    mid = VCTRL_LEVELS[1]
    return {"dz_narrow_s": found["narrow"], "dz_wide_s": found["wide"], "icp_up_a": table[mid]["up"],
            "icp_dn_a": table[mid]["down"], "stress": run.worst,
            "widths": {"narrow": found["narrow_widths"], "wide": found["wide_widths"]}}
