# Loop bench: the lock fit's settle run stalls at ff

## What failed
At ff the loop bench's lock fit (benches.sspd.fit at the lock band 13 and VTUNE 0.969 V) never got past
its first deck, the 120 ns settle run settle_b13_0.969: it ran past 6 minutes in the whole run of
aadf21d and past 20 minutes in `signoff sim` of c2dfd3a, where its DC start deck had ended in about a
minute. The bench then has no model at ff: it runs the settling run for a fixed 99 cycles and prints
neither tail_ps nor model_error_pct, so model_agreement has no figure at ff.

## Cause
Not found. The same settle deck at band 13 runs in 4-5 minutes inside the sspd bench at ff (VTUNE 0.900
and 1.078 V) and inside the model bench at ff. The run that stalls leaves no log (ngspice is stopped by
the time-out), so it is not known whether its operating point fell back to the transient one.

## What was done
The settle run's time-out is 10 minutes (`SETTLE_MINUTES`), twice what it takes in the sspd bench under
CI load, so the stall costs a CI slot 10 minutes. model_agreement stays open at ff.

## Later
The loop bench no longer runs a lock fit: its settling run takes the corner's fitted model
(model/corners) with the lock band's law and the filter from its own runs (design note on the lock fit
that held the settling run back), so this settle run is gone from it. The sspd bench's settle time-out
stays as it was.
