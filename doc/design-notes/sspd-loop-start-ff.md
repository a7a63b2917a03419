# SSPD bench: the closed loop starts off lock at ff

## Cause
The spur run closes the sub-sampling loop from lock, with the filter set to the lock VTUNE by `.ic`.
At ff the operating point of the tank deck fails Newton, gmin and source stepping, and on the
fallback path the `.ic` is not kept: VTUNE started at 0.39 V instead of 0.78 V, the VCO ran near
3.84 GHz, and `spur_dbc` stopped with no carrier at 3.920 GHz (sspd bench at ff, commits 547b434
and a99d063). At tt and ss the same deck finds its operating point by gmin stepping, keeps the `.ic`
and locks (phase error 3.1 and 5.6 ps).

## Fix
Not done in the time given. The start should not rest on the operating point: the filter's preset
(PRESET ties VCTRL and C1 to a divider) can set a known voltage and be released, or the operating
point can be found with the loop opened and the filter's capacitors then started from it.
