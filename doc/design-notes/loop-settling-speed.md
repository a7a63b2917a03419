# Loop settling: the transistor loop is slower than the fitted one

## What was seen
From the same 50 ps preset at tt, the two ways of running the loop settle at different speeds.

| Run | Phase error after 10 cycles | First zero crossing | Least error |
|---|---|---|---|
| Whole PLL on transistors, 0.6 us (commit 3e6a3f6) | 45.9 ps | cycle 51 | -2.6 ps at the end |
| Settling run, VCO and dividers fitted as sources (commit 68612d7) | 26.3 ps | cycle 19 | -13.4 ps at cycle 34 |
| Model, the hand-entered tt set | 15.4 ps | cycle 16 | -6.4 ps |

The settling run and the model agree to within a few cycles on the first crossing, but the
transistor loop is about 2.7 times slower. The settling run also undershoots twice as far as the model
and then recovers slowly, from -13.4 ps at cycle 34 to -7.5 ps at cycle 98. That sets its residual of
8.0 ps at tt.

## What it is not
- The VCO's start-up drift. In the open-loop runs the frequency falls by about 4 MHz over the first
  40 ns after the kick. From then on, which is before the first reference edge near 50 ns, it moves
  by less than 1 MHz.
- The filter's start. At tt the operating point converges without source stepping, and both runs
  start at the set VTUNE (see the note on the ff start).
- Kvco. The fitted law gives 142 MHz/V at lock, and the same open-loop runs give 128-142 MHz/V.

## Where the difference lies
The pump is not the difference. Over the first two cycles at the same 50 ps error, VCTRL rose by 2.6
and 2.2 mV in the transistor check run and by 3.1 and 2.5 mV in the settling run. The VCO is.
In the check run VCTRL rose by 9.5 mV over the first ten cycles. At 128-142 MHz/V that is
1.2-1.3 MHz. The phase error's slope went from +0.3 ps a cycle over cycles 0-3 to -0.75 ps a cycle
over cycles 8-10, which is a change of 0.5 MHz. The transistor VCO follows less than half of the
VCTRL change on this time scale, while the fitted VCO follows all of it. VTUNE itself cannot be read
from these logs, because it is printed at the reference edges, which sample its ripple at twice the
VCO frequency at a fixed phase.

## Status
Open. The fitted VCO is static, so f follows VTUNE at once. The transistor VCO may answer VTUNE
through a slower path, for example the varactor gates' bias network (7.5 kOhm, 1.2 pF) or the tail
bias filter. The next run is a VTUNE step on the vco bench's tank, read as frequency against time,
and the fit then needs that response. Until the VCO's dynamic response is in the fit,
model_agreement is judged against a VCO that may be faster than the transistors.
