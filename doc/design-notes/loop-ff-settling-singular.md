# Loop bench: the ff settling run stopped on a warning inside source stepping

## What failed
In the whole run of commit aadf21d the loop bench at ff stopped in its settling run: "ngspice failed
(Warning: singular matrix: check node phase)". The run itself had gone on: source stepping failed on
that step, the transient operating point followed and finished, and the transient ran.

## Cause
kettle/sim.py counted every "singular matrix" line in the log as a failure, also the warning that ngspice
prints for one failed step of gmin or source stepping before it moves to its next method.

## Fix
A singular-matrix warning that ngspice follows with "source (or gmin) stepping failed" is one failed step
of the operating point and no longer fails the run; one anywhere else still does
(`sim.log_errors`, tests/test_sim_log.py). The loop bench at ff on commit c2dfd3a is the run after it.

## Again, inside source stepping that went on (commit f5615a8)
The settling run at ff of commit f5615a8 stopped on "singular matrix outside the operating point's
stepping": its log has "Warning: singular matrix: check node phase" at the start of source stepping,
which then completed, and the transient ran to its end (117 cycles). The node phase, the behavioural
VCO's phase integrator, had its only DC path through the source that holds it at zero at the start, a
behavioural source like those that source stepping steps; the capacitor gives none. The deck now gives
it a 1 Gohm resistor to ground (a leak of 1e-6 of the phase over 1 us), and the settling run at ff of
commit 740285d has no singular-matrix warning.
