# Loop start: the PFD powers up with UP asserted

## Cause
In the first closed run, VTUNE ran from its preset 0.86 V to 1.75 V within 20 ns, before the first
reference edge. The PFD's edge-set flops have no reset input; at the operating point REFCK sits
high and DIVCK is held low by the divider reset, and the flops settle with QU set. With FLLEN high
from the start, the FLL pump sourced 0.5 mA until the first DIVCK edge, and the loop then spent
most of the run slipping cycles and fighting the dead zone.

## Fix
The loop bench raises FLLEN half a reference cycle after the first REFCK and DIVCK edges, which
clear the flops through the normal reset path. This is the order the sequencer uses anyway (the
dividers and the reference run before the FLL is enabled). A reset input on ks_pfd, driven with
the divider reset, would make the PFD's start state independent of the order and comes with the
logic.
