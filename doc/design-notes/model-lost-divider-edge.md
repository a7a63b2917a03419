# Loop model: a DIVCK edge lost as it crosses REFCK at the hand-over

## What failed
In the whole run of c6ee3c8 the model bench's lock time at ff (the logic around the model fitted to the
schematic) was 21.1 us (against 30; 10.1 in
aafb821's run): one of the twelve cold starts, 122.5 MHz with the divider 64 ps off, took 21.12 us, the
other eleven 8.3-9.7 us. The same start, run again outside CI on that run's fitted ff parameters
(the bench's cold_start/params.json), showed a second band search: the first HANDOVER timed out after
4.2 us and the sequencer retried from SEARCH.

## Cause
The trace of that start (the logic cases' trace option, cycle by cycle) shows DIVCK 57 ps after REFCK
at the end of ACQUIRE (inside the narrow zone), and the sampled phase 89 ps off. In HANDOVER the sampler
pulls the VCO's phase ahead, and DIVCK moves towards REFCK, by 3.9 ps a period as it nears it. The model's PFD
times each period's DIVCK edges at the frequency of the period's start. With DIVCK 3.9 ps after REFCK,
the next edge was not in that period's list (at the start frequency it lay past the period's end),
while the pump's charge in the period brought it 4 ps before the next REFCK. The next period dropped it as an edge of the past, so
REFCK set UP with no edge to clear it: an 8.16 ns UP pulse, the FLL pump drove VTUNE from 0.69 to
1.88 V, and the loop slipped for the rest of the hand-over. A tri-state PFD sees that edge as a DN set
4 ps before REFCK, which REFCK clears at once. The opposite error, an edge that the start frequency put
inside the period but that came after its end, could be counted in both periods (read from the code,
not seen in a run).

## Fix
model/loop.py: the loop keeps the count of the last DIVCK edge that its PFD has had (div_seen). Each
edge goes to the PFD once. An edge that came before this REFCK but was not in the last period's list
arrives with a time below zero, and acts as what it was: it clears a carried UP, or else it leaves DN
set, which REFCK clears. On the same fitted ff parameters the start takes 9.43 us; the other eleven
starts at ff, and every start at tt and ss, are as before (run outside CI on c6ee3c8's fits). The
logic bench on the committed corner models: 39 cases, no failures. tests/test_model.py,
test_pfd_keeps_a_divider_edge_that_the_pump_brought_before_refck, starts the loop at the hand-over with
DIVCK 20-45 ps ahead of or behind the sampled phase, on a hand-set model and on the committed ff
model, and requires no PFD output over 1 ns and the settled static offset; it fails on the model before
this fix.

## What was not done
The fix is in the model's PFD only; nothing in the circuits or the logic changed. The harness still hands
the logic one DIVCK edge a period (the first at or after REFCK), so the late edge does not reach the
logic's divider watch, which counts eight edges; no case depends on it.
