# SSPD: a mismatch sample's walk stalls at ff

## What was seen
In the whole run of ccea269 the walk of ff sample 4 (samples' deck, band 13, 1.058 V) had used 17
CPU-minutes while the other ff samples' walks took 3-5, and ngspice's memory did not grow over 75 s,
so no time point was being stored. It runs to the walk's 45-minute time-out and that sample gives no
value; in CI it holds the faults stage back by about 40 minutes.

## Cause
The walk's operating point. The walk decks start with SSEN high, while the start guess they are given
comes from the lock run, whose SSEN is low: the pump's enable gates start far from that guess. With this
draw's mismatch, dynamic gmin, true gmin and source stepping all failed, and ngspice fell back to a
transient operating point, which did not progress (its log ends at "Transient op started"). The lock
run and the DC start of the same sample had converged.

## Fix
The sspd bench's walk, plateau walk and closed loop raise SSEN from a source edge at 0.4-0.5 ns, before
the first reference edge, as the logic raises it after the band search; the operating point is then
found with SSEN low, like the lock run's. Run on a copy of this sample's walk deck from the whole run of ccea269
(same cells): the operating point converged at once, the walk finished in 62 s, and its
static error, from the bench's own walk functions, is -1.20 ps. In the whole run of e9744ff (the final cells,
new draws) every one of the 30 samples gave a value.
