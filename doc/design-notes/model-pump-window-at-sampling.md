# Loop model: half the pump charge lost when the window opened before the sample

## What failed
The first sampled model settled from a 2 ps step about half as fast as the type-II loop with the
same K_ss, Kvco, R and C1 (its first steps fell 0.04 ps a cycle against 0.07 ps in closed form),
and a single cycle from -0.05 rad put 9.5 uV on C1 where Q/C1 is 19 uV.

## Cause
The pump window was placed around t_ap + t_pump, and the test set had t_pump = 0. The cycle is
advanced in two legs, REFCK to the sampling instant and the sampling instant to the next REFCK,
and the pump's pulse only joins the second leg because its height comes from the sample. Half of
the window lay in the first leg and its charge was dropped.

## Fix
The pulser opens the window after the sampling edge, so `LoopParams` now refuses t_pump below half
the window, and the test sets use t_pump = window / 2. The sampled model then follows the closed
form within 5 % of the step (`tests/test_model.py`, test_settling_follows_the_type_two_step).
