# pfd bench: trapezoidal ringing read as gate stress

## What failed
With the default trapezoidal method and the bench's 200 ps longest step, the error gates' stack
nodes (EU1, ED1) alternated +/-20 mV from one step to the next after each reset, and the stress
figure read 2.026 V at ff (XE8, XE12).

## Cause
Trapezoidal integration rings on stiff nodes once the step grows after a fast edge. The same deck
with steps held to 2 ps (47 039 points against 1 745) read 1.974 V on those devices, and gear at
200 ps read 1.970 V.

## Fix
The pfd bench runs with `method=gear`. Gear at 200 ps and trapezoidal at 2 ps agree within 10 mV
on the worst devices (ff, short run of PFD and pump: 1.979 V and 1.970 V on the worst of each);
trapezoidal at 2 ps would cost about 12 times the time.
