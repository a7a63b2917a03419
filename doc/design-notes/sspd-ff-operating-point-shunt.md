# SSPD: operating point at ff with the dummy samplers

## Cause
With four bootstrapped samplers and the pulser's flops, the sspd bench's first tank deck at ff
(1.89 V, -40 C) failed Newton, gmin and source stepping in its DC start and then ran ngspice's
transient operating point past the bench's 15 minutes (`signoff sim ... sspd --corner ff`, twice).
The same deck converged by Newton at tt and ss. At -40 C the hold nodes, the boost plates and the
boosted wells of the samplers that are off are held only by junction leakage, so the Jacobian is
nearly singular there.

## Fix
Every transient deck (and its DC start) now carries `.option rshunt=1e12` (kettle/sim.py): 1 Tohm from each node to ground. The
ff deck then solves in 9 s. At 1 V the shunt carries 1 pA, which moves a 15 fF hold by 0.3 uV over the
4 ns hold, far below anything measured. No device of the circuit changed.
AC and noise decks go without it: on the filter's AC run it moved the fitted C3 by 17 % at ff and
55 % at tt (the fit is loosely held on C3), so model/corners/ff.json keeps the filter values of its
previous fit, which make model-check confirms against the filter as drawn.
