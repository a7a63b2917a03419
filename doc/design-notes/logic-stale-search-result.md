# Logic: a disable during the band search left a stale search result

## What was seen
Review R4-8: CONTROL.enable cleared during the band search and set again 20 clk later ended in FAIL
with calfail high on a reachable reference. The new disable cases (tt, 122.5 MHz, 20 clk at seven
points from the search's first clk, 69 after reset, to the clk before its result is taken, 482; the
undisturbed search ends at clk 483 on band 6) ran on the RTL of 9ba0d2d with the cases of this change
(run folder `build/logic_work/before/run`): the disables at clk 344 and 413 ended in FAIL with calfail
high and no lock; at every point but the last the band search was still running 3 clk after the
disable (window open with counts of up to 258 at clk 275 and 413).

## Cause
The sequencer cleared its `searching` flag when enable fell and went to RESET, but the band search
had no way to hear it and ran on, counting nothing while RESET held the dividers. When enable came
back, SEARCH waited its 64 clk and pulsed start, which the band search took only in IDLE: busy, it
dropped the start. The sequencer set `searching` anyway and took the old search's result. When the
old search's empty windows fell in its last binary step or its walk, that result was a fail: FAIL,
calfail high, and FAIL stays until enable is cleared again.

## Fix
The sequencer gives the band search `search_run`, high from the start until the result is taken and
only in SEARCH, so it falls on every way out of SEARCH. With it low the band search aborts to idle on
the next clk: window closed, counter held cleared, step and walk count at zero, band kept (ACQUIRE
and LOCKED use it). Done and fail come only with `search_run` high, and the sequencer takes them only
then, so only the search this SEARCH started can end it. A start restarts the search from any phase,
so none is dropped. The cost is one input and no flop: `make rtl-synth` gave 6379 um2 and 128 flops
against 6386 um2 and 129 flops on 9ba0d2d's RTL (yosys recoded the search's phase).

## Test
The seven disable cases check that the sequencer is in SEARCH with its search running when enable
falls, that the search is idle with the count at zero 3 clk later, that calfail stays low, and that
the start ends locked on the undisturbed search's band. With the fix all seven pass: band 6, lock
11.62 us after the new enable (14.24 us at clk 344, where the new search walked one band more), in
`signoff sim signoff/kettle.toml logic --corner tt --out build/logic_work/logic` (39 cases, no
failure).
