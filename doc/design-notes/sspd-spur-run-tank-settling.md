# SSPD bench: the spur run pulled in through its record at ff

## What failed
At the cold start's lock point (ff, band 11 at 0.652 V; `signoff sim` sspd at ff, build/lock/sspd_ff,
working tree of 9ba0d2d with the lock-point change) the closed sub-sampling loop of the spur run did not
hold its lock: the phase error by reference cycle ran -14, -24, -38, -50, -59, -65, -70, ... -82 ps,
so the spur record (the last 8 periods) sat at -77 ps mean, on the pump's plateau, while the loop pulled
in. spur_dbc (-48.3 dBc) was read in that state.

## Cause
The spur run lets its filter go at the start and places the reference at the static error on the first
edge. Over the first reference periods the amplitude loop, held until 6 ns, is still settling, and the
tank ran 3.9234-3.9253 GHz against the 3.9181 GHz of the lock run's settled periods (5-7 MHz fast). The
closed loop followed that drift with its pump on its plateau and then took the rest of the run to pull
back (VTUNE 0.660 to 0.644 V). The lock run and the walks leave those periods out (SETTLED_CYCLES) with
VTUNE held; the spur run did not. At band 13 (Kvco 54-67 MHz/V) the same drift moved the phase less.

## Fix (partial)
The spur run holds the filter's three nodes at VTUNE over the first SETTLED_CYCLES periods, as the lock
run holds VTUNE, lets them go half a period before edge SETTLED_CYCLES, and places the reference at the
static error on that edge (benches/sspd.py, loop()). The record still starts LOOP_SETTLE periods in.

## Result
`signoff sim` sspd at ff again (build/lock/sspd_ff2; its ks_sscp was the pump helper's uncommitted one,
whose steering and gain differ, so the spur figure is not comparable): the error at the release edge is
-4.9 ps against the -3.2 ps static error (before: -14.2 ps against -3.1 at the first edge), and the record
sits at -27 ps mean (spread 19 ps) instead of -77 ps, but the loop still pulls in after the release, to
-35 ps at the end. At tt (build/lock/sspd_tt, cells as committed) the error runs -4.0 ps at the release,
down to -16.9 ps and back to -6.0 ps, as it did from the first edge before. spur_dbc: -47.9 dBc at ff,
-45.5 at tt, -44.2 at ss (sample_ss, the pump helper's ks_sscp).

## What remains
Once free, VTUNE takes the shift that the tank's ripple gives it through the varactors (the lock run holds
VTUNE from a source and has none; design note on the loop bench's time: 3-9 MHz), so the closed loop
starts a few MHz away from the lock run's frequency and pulls in with its pump near the plateau. Placing
the reference from a lock run whose VTUNE comes through the filter, as the loop bench's open-loop runs do,
or a record that starts once the pull-in has ended, would put the spur record at lock. Not done here.
