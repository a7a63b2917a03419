# Whole-loop transient: run time

## Cause
The first whole-PLL run at tt did not finish within the bench's 40 minutes. A 30 ns slice of the
same deck took 104 s: 737 MOS and about 16 ms a time step. Taking out the PFD and the FLL pump cut
it to 31 s, so those two blocks (320 and 96 MOS, the PFD built from kit cells with two 18-stage
buffer chains) cost 70 % of the time while doing nothing in lock. Saving every vector also made a
raw file of 2364 vectors, about 2 GB for the whole run.

## Fix
The PFD (84 MOS) and the pump (38 MOS) were rewritten as hand-written transistor circuits, the
open-loop runs that find the preset leave both out (they do not load the tank), and the closed run
saves only the nodes of MOS terminals and the measured nets (about 380 vectors). The closed run of
0.6 us then took 824 s at tt, 847 s at ss and 884 s at ff (`signoff sim signoff/kettle.toml loop
--corner C`), inside the 20-minute budget, so the two-run fallback is not needed.
