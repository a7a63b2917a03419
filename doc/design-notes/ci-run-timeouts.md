# Whole run: the sspd bench's aperture run passed its 6-minute time-out

## What failed
In the whole `bash .ci/run` of commit 1dd8dc5 (clean clone, empty HOME, 8 cores) the nominal sspd run at
tt stopped with "aperture: ngspice ran past 6 minutes" 10 minutes in, after its settle and lock runs had
ended, so none of its figures (static error, spur, switch flatness, aperture placement, input levels)
was printed. The loop bench at ss had printed nothing by then either. The run was stopped at 21 minutes
and started again on the fix.

## Cause
Each ngspice run of the sspd and loop benches had its own time-out, set from loaded runs of a few
benches (short runs 6 minutes, open-loop runs 8, DC starts 5), to stop the stalls that the ff operating
point used to cause. In a whole run the tool starts the loop, sspd and model benches at three corners at
once: with two or three ngspice runs each, twelve runs shared the 8 cores (load average 12-13), and the
aperture run, 3 minutes alone and about 5 in the whole run of aadf21d, took longer than 6. A limit in
seconds on a run that has no stall left fails by how loaded the machine is, not by what the circuit does.

## Fix
The ff stalls are removed at their cause (design notes on the ff operating-point stall and the settle
run's DC start), so a per-run time-out now only catches a hang: 42 minutes for a short run, 30 for a
settle run, an open-loop run and a noise run, 55 for a walk or the closed loop, 15 for a DC start (the
section on 351bdf1 below); each bench's own `minutes` in signoff/kettle.toml still bounds the bench.

## The model bench's tuning-curve runs (whole run of 1dbe304)
The whole run of 1dbe304 ended in SIGNOFF FAIL: at tt and ss a tuning-curve run of the model bench
(curve_b5, curve_b1; one band held at each VTUNE level, 60 ns a level) passed the 30 minutes of a short
run, and the bench's rows gave no value there. At ff the same runs took 18-19 minutes. On that machine
every ngspice bench took about twice the CPU-minutes of aafb821's whole run; the divider bench, whose
cells were aafb821's, took 5.8 CPU-minutes alone against 2.9 there. A curve run is not a short run: it
was given 90 minutes of its own (kettle/tank.py, CURVE_MINUTES; raised since, below), and the model
bench's `minutes` (101 then) still bound the bench. In the whole run of c6ee3c8 the curve runs took 22-24 minutes.

## Limits under three times the runs since 1dbe304 (the project's CI on 7ef3261)
The project's CI on 7ef3261 ended in SIGNOFF FAIL on the spec rows after 83.7 minutes; only the tail of
its output was seen, so the row is not known. Its faults took 390 s against 288 in c6ee3c8's run, so that
machine was slower than this one was then. Several benches' `minutes` were set from earlier, faster runs
and lay under three times their wall times in the runs of 1dbe304 and c6ee3c8: the divider's 13 minutes
against 542-620 s (1.26-1.44 times), the vco's 21 against 667-795 s, the pfd's 14 against 359-418 s; the
loop bench's settling run had 80 minutes against 40-47. In the whole run of 9cd1656 the divider took 708 s,
72 s under its old limit.
Each bench's `minutes`, the settling run's limit (benches/loop.py, SETTLING_MINUTES, 145) and the curve
runs' (CURVE_MINUTES, 105) were set to three times the slowest wall time of the runs of 1dbe304, c6ee3c8
and 9cd1656 (raised again after 972c109's run, below). Whether a time-out was what failed on 7ef3261 is not shown.

## The flow bench in the project's CI on 351bdf1
The project's CI on 351bdf1 ended in SIGNOFF FAIL on the spec rows after 119.4 minutes (faults 428 s).
Of its output only the tail was seen here. In it, signoff's list of the commands whose figures were taken
names nine benches, and the flow is not among them; its note on the commands that simulate no corner
names the logic bench alone. So the flow bench gave no figure in that run, and its three rows failed.
Why is not known: the flow's `minutes` was 16 (12 on 7ef3261, whose CI also failed on the spec rows),
and the reason line was above the tail. Here the flow gave the same figures in five runs, and its
router needed the same five passes (284, 145, 170, 36 and 0 violations). It took 4.2-5.1 minutes beside
the other benches and 5.0 minutes alone on 2026-12-27 (a clean clone, empty HOME, TERM unset), against
3.0 in the run of 35138a9.
Fix: the flow bench has 30 minutes again, with its own 28 inside them (benches/flow.py, RUN_MINUTES), so
that a flow that runs long names itself. After a verdict that fails, the Makefile's signoff target prints
signoff's own fail and error lines again, cut to 300 characters, so that the end of the CI record shows
what failed. Whether a time-out was what failed on 351bdf1 is not shown.
The whole run of 972c109 was slower again, and some limits lay under three times its times: the loop
bench 4910 s against 200 minutes, the model 4504 s against 193, the vco 1012 s against 42, the divider
744 s against 36, the refbuf 141 s against 7, the settling run 65.1 minutes against 145, a plateau walk
16.0 against the 45 of a walk, a curve run 36.3 against 105; a short run had 30 minutes, and the divider
run took 12.4 and the aperture run 12.0 (9cd1656). 5d16242 raised these to three times the slowest of
the runs of 1dbe304, c6ee3c8, 9cd1656 and 972c109, and its own whole run (125.1 minutes, 914.3
CPU-minutes, SIGNOFF OPEN, spec 58 of 63, faults 3 of 3) was slower again: loop 5293 s at ss, model 5134
s at tt, the nominal sspd run 3074 s at ff, a curve run 44.6 minutes, a plateau walk 18.0, the ISF run
13.6. So each is now three times the slowest of the five runs: the benches' `minutes` loop 265, model
257, sspd 154, vco 51, divider 39, refbuf 9; a short run 42 minutes (kettle/sim.py, RUN_MINUTES, which
kettle/pll.py takes), a walk 55 (LONG_RUN_MINUTES), the settling run 196, a curve run 135.
