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
- Kvco. The fitted law gives 142 MHz/V at lock, and the open-loop runs give 128-142 MHz/V.

## Where the difference lies
Not in the VCO's response to VTUNE. A step of 10 uA into VCTRL of the open transistor PLL at tt
(lean deck at band 7, 0.8996 V, 160 ns, filter held through the operating point) moved the 5 ns
averages of VTUNE and of the frequency together. VTUNE rose by 32 mV and the VCO by 4.0 MHz within
20 ns, and by 63 mV and 8.1 MHz within 95 ns. That is 127-129 MHz/V, the static Kvco, with no slow
part. At rest the mean of VTUNE sits within 1 mV of VCTRL. The 30-40 mV offsets that the logs show
at the reference edges are VTUNE's ripple at twice the VCO frequency, sampled at a fixed phase.

So the difference lies in the charge that the pump delivers for a given phase error, which the
fitted tank drives harder than the transistor tank does. Over the first two cycles VCTRL at the
reference edges rose by 2.6 and 2.2 mV in the check run and by 3.1 and 2.5 mV in the settling run.
In the check run the rise then fell to about 0.3 mV a cycle (2.8 uA into C1) while the error stayed
near 48 ps, where K_ss of 3.5 uA/rad would give 4.3 uA.

## Status
Open. The next run puts an ammeter between the pumps and VCTRL in both decks and compares the charge
per cycle at the same phase error. The likely places are the sampler's pull on the real tank during
tracking and the tank's waveform near its crossings, neither of which the fitted sine has. Until the VCO's dynamic response is in the fit,
model_agreement is judged against a VCO that may be faster than the transistors.
