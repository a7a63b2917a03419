# Loop bench: the settling run at ff ends 22 ps from lock

## What failed
lock_every_corner at ff: residual_ps 22.45 against 10 ps (`signoff sim signoff/kettle.toml loop --corner
ff --samples 0` of commit 740285d, schematic, behavioural VCO and dividers). The run lasts the corner
model's 116 cycles (its own transient below 2 ps over the last 10). The transistor loop's phase error by
cycle: 50.0, 50.8, 51.1, 51.1 ps over the first cycles (away from lock), zero at cycle 41, -27.0 ps at
cycles 79-84, then back towards zero at about 0.3 ps a cycle, -19.7 ps at the last. The corner model
from the same start crosses zero at cycle 22 and turns at -14.6 ps (model_error_pct 63.9 %). The PFD is
silent throughout. Commit f5615a8 (no amplitude hold, 117 cycles) gave 22.34 ps from its settling run's
record, and `signoff sim` of c2dfd3a (fixed 99 cycles) 26.9 ps.

## Cause
Not found. What is seen: the loop first moves the wrong way for three cycles, then reaches lock about
twice as slowly as the model and overshoots nearly twice as far, and the last part of the recovery is a
slow pole (about 60 cycles). At tt the same bench settles to 0.38 ps with a 2.3 ps undershoot. The
corner's K_ss at ff is taken at VTUNE 0.98 V from walks at 0.47 and 0.75 V (held beyond them), and ff's
pump window is 258 ps against 391 at tt.

## Fix
None yet: lock_every_corner stays open at ff. Not tried: a walk of the sspd bench at the loop's ff lock
point (band 13, 0.98 V), to read K_ss and the static offset where the loop runs.

## Later
With the pump's plateau in the corner model (design note on the pump's plateau) the whole run of 7c0695f
reads 21.9 ps at ff over the model's 118 cycles, on the same trajectory (50.8, 51.1 ps over the first
cycles, zero near cycle 41); model_error_pct there is 34.0 % (63.9 % before). Recorded attempts on this
row: no model, fixed 99 cycles (c2dfd3a) 26.9 ps; corner model (f5615a8) 22.3 ps; amplitude loop held at
start (740285d) 22.5 ps; plateau in the model (7c0695f) 21.9 ps. The cause of the slow transistor
settling at ff is still not found.
