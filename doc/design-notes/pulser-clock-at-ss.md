# Pulser: the divide-by-2 clock at ss

## What was seen
In the whole run of 2cc8bc2 the ss mismatch sample 5 walked with no pump charge at all (0.02-0.04 fC
in every cycle), so its walk gave no zero. In that sample the pulser's buffered clock CKL reached only
1.31 V and the synchronising flop's output never passed 0.2 V, so the window never opened. The
nominal ss run and the other nine ss samples ran, but with a short window: 1.73 VCO periods against
1.96 at tt. At ss the divide-by-2 output Q2 that clocks the pulser swings only 1.52 V (ks_div2 runs
from its own clamped supply) at 35 % duty, and its two flops resolve 42 ps apart (QA's rise against
NQB's fall over one Q2 period of 507 ps).

## Cause
The clock buffer, the flops and the output gate of the window run from the pulser's local supply,
clamped about 0.05 V below VDD at ss (1.66 V) to keep the gate stress at ff under 1.98 V (design note
on the pulser's gate stress at ff). Its first inverter takes Q2's low swing with a threshold that
follows that supply, and with a sample's mismatch it no longer switches fully.

## Status
Fixed: a light low-threshold first clock stage on the local supply (design note on the pulser's CK2 runt
at ss; a first stage on VDD put 1.978 V on its devices at ff, design note on the pulser's clock stress at
ff). In the whole run of e9744ff the window is 1.98, 2.03 and 1.98 VCO periods at tt, ss and ff, and
every one of the 30 samples gave a value.
