# Noise estimate: the VCO's amplitude loop

## What failed
With the amplitude loop on the VCO's tail gate, the first noise bench gave no estimate. On the
first version of the loop (commit ad70eca) the tank took about 45 ns from the operating point to
settle (amplitude 1.46 V down to 0.78 V, tail gate 0.74 V up to 1.10 V, frequency 3.918 up to
4.011 GHz) and the bench stopped at its settling check. On the current version (commit 1192b40)
the tank settles within the bench's window, and the bench stopped at its tail gate check: at tt
the gate sat at 0.039 V at the operating point and at 0.484 V while running.

## Cause
The bias path assumed a static tail gate. It read the gate's noise with .noise at the DC operating
point, where the tank does not swing, so the peak detector sees nothing and the amplifier drives the
gate to a rail, and it turned that noise into frequency with the open tail's pushing, whereas the
loop now corrects slow changes of tail current and adds its own noise.

## Fix
The bench now takes the running mean of every node reached from the tail gate through MOS terminals
from its short run, holds the gate and, one at a time, the node that brings the others nearest their
running means until all are within 30 mV, and reads the short-circuit noise current into the held
gate with .noise. A 10 fC kick on the gate in a third run, against the unkicked run, gives the
closed-loop response from a gate current to frequency (about 1.0 MHz/uA at low offsets at tt), and
the pushing for the tail device now comes with the loop closed (-4.1 MHz/mA at tt, against -31
before the loop).

This is not settled. The held nodes lose their own noise, and the amplifier still does not sit where
it runs: its detector input is a peak-hold node whose mean (1.080 V at tt) is 156 mV above the
replica input, so at rest the pair is unbalanced. The tail bias share then moves with what is held:
1.24 ps at tt with the detector output, one detector gate and the replica held (commit 7676765), and
0.18 ps with the amplifier's mirror node held as well (the first clamp order, run from the working
tree before that commit). A small-signal state of the running loop is needed, for example the
detector's conductance averaged over the cycle, or a noise transient with seeded sources sized from
.noise. The ISF's fit residual also rose from about 3 % to 15 % at tt, since each kick now moves
the amplitude loop too, and the bench takes about 8 CPU-minutes a corner.

At the other corners the bench stops (`signoff sim benches/noise.toml noise --corner C`, commit
21645c5). At ss the frequency deviation after the gate kick is still 0.1 MHz and moving 30 ns after
it (it peaks at 0.54 MHz some 19 ns after the kick and then undershoots), so the loop there needs a
window of 60 ns or more. At ff the amplitude still falls from 1.788 to 1.745 V across the settled
window from 4 to 8 ns.
