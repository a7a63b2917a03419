# Runs that stall in their operating point at ff

## What failed
In the signoff run of commit c0cafa4, with the VCO's amplitude loop merged, three ff runs hit the
30-minute ngspice time-out: the loop bench's first open-loop run (open_b9_0.7500, a 70 ns deck that takes
about a minute at tt), the sspd bench's lock run (lock_b8_0), and the same lock run inside the model
bench's sspd fit. Each of the ten ff mismatch samples then held a core for 30 minutes in the same lock
run, which put the whole run past the CI limit.

## Cause
Not found. The tank decks' operating point already needed a transient fallback at every corner
(design note on the SSPD bench's operating point); at ff with the amplitude loop on the tail it does
not converge in any useful time.

## What was done
The open-loop runs of the loop bench now time out after 8 minutes, and the short runs of the sspd
bench after 6 (a walk or the closed loop after 20), so a stall fails the run without holding a core for
half an hour. This changes no figure; the ff rows of those benches stay open.
