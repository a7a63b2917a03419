# SSPD bench: the Ron deck forward-biased its own switch

## Cause
The on-resistance deck draws 10 uA from the held side through a current source from t = 0, but the
switch closes only at 0.5 ns: the 8 fF hold node ran down to -0.6 V, and the junction check read
0.62 V forward on the switch's source (sspd bench at tt, commits 4f4be09 and b6cfb8d).

## Fix
The test current ramps in at 1 ns, once the switch is on; the resistance is read from 1.6 ns.
