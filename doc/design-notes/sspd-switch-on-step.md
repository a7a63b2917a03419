# SSPD sampler: step at IN between the dummy's turn-off and the switch's turn-on

## Cause
The switch and its dummy exchange roles at each edge. The turning-off cell leaves half its channel
charge on IN at once (about 20 ps after CKB). The turning-on cell takes its channel charge, and its
hold's pedestal (-111 to -173 mV from the last turn-off), in two steps. The first is the gate's first
charge from the top plate. The second is the lift by the plate, which comes 200-300 ps later, after
the reset goes off at the end of the local CKB chain. While the turning-on cell lags, IN's mean is low.

## What was tried
- With the top switch kicked only while CK is high and NCKB is high, the first charge came 130 ps
  after the edge: -20.0 mV (tt), -28.6 mV (ss), -20.6 mV (ff).
- Kicked by CK alone (as drawn), the first charge meets the dummy's turn-off. If CK comes up to 50 ps
  before CKB, the top plate feeds the gate pull-down for that time. The ron deck reads 5 % more
  on-resistance then.
- Plate reset released two stages after CKB instead of four: -13.8 mV (tt), -17.0 mV (ff), but
  2.01-2.34 V on XMK1 and XMZP2 at ff. Reverted.

## Measured (sspd_bootsw_tb.sp, as drawn)
IN's mean over one VCO cycle after the CK edge, minus the mean over the cycle before it (the deck's
step_on). The later cycles come from the same waveforms:

| Corner | cycle at the edge | one cycle later | two cycles later |
|---|---|---|---|
| tt | -8.3 mV | -5.9 mV | +1.7 mV |
| ss | -12.4 mV | -7.6 mV | +0.2 mV |
| ff | -19.5 mV | +0.5 mV | +2.6 mV |

With CK 50 ps after CKB the step at the edge is -28 mV (tt), -29 mV (ss) and -32 mV (ff). IN's mean then
differs by 10-18 mV between the halves for two cycles. The mean over the reference period stays within
0.3 mV of VDD/2, which the bias sets. The load seen through the coupling capacitor is the same in both
halves to 2 aF, and to 0.09 fF with the 50 ps skew at ss.

## In the sspd bench
The bench measures the step on the real tank, at each switch-on before a walk cycle within 12 ps of
the zero (switch_on_step_mv). With the final cells it reads 34-37 mV at tt and ss. Most of it is
the hold's own charge: the switch closes at REFCK's fall, about half a reference period after the
sample, and the tank's phase there differs from the sampling phase by REFCK's duty error and the
track path's delay (a duty error of 20 ps is 30 deg of the VCO's cycle), so the hold and the input
differ by up to a few hundred mV and share charge. The step decays with the input bias's 1.4 ns time
constant and is under 2 mV by the sampling instant, 3.8 ns later.

## Status
Open (aim 10 mV). Closing the switch at a VCO-timed instant before the sample, or presetting the
hold to the input's common mode before the track, would remove it.
