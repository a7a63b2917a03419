"""Aperture delay t_ap of the sub-sampling phase detector: REFCK to the instant whose input is held.

Four differential ramps cross zero near four reference edges, two rising and two falling, each pair
at two offsets. For each direction the held value is interpolated to zero against the time at which
the sampler's own input crossed zero, which removes the sampler's gain; the pedestal shifts the two
directions by equal and opposite amounts, so their mean is t_ap. The sampler input (after the coupling
capacitor) is the timing reference because the coupling high-pass bends a slow ramp; at the tank's
frequency the same high-pass shifts the phase by well under a picosecond.
"""

import numpy as np

from . import measure, sim
from .stimulus import REF_PERIOD, reference

SPAN = 0.35                 # V each side, reached 0.5 ns from the crossing
# Ramp crossings after the reference source edge. The result moves with them (772 ps at tt with these,
# 758 ps with 0.85 and 1.15 ns), and at ss the sampling instant falls past the first ramp's end.
OFFSETS = (0.6e-9, 1.0e-9)
RAMPS = [(+1, OFFSETS[0]), (+1, OFFSETS[1]), (-1, OFFSETS[0]), (-1, OFFSETS[1])]
REF_START = 5e-9           # the reference buffer's coupling settles within the first cycle


def ramp_sources(common=0.9):
    """Sources driving VCOP and VCON through 50 ohm: one ramp per reference cycle from the second on."""
    sides = {"p": [(0.0, common)], "n": [(0.0, common)]}
    for cycle, (sign, offset) in enumerate(RAMPS, start=1):
        crossing = REF_START + cycle * REF_PERIOD + offset
        for time, level in ((crossing - 1.5e-9, 0), (crossing - 0.5e-9, -1), (crossing + 0.5e-9, 1),
                            (crossing + 1.5e-9, 0)):
            sides["p"].append((time, common + sign * level * SPAN))
            sides["n"].append((time, common - sign * level * SPAN))
    lines = []
    for side, points in sides.items():
        wave = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)
        lines += [f"vramp{side} ramp{side} 0 pwl({wave})", f"rramp{side} ramp{side} vco{side} 50 $ source impedance"]
    return "\n".join(lines)


def deck(context):
    stop = REF_START + (len(RAMPS) + 1.5) * REF_PERIOD
    return f"""{context.include('ks_sspd')}
vdd vdd 0 {{vdd}}
{reference(start=REF_START)}
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate, as in the PLL
xpfd refck 0 0 0 up upb dn dnb vdd 0 ks_pfd
{ramp_sources()}
vssen ssen 0 {{vdd}}
vctrl vctrl 0 0.9 $ holds the pump's output
iss vdd ibss 20u $ bias current of the pump
xsspd vcop vcon refck ssen ibss vctrl vdd 0 ks_sspd
.tran 2e-12 {stop:.6e} 0 2e-12
"""


def held_values(t, held, pump, level):
    """Mean held differential over each pump window."""
    starts = measure.crossings(t, pump, level, "rise")
    ends = measure.crossings(t, pump, level, "fall")
    values = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            window = (t >= start) & (t <= later[0])
            values.append((start, float(np.mean(held[window]))))
    return values


def aperture(context):
    """t_ap in seconds, measured with mismatch off so that every sample of a corner shares it."""
    waves = sim.run(context, "aperture", deck(context), nominal=True,
                    saves=("v(refck)", "v(xsspd.sp)", "v(xsspd.sn)", "v(xsspd.hp)", "v(xsspd.hn)", "v(xsspd.pump)"))
    t = waves["time"]
    edges = measure.crossings(t, waves["v(refck)"], context.vdd / 2, "rise")
    source = waves["v(xsspd.sp)"] - waves["v(xsspd.sn)"]
    pumps = held_values(t, waves["v(xsspd.hp)"] - waves["v(xsspd.hn)"], waves["v(xsspd.pump)"], context.vdd / 2)

    points = []
    for cycle, (sign, offset) in enumerate(RAMPS, start=1):
        nominal = REF_START + cycle * REF_PERIOD + offset
        edge = edges[np.argmin(abs(edges - (REF_START + cycle * REF_PERIOD)))]
        near = (t > nominal - 0.45e-9) & (t < nominal + 0.45e-9)
        crossing = measure.crossings(t[near], source[near], 0.0, "rise" if sign > 0 else "fall")
        held = [value for start, value in pumps if edge < start < edge + 3e-9]
        if len(crossing) != 1 or len(held) != 1:
            raise measure.MeasureError(f"aperture ramp {cycle}: {len(crossing)} input crossings, {len(held)} pump windows")
        points.append((sign, crossing[0] - edge, held[0]))

    apertures = []
    for sign in (+1, -1):
        (first, held_first), (second, held_second) = [(delay, held) for s, delay, held in points if s == sign]
        if held_first == held_second:
            raise measure.MeasureError("aperture ramps held the same value twice")
        apertures.append(first - held_first * (second - first) / (held_second - held_first))
    return float(np.mean(apertures))
