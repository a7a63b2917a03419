# SSPD bench: the settle run at ff stalled from its own DC start

## What failed
With the lock search started at the table point, the nominal run at ff settled the tank at band 13 and
0.9932 V first, and that settle run ran past its 10-minute time-out, so the whole run failed (hand run
of the sspd bench at ff with the sign-off tool's header, commit 5ae2878). The loop bench's lock fit at
ff stalls the same way at band 13 and 0.969 V (design note "Loop bench: the lock fit's settle run stalls
at ff"). An ff mismatch sample (seed 1) stalled the same way in the DC start deck of its lock run at
0.9932 V and stopped at its 5-minute time-out, on the sample path of c05d793 as on this branch's
(hand runs with the sign-off tool's sample header, commits c05d793 and dd94d0d), so that sample never reached its walk.

## Cause
The deck's operating point. Started from the DC start that `sim.dc_start` found for the same deck, the
settle deck's Newton iteration did not converge; dynamic gmin, true gmin and source stepping failed too,
and ngspice fell back to its transient operating point, where the tank starts oscillating and the run
crawls (the same deck cut to 2 ns ran past 4 minutes). Given instead the DC solution found at the
preset VTUNE of 0.900 V (the settle run of the signoff run of aadf21d at ff, band 13), the same deck
converged by Newton at once and ran 2 ns in 4 s. The two DC solutions differ in the logic's states
(reference buffer flip-flop, divider stages), not in the analog nodes; why one of them stops Newton is
not found.

## Fix
The nominal run finds the bank's DC start from the settle deck at the preset VTUNE (0.900 V), where every
earlier band search began and whose DC start began every nominal run of the sspd bench at tt, ss and ff
until now, and then settles at the table point from it (`Run.settle(..., start_vtune=PRESET_VTUNE)`). The
settle run itself is unchanged. The ff run that shows it is listed in the note on the nominal run time.
A sample's lock run and walk start from the DC start of the settle deck at the preset VTUNE too
(`Run.preset_start`), found with mismatch off. With the sample's mismatch (commit a6840ae) the ff
sample of seed 1 stalled in that DC start deck itself, past its 5 minutes; with mismatch off (commit
62738df) its lock run started by Newton and the sample read +7.04 ps, in 505 s wall (lock run 154 s,
walk 329 s) beside one other run. For the nominal run, whose header has mismatch off, nothing changes.
The loop bench's lock fit (benches.sspd.fit) still starts from its own DC start.
