# SSPD sampler: floating plate at switch-on in the follower version

## Cause
The first ks_bootsw with the input follower let the plate reset go at CKB's fall and closed the plate
switch from the gate. Between the two the plate floated, while ZG discharged into it and the
gate took its first charge through the boost capacitor. The plate went to -0.4 V, the top plate fell
from 1.9 to 1.15 V and the gate took 300 ps to rise. In sspd_bootsw_tb.sp at tt, |IN - OUT| at the end
of the track was 0.20 V.

## Fix
The plate reset now goes off from NCK4, the end of a local CKB delay chain, once the top switch has
closed on a clamped plate. The plate switch XMP has its gate on NCK3 from VDD, not on the boosted
gate. NCK3 overlaps the reset by one stage at each edge, so the plate never floats and the follower
(not IN) carries the overlap. An early reset XMBRE on NNCKB pulls the plate at switch-off. The boost
capacitor went from 100 to 520 fF (see the follower headroom note). |IN - OUT| at the end of the
track on the 3.92 GHz sine is now 25 mV (tt), 75 mV (ss), 7.0 mV (ff), mostly the RC lag of a
sine through the switch.
