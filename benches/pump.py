"""The SSPD's charge pump alone: its charge per held volt times the filter's R, and the steering's
zero-input charge against ideal complementary edges (pump bench).

The holds are stepped HOLD_TO_WINDOW before a WINDOW-long PUMP pulse, as the sspd bench's sampler does,
through a switch that opens at the sampling instant and leaves them floating on the pair's gates. The
bias is ks_bias's IBSS, so its corner movement is in. Each deck runs at both VCTRL ends; the charge is
integrated over whole reference cycles of i(vctrl).
"""

import re
import sys
from pathlib import Path

import numpy as np

from kettle import measure, netlist, sim
from kettle.stimulus import REF_PERIOD

VCTRL_ENDS = (0.38, 0.78)       # the lock bands' VCTRL range at the corners (R5-4)
COMMON_MODE = 0.70              # held values' mean in the sspd bench's walk
HELD = 0.02                     # held difference, each sign
TRACK = 0.0                     # V peak of the tank's sine on each hold while tracking; 0: stepped holds (the
                                # bench); 0.24 V, the sspd bench's, was tried (design note on the pump's gain)
F_VCO = 32 * REF_PERIOD ** -1   # the VCO at lock, N = 32
SAMPLE_AT = 0.2e-9              # sampling instant after the hold's step, in each cycle
HOLD_TO_WINDOW = 1.3e-9         # sample to the window's rise, as in the sspd bench
WINDOW = 0.51e-9                # PUMP high, at the pulse's 50 % points
PUMP_EDGE = 25e-12              # PUMP's 0-100 % edges, about the pulser's
IDEAL_EDGE = 20e-12             # the ideal steering edges, 0-100 %, coincident and complementary
RELEASE = 3.0e-9                # the hold tracks again, after the window
SWITCH_RON = 450.0              # the sampler's on-resistance
HOLD_WIRE = 2e-15               # the hold's wire, as in ks_sspd
FIRST = 1e-9
PLAN = (0.0, 0.0, HELD, 0.0, -HELD, 0.0)   # held difference, INN - INP, a cycle (INP low: charge into VCTRL)
STEP = 2e-12
# a bound on the step: without it an ideal-edge deck stopped on "timestep too small" (tt, 125 C, 1.71 V) under
# signoff sim and ran by hand
MAX_STEP = 5e-12
LPF_R = re.compile(r"^XR1\s+VCTRL\s+nc1\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)", re.I | re.M)
# The four ends of temperature and supply that the bench also runs at its corner's process and passives
ENDS = ((-40, 1.71), (-40, 1.89), (125, 1.71), (125, 1.89))
# The design's charge per held volt x R at tt (27 C, 1.8 V) at each VCTRL end, the centre that every condition
# is judged against: this bench at tt on the working tree of 9ba0d2d with the pump of the design note on the
# steering's zero-input charge (both PEN and PENB damped, tail w=14)
TT_QV_R_PS = {0.38: 237.75, 0.78: 240.37}
PROBES = ("@m.xcp.xsnc.msky130_fd_pr__nfet_01v8[id]", "@m.xcp.xspc.msky130_fd_pr__pfet_01v8_lvt[id]")


