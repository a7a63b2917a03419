"""The divide-by-2 and divide-by-16 as placed, driven by the tank's sine at the VCO's amplitude (divider bench).

Each input frequency has its own copy of the dividers and their loads in one deck. Every output period
after the settling is printed in periods of the tank: 2 for Q2, 16 for TAP16 and 32 for DIVCK.
"""

import sys

from kettle import measure, netlist, sim

# The tank's differential peak: the held amplitude of the vco bench at 1.71 V and -40 C with slow transistors
# (0.840 V), the lowest over the corners and crossings run (0.84-0.98 V)
AMPLITUDE = 0.84
# 3.84-4.00 GHz out, and the highest frequency that the band search visits with slow transistors at 1.71 V and
# -40 C: band 2 at the preset VTUNE (0.58 V), which the binary search tries for references above about 123 MHz,
# 4.06 GHz on a straight line between that band's ends in the vco bench (4.026 and 4.157 GHz at 0.35 and 1.35 V)
FREQUENCIES = (3.84e9, 3.92e9, 4.00e9, 4.06e9)
RELEASE = 5e-9                  # DIVRST falls
SETTLE = 8e-9                  # after the release, left out of the figures
DIVCK_PERIODS = 4               # measured, at the lowest frequency
LOGIC_EDGE = 100e-12
RATIOS = (("q2", 2), ("tap16", 16), ("divck", 32))


def copy(index, frequency, vdd):
    """One input frequency: the tank's sine through 50 ohm a side, the dividers, and what they drive."""
    peak = AMPLITUDE / 2
    return f"""* {frequency / 1e9:.3f} GHz
vtp{index} tp{index} 0 sin({vdd / 2:g} {peak:g} {frequency:.6e} 0 0 0)
vtn{index} tn{index} 0 sin({vdd / 2:g} {-peak:g} {frequency:.6e} 0 0 0)
rtp{index} tp{index} vcop{index} 50 $ source impedance
rtn{index} tn{index} vcon{index} 50
Cw_vcop{index} vcop{index} 0 20f $ tank wire, as in the PLL
Cw_vcon{index} vcon{index} 0 20f
xdiv2_{index} vcop{index} vcon{index} divrst q2_{index} q2b_{index} vdd 0 ks_div2
xdiv16_{index} q2_{index} divrst divck{index} tap16_{index} vdd 0 ks_div16
xpul{index} 0 q2_{index} ck{index} ckb{index} pump{index} vdd 0 ks_pulser $ the SSPD's pulser on Q2
Cl_ck{index} ck{index} 0 35f $ four bootstrap clock pins and wire, estimate
Cl_ckb{index} ckb{index} 0 35f
Cl_pump{index} pump{index} 0 10f $ pump window input, estimate
xpfd{index} 0 divck{index} 0 divrst up{index} upb{index} dn{index} dnb{index} vdd 0 ks_pfd $ PFD clock pin
Cw_divck{index} divck{index} 0 20f $ wire estimate, as in the PLL
Clog_div{index} divck{index} 0 5f $ logic input, estimate
Clog_tap{index} tap16_{index} 0 5f $ band counter's first flop, estimate"""


def deck(context):
    vdd = context.vdd
    stop = RELEASE + SETTLE + DIVCK_PERIODS * 32 / min(FREQUENCIES)
    copies = "\n".join(copy(index, frequency, vdd) for index, frequency in enumerate(FREQUENCIES))
    return f"""vdd vdd 0 {{vdd}}
vdivrst divrstsrc 0 pwl(0 {vdd:g} {RELEASE:.6e} {vdd:g} {RELEASE + LOGIC_EDGE:.6e} 0)
rdivrst divrstsrc divrst 1k $ output resistance of a logic gate
{copies}
.tran 5e-12 {stop:.6e}
"""


def main():
    context = sim.Context()
    body = deck(context)
    devices = netlist.flatten(f'.include "{context.netlist}"\n{body}', None, context.folder)
    own = [device for device in devices if device.name.startswith(("xdiv2_", "xdiv16_"))]
    nodes = sorted({node for device in own for node in device[1:]} - {"0"})
    outputs = [f"v({name}{index})" for index in range(len(FREQUENCIES))
               for name in ("vcop", "vcon", "q2_", "tap16_", "divck")]
    waves = sim.run(context, "divider", body, saves=sorted({f"v({node})" for node in nodes} | set(outputs)))

    stress = measure.stress(own, waves)
    sim.figure("stress_v", stress[0])
    print(f"stress at {stress[1]} ({stress[2]}) t={stress[3]:.4g}", file=sys.stderr)

    t, half, start = waves["time"], context.vdd / 2, RELEASE + SETTLE
    missing = []
    for index, frequency in enumerate(FREQUENCIES):
        tank = waves[f"v(vcop{index})"] - waves[f"v(vcon{index})"]
        edges = measure.crossings_in(t, tank, 0.0, "rise", start, None)
        line = []
        for name, ratio in RATIOS:
            output = measure.crossings_in(t, waves[f"v({name}{'' if name == 'divck' else '_'}{index})"], half,
                                          "rise", start, None)
            if len(output) < 2:
                missing.append(f"{name} at {frequency / 1e9:.3f} GHz ({len(output)} edges)")
                line.append(f"{name} {len(output)} edges")
                continue
            periods = measure.period_ratios(edges, output)
            sim.figure(f"{name}_ratio", float(periods.min()))
            sim.figure(f"{name}_ratio", float(periods.max()))
            line.append(f"{name} {periods.min():.3f}..{periods.max():.3f} (against {ratio})")
        print(f"{frequency / 1e9:.3f} GHz: " + ", ".join(line), file=sys.stderr)
    if missing:
        raise measure.MeasureError("no output period: " + ", ".join(missing))


if __name__ == "__main__":
    sim.bench("divider", main)
