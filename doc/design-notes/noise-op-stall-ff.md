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
