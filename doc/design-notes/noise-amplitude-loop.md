# Noise estimate: the VCO's amplitude loop is not covered

## What failed
After the VCO gained its amplitude loop (merged at commit 470dd2d), the noise bench at tt stopped
with "tank not settled from 4e-09 s: amplitude 1.460 V, then 1.410 V". Started from the operating
point, the loop takes about 45 ns to settle: the differential amplitude falls from 1.46 V to about
0.78 V, the tail gate rises from 0.74 V to 1.10 V and the frequency moves from 3.918 to 4.011 GHz.
With a warm start (tail gate at 1.1 V, detector at 0.45 V, a 0.4 pC kick) the amplitude still
drifts by 3 % over the next 30 ns.

## Cause
Two parts of the estimate assume that the tail gate is a static bias. The bench reads the noise on
the tail gate with .noise at the DC operating point, where the tank does not swing, so the peak
detector sees nothing and the amplifier drives the gate 0.36 V away from where it holds it while
running (the bench's 30 mV check catches this). It also turns the gate's noise into frequency noise
with the open tail's pushing, whereas the loop now corrects slow changes of tail current and adds
the noise of its own reference ladder, detector and amplifier.

## Fix
Not done in this branch. The estimate needs a warm start from held values (as the vco bench does)
so the tank settles before the kicks, and the bias path needs the loop's closed-loop sensitivity:
the frequency change for a current injected at the tail gate and at the bias input with the loop
running, and the noise of the amplifier's and detector's devices at their running bias. The jitter
figures in the README and the pending list are for the VCO before the amplitude loop.
