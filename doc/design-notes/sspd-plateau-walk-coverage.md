# sspd bench: the plateau walk landed no point near the quarter period

## What was seen
The nominal run at tt on 0d9f145 (signoff sim with samples) stopped at its end: "plateau walk: the error
spans -119.1 to 114.6 ps, not a quarter VCO period each side". Inside +/-(64 + 6) ps its highest point was
51.04 ps, 0.16 ps short of the 0.8 x 64 ps the check asks for; the next point was 71.9 ps.

## Cause
The walk's pace is its 12 ps step only while the tank holds its frequency. At tt it grew from 14 to 21 ps
a cycle over the walk (12 to 17 at ss, 13 to 14 at ff), wider than the 18.8 ps between 0.8 x 64 ps and
the half-step edge, so whether a point lands there depends on where the grid falls.

## Fix
Points within a whole step of the quarter period count (76 ps in place of 70). The coverage test itself
(a point beyond 0.8 of the quarter on each side) is unchanged. The plateau figure may now include one more
point, up to 76 ps. In the whole runs of e9744ff and 8a156bd every corner passed the test.
