# SSPD bench: the phase walk ran too fast for K_ss

## Cause
The walk sets the reference a few ps a cycle short of N VCO periods, from the VCO frequency of a
short lean run at the same VTUNE. The open VCO's frequency then keeps moving for about 100 ns (its
bias settles through the 100 kohm gate filters of ks_bias after the operating point), so the walk
advanced 7 ps in the first cycle and 14 ps a cycle by the tenth instead of 4 ps. At tt only two
cycles fell within 12 ps of the zero and K_ss came from the three nearest (5.6 uA/rad; sspd bench at tt,
commit 4f4be09).

## Fix
The reference is now 4 ps a cycle longer than N VCO periods, so that the drift carries the walk
forward by 3-10 ps a cycle, over 12 counted cycles from -20 ps. At tt the walk then crossed
-20 to +28 ps in steps of 0.5-6 ps and K_ss came from six cycles (sspd bench at tt, commit b6cfb8d).
