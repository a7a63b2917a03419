# SSPD: t_ap followed where the aperture ramps crossed

## Cause
With the ramps now placed from the measured switch-off edge (CKB rising, 750 ps after REFCK at tt),
two placements 0.3 ns apart still disagreed. Three causes, found one after the other at tt:
- The first ramps (0.5 V/ns a side) stayed linear until the pump window. The switch opens about
  20-30 ps after the CKB edge, but a ramp that goes flat only 0.1 ns after the edge gave held values
  that followed the plateau, and the placements differed by 140 ps.
- The input at the sampler is not a straight ramp: the coupling high-pass and the step that the
  sampler takes at switch-on bend it differently for each ramp. Interpolating against a straight-line
  fit of that input left 22 ps between the placements.
- The held value is compressed: the gain held/input was 0.80 at 0.15 V and 0.73 at 0.08 V (half the
  differential), read before the pump window opens. With both ramps of one placement on one side of
  the instant, the interpolation extrapolates along that curve, 15 ps apart at 0.5 V/ns.
- The pump window opened 20-50 ps after the switch-off edge (20 ps at ff, while the switch was still
  opening) and kicks the held nodes by an amount that depends on the pair's imbalance. Held values averaged over the window left 2.7 ps (tt) and
  5.0 ps (ff) between the placements once the input bias was lowered to 14 kohm; the same runs read
  40 ps after the edge gave 0.4 and 1.8 ps.

## Fix
Each placement now has a rising and a falling ramp at each of two crossings, one either side of the
instant (crossings at the placement centre -/+ 0.25 ns, centres 0.15 ns before and after the edge).
The held difference of a rising and a falling ramp with the same crossing cancels the pedestal and
every even-order term; the two crossings are mixed in the proportion that holds zero, and the mixed
sampler input's zero crossing is the instant. The ramps are 0.1 V/ns a side, so the held values
stay within about 50 mV, where the compression is below 1 %. The pulser's gap now has a MIM (XCG1), so the
pump window opens about 0.15 ns after the switch-off edge, and the held value is read 40 ps after
that edge, before the pump's kick, with every ramp flat from 0.1 ns after the edge; the
measurement fails if the instant it finds comes within 10 ps of that reading. `kettle/aperture.py` has the method and `tests/test_aperture.py`
the known-answer cases, one with a compressive sampler.
