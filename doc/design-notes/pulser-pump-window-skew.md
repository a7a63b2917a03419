# Pulser: the window's two edges through unequal paths

## What failed
The window is one CK2 period only if its start (flop A capturing ARM) and its end (flop B
capturing QA) reach PUMP with the same delay. First the end came straight from flop B's slave node
while the start went through flop A's output inverter: -6 % at tt. Two inverters after flop B's
slave instead: +8.5 % at tt, +11.5 % at ss.

## Cause
PUMP = QA and not QB needs one more inversion on one side than on the other, and a gate's delay
does not track between the corners well enough to cancel by sizing alone.

## Fix
Flop B stores not QA, so its output inverter gives not QB directly, and each edge comes one
inverter after its slave. The two inverters switch opposite ways (QA rises, not QB falls), so
not QB's NMOS is 1.5 um against QA's 1 um, and the NAND pull-up it drives is 1.5 um.
The window is now -4.6 to -2.3 % at tt, -6.9 to -2.9 % at ss and -2.3 to -1.0 % at ff of
2/f_vco over 16 phases of CK2.
