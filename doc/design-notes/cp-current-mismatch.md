# Charge pump: up/down mismatch at the ends of the range

With 0.5 um long pump sources, the up current fell from 491 uA at VCTRL = 0.35 V to 464 uA at
1.35 V (ss, 1.71 V, 125 C) while the down current rose, so the mismatch reached 8 %. The cause is
channel-length modulation, since there is no headroom for a cascode at either end of the range.

We doubled both length and width of every mirror device (L = 1 um, sources 800/1 and 200/1), which
keeps the saturation voltage and halves the output conductance. The mismatch is now within
+3.1 % / -3.9 % over 0.35-1.35 V at ss. An earlier attempt that lengthened only the source devices
halved the mirror ratio, because the diodes kept the old length: every device of one mirror must
share the same L.
