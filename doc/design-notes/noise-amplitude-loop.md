# Noise estimate: the VCO's amplitude loop is not covered

## What failed
With the amplitude loop on the VCO's tail gate, the noise bench no longer gives an estimate. On
the first version of the loop (commit ad70eca) the tank took about 45 ns from the operating point
to settle (amplitude 1.46 V down to 0.78 V, tail gate 0.74 V up to 1.10 V, frequency 3.918 up to
4.011 GHz), and the bench stopped at its settling check. On the current version (commit 1192b40,
NMOS-input amplifier) the tank settles within the bench's window, and the bench stops at its tail
gate check instead: at tt the gate sits at 0.039 V at the operating point and at 0.484 V while the
VCO runs (`signoff sim benches/noise.toml noise --corner tt`, commit of this note).

## Cause
The bias path of the estimate assumes that the tail gate is a static bias. It reads the gate's
noise with .noise at the DC operating point, where the tank does not swing, so the peak detector
sees nothing and the amplifier drives the gate to a rail. It then turns the gate's noise into
frequency noise with the open tail's pushing, whereas the loop now corrects slow changes of tail
current and adds the noise of its own reference ladder, detector and amplifier.

## Fix
Not done in this branch. The bias path needs the loop's closed-loop response: the phase response
to a charge kick at the tail gate followed until the loop has settled (about 20 ns), taken against
an unkicked run, and the noise of the amplifier's and detector's devices at their running bias,
as the tank devices already are. That is two more runs of about 30 ns a corner, which puts the
bench near 7 CPU-minutes a corner. The check now runs right after the short pushing run, so the
bench stops after about 30 s rather than after the long ISF run. The jitter figures in the README
and the pending list are for the VCO before the amplitude loop.
