"""The reference buffer as placed: REFCK's edges and the logic clock CKLOG, REFCK/2 (refbuf bench)."""

import sys

from kettle import measure, netlist, sim
from kettle.stimulus import REF_PERIOD, REF_START, reference

PERIODS = 24            # reference periods after the first edge
SETTLE = 4              # periods left out of the figures: the toggle starts from the operating point


def deck(context):
    """REFIN through 50 ohm, REFCK on its wire, the pulser and the PFD, CKLOG on the logic's clock input."""
    stop = REF_START + (PERIODS + 0.5) * REF_PERIOD
    return f"""vdd vdd 0 {{vdd}}
{reference(start=REF_START)}
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate, as in the PLL
xpulser refck 0 ck ckb pump vdd 0 ks_pulser $ the SSPD's pulser on REFCK
Cl_ck ck 0 35f $ four bootstrap clock pins and wire, estimate
Cl_ckb ckb 0 35f $ four bootstrap clock pins and wire, estimate
Cl_pump pump 0 10f $ pump window input, estimate
xpfd refck 0 0 vdd up upb dn dnb vdd 0 ks_pfd $ held in reset with the dividers, as before the search
Cw_cklog cklog 0 30f $ wire estimate to the logic
Clog_ck cklog 0 5f $ logic clock tree's first buffer, estimate
.option method=gear
.tran 5e-12 {stop:.6e}
"""


def main():
    context = sim.Context()
    body = deck(context)
    devices = netlist.flatten(f'.include "{context.netlist}"\n{body}', None, context.folder)
    own = [device for device in devices if device.name.startswith("xref.")]
    nodes = sorted({node for device in own for node in device[1:]} - {"0"})
    saves = [f"v({node})" for node in nodes] + ["v(refin)"]
    waves = sim.run(context, "refbuf", body, saves=saves)

    stress = measure.stress(own, waves)
    sim.figure("stress_v", stress[0])
    print(f"stress at {stress[1]} ({stress[2]}) t={stress[3]:.4g}", file=sys.stderr)

    t, half = waves["time"], context.vdd / 2
    start = REF_START + SETTLE * REF_PERIOD
    refck = measure.crossings_in(t, waves["v(refck)"], half, "rise", start, None)
    cklog = measure.crossings_in(t, waves["v(cklog)"], half, "rise", start, None)
    print(f"CKLOG from {waves['v(cklog)'].min():.3f} to {waves['v(cklog)'].max():.3f} V, {len(cklog)} rising "
          f"edges against {len(refck)} of REFCK after the first {SETTLE} periods", file=sys.stderr)
    sim.figure("cklog_edges", len(cklog))
    ratios = measure.period_ratios(refck, cklog)
    sim.figure("cklog_period_ref", float(ratios.min()))
    sim.figure("cklog_period_ref", float(ratios.max()))

if __name__ == "__main__":
    sim.bench("refbuf", main)
