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
- A first fix (commit b926771) bounded the transient operating point to 30 ns: the loop bench's open-loop
  runs at ff then started from a snapshot of a tank still starting up (amplitude 1.46-1.52 V at 50-70 ns
  against about 0.9 V settled), and one started from a dead tank (both sides at 0.588 V, no oscillation
  in 70 ns: the amplitude loop had shut the tail during the bounded start). Withdrawn.
- The fix that stands: before the first tank deck of a run folder and corner, the sspd bench (also in the
  model bench's sspd fits) and the loop bench (its open-loop runs and its check run) solve the same deck's
  DC operating point in a deck of its own by Gear's method (`sim.dc_start`): its large steps damp the
  tank, so ngspice's transient fallback ends at the DC solution (lock_b8_0 at ff: the two sides at
  0.921 V, the tail gate at 0.143 V, in 23 s). The fallback runs 1 us in 10 ns steps: with ngspice's
  default of 10 us in 100 ns steps, Gear's fallback on search_b9 at ff was still running after 5 minutes
  (twice, by hand and in the bench), and in 10 ns steps it ended at the DC solution in 44 s. The tank deck itself, trapezoidal as before, starts from
  that solution by `.nodeset` on every node and converges by Newton; the next tank deck starts from the
  DC start of the last one (`sim.dc_guess`, taken only when the tank's sides are within 20 mV).
- The 6 and 8 minute time-outs stay as a guard.