def cycle_start(k):
    return FIRST + k * REF_PERIOD


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def holds():
    """INP and INN sources and the sampler's switch, open from each sampling instant to RELEASE.

    With TRACK the sources carry the tank's sine (TRACK V peak on each side, at F_VCO) while the switch tracks,
    phased so that INN - INP is the cycle's held difference at the sampling instant, as the sampler sees it;
    without it they step to the held difference at each cycle's start."""
    inp, inn, ctl = [(0.0, COMMON_MODE)], [(0.0, COMMON_MODE)], [(0.0, 1.0)]
    for k, held in enumerate(PLAN):
        t = cycle_start(k)
        if TRACK:
            # piecewise-linear sine, 20 points a VCO period, over the track before the sample
            phase = np.arcsin(held / (2 * TRACK))
            start = max(t + RELEASE - REF_PERIOD, inp[-1][0] + 1e-12)
            for time in np.arange(start, t + SAMPLE_AT + 50e-12, 1 / F_VCO / 20):
                value = TRACK * np.sin(2 * np.pi * F_VCO * (time - t - SAMPLE_AT) + phase)
                inp.append((time, COMMON_MODE - value))
                inn.append((time, COMMON_MODE + value))
        else:
            for wave, sign in ((inp, -1), (inn, 1)):
                wave += [(t, wave[-1][1]), (t + 30e-12, COMMON_MODE + sign * held / 2),
                         (t + RELEASE, COMMON_MODE + sign * held / 2), (t + RELEASE + 30e-12, COMMON_MODE)]
        ctl += [(t + SAMPLE_AT, 1.0), (t + SAMPLE_AT + 5e-12, 0.0), (t + RELEASE, 0.0), (t + RELEASE + 5e-12, 1.0)]
    return f"""vinp tinp 0 pwl({pwl(inp)})
vinn tinn 0 pwl({pwl(inn)})
vsw swc 0 pwl({pwl(ctl)})
ssp tinp inp swc 0 hold
ssn tinn inn swc 0 hold
.model hold sw vt=0.5 vh=0 ron={SWITCH_RON} roff=1e12
cw_hp inp 0 {HOLD_WIRE:g} $ wire, as ks_sspd
cw_hn inn 0 {HOLD_WIRE:g}"""


def windows():
    """Rise and fall times (50 %) of each cycle's PUMP pulse."""
    return [(cycle_start(k) + SAMPLE_AT + HOLD_TO_WINDOW, cycle_start(k) + SAMPLE_AT + HOLD_TO_WINDOW + WINDOW)
            for k in range(len(PLAN))]


def pump_source(vdd):
    half, points = PUMP_EDGE / 2, [(0.0, 0.0)]
    for rise, fall in windows():
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return f"vpump pumpsrc 0 pwl({pwl(points)})\nrpump pumpsrc pump 100 $ the pulser's output\ncw_pump pump 0 5f $ wire, as ks_sspd"


def ideal_cell(cells):
    """ks_sscp from CELLS as ks_sscp_ideal, with PEN and PENB as ports and the enable's devices that drive them
    removed; its damping and every steering switch stay."""
    match = re.search(r"^\.subckt\s+ks_sscp\s+(.*?)$(.*?)^\.ends", cells, re.I | re.M | re.S)
    if not match:
        raise measure.MeasureError("no ks_sscp in the netlist")
    kept = []
    for line in match.group(2).splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and "fet" in line and len(tokens) > 4:
            if {tokens[1].upper(), tokens[3].upper()} & {"PEN", "PENB"}:
                continue
        kept.append(line)
    return f".subckt ks_sscp_ideal {match.group(1).strip()} PEN PENB\n" + "\n".join(kept) + "\n.ends ks_sscp_ideal"


def ideal_edges(vdd, times):
    """PEN and PENB as coincident complementary ramps centred on TIMES [(rise, fall), ...] of PEN."""
    half = IDEAL_EDGE / 2
    pen, penb = [(0.0, 0.0)], [(0.0, vdd)]
    for rise, fall in times:
        pen += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
        penb += [(rise - half, vdd), (rise + half, 0.0), (fall - half, 0.0), (fall + half, vdd)]
    return (f"vpen ipens 0 pwl({pwl(pen)})\nrpen ipens ipen 50 $ keeps the solver off a bare source edge\n"
            f"vpenb ipenbs 0 pwl({pwl(penb)})\nrpenb ipenbs ipenb 50")


def lpf_resistor(root):
    """The filter's R as ks_lpf draws it (w, l)."""
    text = (Path(root) / "cells" / "ks_lpf.spice").read_text()
    match = LPF_R.search(text)
    if not match:
        raise measure.MeasureError("ks_lpf: no XR1 VCTRL nc1 res_high_po")
    return match.group(1), match.group(2)


