# Band search: longer than its budget when the walk takes two steps

## Cause
A binary step decides from one count, which in the 16-clk window of the first step is good to
one part in 64 (about 60 MHz at 3.92 GHz, 1.5 band steps). When the target lies that close to the
band under test the decision can go either way, and the binary search then ends one band from the
two that straddle the target. The walk that follows moves one band at a time in 128-clk windows
until the count crosses the target, so it takes two steps instead of one.

Against the model's hand-entered starting parameters at tt (not yet a fit), a search with no
walk (target count read exactly on the last binary step) took 4.5 us after the 1.05 us preset
wait, one walk 6.7 us (124.450 MHz), and two walks 9.1 us (120.949 MHz, 0.2 of a step from band 8
towards band 9), over the 7 us of the search budget. These are the logic bench's outcomes on
commit 33c4adc with that parameter set standing in for every corner.

## Fix
None in the windows: a shorter walk window would lose the resolution that picks the nearer band,
and longer early windows would lengthen every search. The walk is bounded at three steps, and the
worst cold start in that run was 14.3 us against the specification's 30 us. The search budget of
the plan is exceeded by up to 2.1 us in these cases.

We tried one change and did not keep it. A binary step whose count was within one of its target
handed over at once to a 128-clk count of that band and the walk. Against the same parameter sets
(working tree of commit 90de028), the two cases with two walks got faster (120.949 MHz: 9.1 to
5.0 us of search after the preset), but targets near a band at a coarse step now walked two bands
from there, and the longest search stayed at 9.3 us (124.450 MHz, was 6.7 us). The worst cold
start moved from 15.6 to 14.8 us.
