# Pulser: the clear raced the window into a glitch

## What failed
With both flops cleared while ARM is low, PUMP rose to 0.86 V at tt each time ARM fell, about
4 ns after the window.

## Cause
PUMP = QA and not QB. At ARM's fall QA = 1 and QB = 1; the clear raised flop B's slave node (not
QB) at once through its pull-up, while flop A's slave node rose slowly against its keeper, so for
a moment both inputs of the NAND were high.

## Fix
Only flop A is cleared; QA low holds PUMP low whatever flop B holds, and flop B follows at the next
clock. Flop B's master is a plain inverter, since a NAND with ARM there kicked its master node to
2.04 V through the NAND's gate-drain capacitance when ARM fell. Between windows PUMP now stays
under 11 mV at tt, ss and ff.
