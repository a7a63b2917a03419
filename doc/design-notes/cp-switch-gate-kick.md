# Charge pump: down switch gate kicked above the supply at ff

At ff, 1.89 V, -40 C, the rising DNB edge from the PFD couples through the input devices of the
NOR that drives the down switch before its output starts to fall. GDNSW and the NOR's stack node
rise to 2.01 V, so the down switch sees |Vgb| = 2.01 V against 1.98 V. At tt the same edge gives
1.93 V.

A MIM on GDNSW would absorb the kick but widens the gap between the dummy opening and the switch
closing, and that gap takes charge from VCTRL on every down pulse. This stays open at ff.
