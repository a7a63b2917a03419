# VCO: frequency drift after start-up

## Cause
After the kick the VCO's frequency fell by about 7.5 MHz over 250 ns. The varactor gates sit on
50 kohm behind 1.2 pF couplings, and the bank's bias ladder had 40 kohm in all behind 1 pF
decoupling caps. The tank's swing shifts the mean voltage of these AC-coupled nodes (their
capacitance is nonlinear), and the bias network then takes hundreds of nanoseconds to settle. The
sub-sampling bench's phase walk and the loop's preset both saw it: the walk's step grew from 2 to
17 ps a cycle, and the loop started several MHz off.

## Fix
The varactor gate resistors are 7.5 kohm (about 2 % of the tank's Q) and the ladder is 10 kohm in
all. On the former VCO block bench at code 7 the drift after 40 ns of start-up is now 2.4 MHz and
ends by about 100 ns, with a time constant near 25 ns. The loop bench starts its reference at
42 ns and measures the open-loop frequency from 50 ns on.
