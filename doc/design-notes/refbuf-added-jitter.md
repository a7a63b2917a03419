# Reference buffer: added jitter of the self-biased stage

## Cause
With a 4/2 um self-biased inverter the first stage was slow to slew at its output. Its integrated
output noise at the trip point (.noise, tt) was 2.2 mV rms while its output crossed the trip point
at 21 V/ns on the rising edge, which gives about 105 fs rms, over the 80 fs budget.

## Fix
The self-biased inverter was widened to 16/8 um and the coupling capacitor raised to about 650 fF
to keep 95 % of the swing at the gate. Its output now slews at 30 V/ns with 1.8 mV rms of noise:
59 fs rms on the rising edge and 48 fs on the falling edge. The later stages see inputs above
30 V/ns and add less. With the reference running the buffer takes 0.13 mW. With the reference
absent the first stage sits at its trip point and draws 0.42 mA.

This is an estimate from .noise at the bias point and the transient slope, not a noise transient.

The gate-stress fix later made the first sharpening stage and the predriver narrower. At tt A1 now
slews at 34 V/ns rising and 44 V/ns falling, and A3 at 14 and 22 V/ns. The estimate above has not
been re-run for these sizes, and the predriver's share will be larger than before.
