# SSPD bench: the tank decks' operating point hung at ff

## Cause
Newton, gmin stepping and source stepping all fail on the oscillating tank with the SSPD and its
loads (at every corner), and ngspice falls back to a transient operating point. At tt that finished
in seconds; at ff (-40 C) the first lean run of the sspd bench had used more than 9 CPU-minutes
for a 26 ns deck when it was stopped, and a 4 ns cut of it did not finish in 10 minutes.

## Fix
The tank decks set `.option gminsteps=200 srcsteps=200 itl1=500`; the same 0.2 ns cut then finished
its transient operating point within a minute at ff. The cause of the failed stepping (an unstable
equilibrium of the cross-coupled pairs, or the sampler's floating nodes) is not found.
