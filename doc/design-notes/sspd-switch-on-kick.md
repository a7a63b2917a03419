# SSPD sampler: differential step on the inputs at switch-on

## Cause
At switch-on each AC-coupled input shares charge with its hold node and supplies the bootstrap's
plate and gate, in proportion to its own voltage. The tank is at an arbitrary phase then, so the
inputs take a differential step (150-200 mV with 100 fF coupling) that the 50 kohm bias clears
only over about 7 ns, long after the sampling instant. In the block walk the sampler input led
the tank by 8 ps through the track, and moving the track start by 120 ps swung the static error
from +8.6 to -8.2 ps.

## Fix (partial, open)
Tried in the block walk: coupling capacitors of 200 fF halve the step on the inputs (the input
then leads by 4.5 ps), and input bias resistors of 10 kohm clear it between cycles and lift the
held common mode from about 0.35 to 0.5 V. On the real tank (sspd bench, tt) the 10 kohm bias
made t_ap unmeasurable by the ramp method: its 1.5 ns high-pass bends the ramps, and t_ap read
856 and 982 ps in two runs while the loop locked with its instant near 810 ps. Both are back at
100 fF and 50 kohm. The step itself remains; a switch-on at the tank's differential zero
crossing, or a smaller charge drawn at switch-on, would remove it.
