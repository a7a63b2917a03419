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
run's DC start), so a per-run time-out now only catches a hang: 30 minutes for a short run, a settle run,
an open-loop run and a noise run, 45 for a walk or the closed loop, 15 for a DC start; each bench's own
`minutes` in signoff/kettle.toml still bounds the bench.

## The model bench's tuning-curve runs (whole run of 1dbe304)
The whole run of 1dbe304 ended in SIGNOFF FAIL: at tt and ss a tuning-curve run of the model bench
(curve_b5, curve_b1; one band held at each VTUNE level, 60 ns a level) passed the 30 minutes of a short
run, and the bench's rows gave no value there. At ff the same runs took 18-19 minutes. On that machine
every ngspice bench took about twice the CPU-minutes of aafb821's whole run; the divider bench, whose
cells were aafb821's, took 5.8 CPU-minutes alone against 2.9 there. A curve run is not a short run: it
now has 90 minutes of its own (kettle/tank.py, CURVE_MINUTES), and the model bench's `minutes` (101)
still bound the bench. In the whole run of c6ee3c8 the curve runs took 22-24 minutes.

## Limits under three times the runs since 1dbe304 (the project's CI on 7ef3261)
The project's CI on 7ef3261 ended in SIGNOFF FAIL on the spec rows after 83.7 minutes; only the tail of
its output was seen, so the row is not known. Its faults took 390 s against 288 in c6ee3c8's run, so that
machine was slower than this one was then. Several benches' `minutes` were set from earlier, faster runs
and lay under three times their wall times in the runs of 1dbe304 and c6ee3c8: the divider's 13 minutes
against 542-620 s (1.26-1.44 times), the vco's 21 against 667-795 s, the pfd's 14 against 359-418 s; the
loop bench's settling run had 80 minutes against 40-47. In the whole run of 9cd1656 the divider took 708 s,
72 s under its old limit.
Each bench's `minutes`, the settling run's limit (benches/loop.py, SETTLING_MINUTES, 145) and the curve
runs' (CURVE_MINUTES, 105) are now three times the slowest wall time of the runs of 1dbe304, c6ee3c8 and
9cd1656. Whether a time-out was what failed on 7ef3261 is not shown.
