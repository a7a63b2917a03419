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