def deck(vdd, temp, resistor, ideal=None, vctrl=VCTRL_ENDS[0], ibss=None):
    """The pump deck at VDD and TEMP (None: the header's), with the real enable or, given IDEAL (PEN's
    (rise, fall) times), the ideal steering edges; IBSS from ks_bias or, given IBSS (A), an ideal source."""
    w, l = resistor
    stop = cycle_start(len(PLAN))
    if ideal is None:
        pump = "xcp inp inn pump ssen ibss vctrl vdd 0 ks_sscp"
    else:
        pump = f"{ideal[0]}\n{ideal_edges(vdd, ideal[1])}\nxcp inp inn pump ssen ibss vctrl vdd 0 ipen ipenb ks_sscp_ideal"
    return f"""{'' if temp is None else f'.temp {temp:g}'}
btemp tmon 0 v=temper $ the deck's temperature, read back
vdd vdd 0 {vdd:g}
vssen ssen 0 {vdd:g}
{pump_source(vdd)}
{holds()}
{pump}
vctrl vctrl 0 {vctrl:g} $ ammeter, holds the pump's output
{bias(ibss)}
* THE FILTER'S R, as ks_lpf draws it, 50 mV across it at VCTRL
xrm rtop rbot 0 sky130_fd_pr__res_high_po w={w} l={l}
vrt rtop 0 {vctrl + 0.05:g}
vrb rbot 0 {vctrl:g}
.tran {STEP:g} {stop:.6e} 0 {MAX_STEP:g}
"""


def bias(ibss):
    if ibss is not None:
        return f"ibss vdd ibss dc {ibss:g} $ the tail swept"
    return f"""* BIAS, its other outputs into their mirror inputs as in the PLL
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
xmvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ VCO mirror input
xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ FLL pump input
xmout ibout ibout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output buffer input"""


def charges(waves):
    """Charge into VCTRL in each cycle of PLAN (C): the pump's current flows into the ammeter's + node, as in
    the sspd bench."""
    t, i = waves["time"], np.real(waves["i(vctrl)"])
    q = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    return [float(np.interp(cycle_start(k + 1), t, q) - np.interp(cycle_start(k), t, q)) for k in range(len(PLAN))]


def crossing(t, v, level, edge, start, stop, pick=None):
    """The one crossing in START-STOP, or with PICK (0 or -1) the first or last of several."""
    found = measure.crossings_in(t, v, level, edge, start, stop)
    if len(found) and pick is not None:
        return float(found[pick])
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} {edge} crossings of {level:.3g} V in {start:.4g}-{stop:.4g} s")
    return float(found[0])


def steering_times(waves, vdd):
    """PEN's 50 % rise and fall in each cycle, and the skews (s): PEN against PENB at 50 %, and the filter
    paths' turning points (the times XSNC's and XSPC's currents pass half their value at the window's
    middle), each (start, end) of the worst cycle."""
    t = waves["time"]
    pen, penb = np.real(waves["v(xcp.pen)"]), np.real(waves["v(xcp.penb)"])
    i_n, i_p = (np.abs(np.real(waves[f"i({probe})"])) for probe in PROBES)
    times, mid_skew, turn_skew = [], [], []
    for rise, fall in windows():
        a, b = rise - 0.3e-9, fall + 0.3e-9
        r, f = crossing(t, pen, vdd / 2, "rise", a, b), crossing(t, pen, vdd / 2, "fall", a, b)
        rb, fb = crossing(t, penb, vdd / 2, "fall", a, b), crossing(t, penb, vdd / 2, "rise", a, b)
        times.append(((r + rb) / 2, (f + fb) / 2))
        mid_skew.append((r - rb, f - fb))
        middle = (rise + fall) / 2
        half_n, half_p = np.interp(middle, t, i_n) / 2, np.interp(middle, t, i_p) / 2
        turn_skew.append((crossing(t, i_n, half_n, "rise", a, middle, 0) - crossing(t, i_p, half_p, "rise", a, middle, 0),
                          crossing(t, i_n, half_n, "fall", middle, b, -1) - crossing(t, i_p, half_p, "fall", middle, b, -1)))
    return times, mid_skew, turn_skew


def figures(waves, ohms):
    """Charge per held volt times R (s), the zero-input charge a cycle (C) and the cycles' charges."""
    q = charges(waves)
    plus, minus = (q[PLAN.index(sign * HELD)] for sign in (1, -1))
    zeros = [value for value, held in zip(q, PLAN) if held == 0.0][1:]   # the first cycle settles the deck
    return {"qv_r": (plus - minus) / (2 * HELD) * ohms, "zero": float(np.mean(zeros)), "charges": q}


def read_ohms(waves, vctrl):
    return 0.05 / float(np.mean(np.abs(np.real(waves["i(vrt)"]))))


