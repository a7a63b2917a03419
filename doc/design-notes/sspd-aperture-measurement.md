# SSPD: measuring the aperture delay with a ramp

## Cause
- Through the AC coupling a 1 ns ramp is bent by the 7 ns high-pass: referred to the tank it
  appears about 67 ps late, although a 3.92 GHz sine passes with under 1 ps of phase shift.
- Referred to the sampler input, the held value carries the sampler's gain (about 0.55-0.65,
  from charge injection that follows the input), so a ramp crossing away from the true instant
  biases the result toward the crossing time.
- The instant still depends on input slope: with the gate falling over about 60 ps, the tank's
  zero crossing (16 V/ns at each input) is sampled 20 ps earlier to 12 ps later than a 0.7 V/ns
  ramp, depending on small changes to the gate drive.

## Fix
t_ap is now taken at the sampler input from two rising and two falling ramps, each pair
interpolated to a zero held value (removing the gain), and averaged over the directions (removing
the pedestal). The slope dependence is not removed: the static error measured against this t_ap
moved between -24 and +12 ps at tt across sizing steps that changed the gate fall, and is
+9 ps (tt), +18 ps (ss) and -1 ps (ff) for the present sizes. Referring the static error to the
held-zero phase of a sine walk with the pump off would separate the sampler's own aperture from
the pump offset.
