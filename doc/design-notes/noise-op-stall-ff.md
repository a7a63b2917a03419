# Noise bench: the operating point at ff stalled with the larger sampler follower

## What was seen
In the model bench at ff on 0d9f145 the noise bench's operating-point deck (noise_op) ran for 13 minutes
of CPU with no result; its 15-minute time-out would have failed every model row at ff.

## Cause
At -40 C, with the sampler's follower at 480 uA, source stepping did not converge. The transient decks
already carry 1 Tohm shunts for the same reason (design note on the ff operating-point shunt). The
noise bench's own operating-point runner writes its decks without them.

## Fix
noise_op's decks carry kettle.sim.SHUNT. On a copy of the stalled deck the operating point converged in
4 s. The model bench at ff then finished (signoff sim of e0abfd7 and both whole runs).

## Later: the rest deck's operating point
With the sampler's NCKB parker at 0.42 um (note on the top switch's gate lifted at the track's start),
the noise bench's rest deck (noise_rest, five .noise analyses, each with its own operating point) ran
past 27 CPU-minutes at ff with no result in a copy of the model bench's deck, and 8 minutes in the
model bench itself before it was stopped; with both parkers at 0.42 um it had failed outright (source
stepping failed, transient operating point step too small). The rest deck carried no shunts while
noise_op, whose operating point chose the held nodes, did. run_noise now writes kettle.sim.SHUNT into
every noise deck: the same copy then finished in 25 s. On the former cell the shunts changed the
four other spectra by less than 2e-5 of themselves and the hold node's (from which the bench reads
the hold capacitance) by 12-17 % over the band; which node's rest level moved was not looked into.
The jitter at ff was 0.399 ps with the shunts (both parkers at 0.42 um) against 0.403 ps without.
