# Charge pump: buffer tails lifted above VDD when FLLEN rises (ff)

## What failed
The pfd bench read 1.993 V at ff on ks_cp's extra tail enable XM27 (gate to drain), at FLLEN's
rising edge with VCTRL at 1.35 V (signoff sim of 0d9bf96 and of c05d793); 1.898 V at tt and
1.792 V at ss on the same device.

## Cause
While FLLEN is low, the source gate line PGS (the 3.5 pF cap and the 800 um source's gate, about
10 pF) is parked at VDD. When the pass to the PMOS diode opens, that charge spills into PG, which
carries only the gates of the diode and the buffer tails: PG jumped from 0.68 to 1.73 V at up to
2.7 V/ns. The tails' gates (XM5, XM26) coupled the jump into their sources and drains, and TP and
PTE reached 1.99-2.00 V while XM27, already on, could not hold PTE at that rate. The spill itself
is the price of parking the gate line at VDD; its rate was set by the 8 + 4 um pass.

## Fix
The pass is 2 um (PMOS) + 1 um (NMOS) instead of 8 + 4 um, so the spill is about four times
slower. The pass carries no current once the line has settled, and the enable time is set by the
25 uA diode slewing the gate line. Attempts, a 700 ns copy of the pfd bench's pump deck at ff,
VCTRL 1.35 V, FLLEN rising at 89.4 ns; the enable time is when PGS comes within 10 mV of its
final level (385 ns after FLLEN with the old pass):
- Pass 1 x 0.5 um + 0.5 x 0.5 um: PG's rate 0.37 V/ns, PTE at most 1.895 V, the pump's devices at
  most 1.931 V; enable time 530 ns. Not kept: slower than it needs to be.
- Pass 2 x 0.15 um + 1 x 0.15 um: PG's rate 0.92 V/ns, PTE at most 1.924 V, TP 1.915 V, the pump's
  devices at most 1.931 V; enable time 404 ns. Kept.

## Run that shows it
pfd bench at ff (signoff sim of 4b43396, schematic): no pump device at FLLEN's edges is the worst
any longer (stress_v 1.977 V on the down switch drive XG7, the overshoot of the note on the down
switch gate kick); pump currents at VCTRL 0.85 V 516.3 and 520.0 uA against 516.3 and 520.6 uA;
off current at most 0.003 nA; charge at FLLEN's rising edge 2.9 fC against 2.6 fC.
At tt and ss (same commit): stress_v 1.886 and 1.782 V against 1.898 and 1.792 V on XM27 before,
pump currents at 0.85 V within 0.2 % of the model's corner files.
