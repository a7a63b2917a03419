# Charge pump: down switch gate kicked above the supply at ff

At ff, 1.89 V, -40 C, the rising DNB edge from the PFD couples through the input devices of the
NOR that drives the down switch before its output starts to fall. GDNSW and the NOR's stack node
rise to 2.01 V, so the down switch sees |Vgb| = 2.01 V against 1.98 V. At tt the same edge gives
1.93 V.

A MIM on GDNSW would absorb the kick but widens the gap between the dummy opening and the switch
closing, and that gap takes charge from VCTRL on every down pulse. This stays open at ff.

Later: the NOR's DNB device now sits on the rail side and its stack node carries a 2 x 2 um MIM,
so the DNB edge reaches a node that the FLLENB device holds rather than the switch gate itself.
Short ff runs of PFD and pump (gear, 200 ps steps) read 1.99 V on the pump before and 1.977 V
after (XM15, XG7); the down current at 0.85 V and ff moved from 527 to 523 uA.
