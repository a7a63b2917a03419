# Logic bench: an inverted neighbour comparison passed every case

## Cause
The first case set had cold starts at 120, 122.5 and 125 MHz and two targets exactly half way
between two bands. With the neighbour comparison of the band search inverted (the farther band
kept), all 23 cases still passed against the model at tt. At half a step both bands are equally
near, so either choice is right, and at 122.5 MHz the last binary step already read the target
count exactly, so no neighbour was measured at all.

## Fix
Two cases now put the target 0.2 and 0.8 of a step from one band to the next at the preset VTUNE.
The walk then measures a neighbour whose count is clearly farther, and the bench checks that the
band chosen is no more than two counts of a 128-clk window (about 15 MHz) farther than the
nearest. The planted slip (`tests/faults/logic_neighbour_inverted.patch`) now fails both cases,
"band 9 is 24.9 MHz farther than the nearest" and "band 5 is 24.9 MHz farther than the nearest",
in `signoff sim signoff/kettle.toml logic --corner tt` on a copy of commit 3088938 with the
model's unfinished tt parameters standing in for every corner.
