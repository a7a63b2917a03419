# Logic case: the band four steps off was not out of reach

## What was seen
The logic bench on e0abfd7's corner models read one failure: "retries run out on a manual band out of
reach tt 122.5 MHz: lock rose on band 4, four steps from the nearest".

## Cause
The case's premise, not the logic. It took the band four steps from the nearest at VDD/2 as unreachable.
The new tt model runs band 4 from 3.913 to 4.121 GHz over VTUNE 0 to VDD, which includes 3.92 GHz, so the
loop rightly locked there.

## Fix
The case takes the first band at least four steps off that the model shows out of reach at both ends of
VTUNE (band 3 at tt). Its checks are unchanged: no lock, FAIL with calfail and three retries, and then
a relock. The logic bench passes 32 of 32 cases (whole runs of e9744ff and 8a156bd).
