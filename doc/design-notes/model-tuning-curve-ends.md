# Loop model: zero Kvco at the top of a band

## What failed
The first model bench run at tt (on d4922ab) on the VCO with its amplitude loop (vco fit at 0.35, 0.85 and
1.35 V) stopped with a division by zero while finding the lock VTUNE of band 7 above its top point.
That band tunes 3.891, 3.992 and 4.017 GHz at the three points: 202 MHz/V over the lower half and
50 MHz/V over the upper half.

## Cause
The tuning curves were monotone cubic (PCHIP) interpolants. PCHIP's end slope is a three-point
formula that is set to zero when it comes out against the last segment's sign, and here it did
((3 x 50 - 202) / 2 < 0). The curve was flat at 1.35 V, so Kvco there was 0, every bandwidth at
the upper VTUNE end would have read near zero, and the extension past the end had no slope.

## Fix
Inside the fitted points the slopes are still PCHIP's. At each end the slope now decays from the
last segment's secant as it did from the segment before (slope = s_last * sqrt(s_last / s_before),
an exponential law), kept within 0 to 3 s_last, and the curve carries on past the end with that
slope. A saturating exponential's end slope comes back within 15 % (`tests/test_model.py`,
test_tuning_slope_at_the_ends_of_a_saturating_curve); band 7 above gets 25 MHz/V at 1.35 V. A
curve that really has flattened out makes the lock VTUNE undefined, and the model bench reports
that band instead of printing a bandwidth. The model bench also asks the vco bench for five VTUNE
points (0.35-1.35 V in 0.25 V steps), so the ends lean less on the law.
