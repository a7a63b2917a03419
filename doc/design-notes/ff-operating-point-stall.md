# Runs that stall in their operating point at ff

## What failed
In the signoff run of commit c0cafa4, with the VCO's amplitude loop merged, three ff runs hit the
30-minute ngspice time-out: the loop bench's first open-loop run (open_b9_0.7500, a 70 ns deck that takes
about a minute at tt), the sspd bench's lock run (lock_b8_0), and the same lock run inside the model
bench's sspd fit. Each of the ten ff mismatch samples then held a core for 30 minutes in the same lock
run, which put the whole run past the CI limit.

## Cause
Found by re-running the sspd bench's ff decks by hand with the sign-off tool's ngspice start file
(compatibility mode hsa). Newton fails on every tank deck, and so do gmin stepping and, for lock_b8_0
(VTUNE 0.817 V), source stepping; search_b8, the same deck at VTUNE 0.9 V, is saved by source stepping.
ngspice then falls back to its transient operating point, whose default is 10 us in 100 ns steps. At ff
the tank starts oscillating inside it (its two sides 0.8 V apart at the end of a 20 ns cut), the step falls
to picoseconds, and 10 us of a 4 GHz tank is a half-hour run. At tt the tank stays at rest in it.
Newton fails because the start guess is poor: with `.nodeset` on every node from the DC solution of the
search deck, the lock deck's operating point converged by Newton in 1.4 s, and the whole deck ran in 24 s.
Nodesets on only the VCO's amplitude loop, or only the dividers, the sampler, the PFD or the output buffer,
were not enough.

## Fix
- Every deck bounds the transient operating point to 30 ns in 100 ps steps (`optran`, kettle/sim.py), a
  start-up of the tank, so a deck whose operating point falls back to it cannot stall.
- The sspd bench (and the model bench's sspd fits) and the loop bench's open-loop runs start each tank
  deck's operating point from the DC solution of the last tank deck of the same run folder and corner
  whose start was at rest (the tank's sides within 20 mV), so Newton converges.
- The 6 and 8 minute time-outs stay as a guard.
