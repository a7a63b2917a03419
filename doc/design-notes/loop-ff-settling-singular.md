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