def temperature(waves):
    return float(np.mean(np.real(waves["v(tmon)"])))


class Bench:
    """Runs the decks of one corner and keeps the worst of each figure."""

    def __init__(self, context):
        self.context = context
        self.resistor = lpf_resistor(context.root)
        self.ideal = ideal_cell(context.cells)
        self.devices = [device for device in netlist.flatten(
            f'.include "{context.netlist}"\nxcp inp inn pump ssen ibss vctrl vdd 0 ks_sscp', None, context.folder)
            if device.name.startswith("xcp.")]
        self.rows = []

    def condition(self, label, vdd, temp):
        """Both VCTRL ends at VDD and TEMP, real enable and ideal edges."""
        context = self.context
        sweep = [[f"alter vctrl dc={level}", f"alter vrb dc={level}", f"alter vrt dc={level + 0.05}"]
                 for level in VCTRL_ENDS]
        saves = ("all",) + PROBES
        real = sim.run(context, f"real_{label}", deck(vdd, temp, self.resistor), saves=saves, sweep=sweep)
        want = context.temp if temp is None else temp
        for waves in real:
            if abs(temperature(waves) - want) > 0.01:
                raise measure.MeasureError(f"{label}: the deck ran at {temperature(waves):.2f} C, not {want:g} C")
        rows = []
        for level, waves in zip(VCTRL_ENDS, real):
            times, mid, turn = steering_times(waves, vdd)
            ideal = sim.run(context, f"ideal_{label}_{level:g}", deck(vdd, temp, self.resistor, (self.ideal, times), level),
                            saves=("all",))
            ohms = read_ohms(waves, level)
            got, want_ = figures(waves, ohms), figures(ideal, ohms)
            stress = measure.stress(self.devices, waves)
            row = {"label": label, "vctrl": level, "ohms": ohms, "qv_r": got["qv_r"], "qv_r_ideal": want_["qv_r"],
                   "zero": got["zero"], "zero_ideal": want_["zero"],
                   "skew_mid": max((s for pair in mid for s in pair), key=abs),
                   "skew_turn": max((s for pair in turn for s in pair), key=abs), "stress": stress}
            sim.note(f"{label} VCTRL {level:g} V: R {ohms:.1f} ohm, q/V x R {got['qv_r'] * 1e12:.3f} ps "
                     f"(ideal edges {want_['qv_r'] * 1e12:.3f}), zero-input charge {got['zero'] * 1e15:+.3f} fC "
                     f"(ideal edges {want_['zero'] * 1e15:+.3f}), skew at 50 % {row['skew_mid'] * 1e12:+.1f} ps, "
                     f"at the turning points {row['skew_turn'] * 1e12:+.1f} ps, stress {stress[0]:.3f} V at "
                     f"{stress[1]} ({stress[2]})")
            rows.append(row)
        self.rows += rows
        return rows


def main():
    context = sim.Context()
    bench = Bench(context)
    corner = bench.condition(context.corner or "corner", context.vdd, None)
    for temp, vdd in ENDS:
        if (temp, vdd) != (context.temp, context.vdd):      # an end that is the corner itself is run once
            bench.condition(f"{temp:g}C_{vdd:g}V", vdd, temp)
    sim.figure("kss_r_ps", min(row["qv_r"] for row in corner) * 1e12)
    sim.figure("kss_r_dev_pct", max(abs(row["qv_r"] * 1e12 / TT_QV_R_PS[row["vctrl"]] - 1) for row in bench.rows) * 100)
    sim.figure("zero_charge_diff_fc", max(abs(row["zero"] - row["zero_ideal"]) for row in bench.rows) * 1e15)
    sim.figure("zero_charge_fc", max((row["zero"] for row in bench.rows), key=abs) * 1e15)
    sim.figure("steer_skew_ps", max(abs(row["skew_turn"]) for row in bench.rows) * 1e12)
    sim.figure("steer_skew_mid_ps", max(abs(row["skew_mid"]) for row in bench.rows) * 1e12)
    worst = max((row["stress"] for row in bench.rows), key=lambda item: item[0])
    sim.figure("stress_v", worst[0])
    print(f"stress at {worst[1]} ({worst[2]}) t={worst[3]:.4g}", file=sys.stderr)


if __name__ == "__main__":
    sim.bench("pump", main)
