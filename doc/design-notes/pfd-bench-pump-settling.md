# pfd bench: pump currents read before the pump had settled

## What failed
The first pump runs raised FLLEN 20 ns before the measured pulses and read 0.6 uA up and 10 uA
down at VCTRL = 0.35 V (tt), and the narrow-zone up pulses delivered almost no charge.

## Cause
The pump's source gates carry 3.5 pF each and are charged from 25 uA mirrors when FLLEN rises,
so the sources take 100-280 ns to reach their current (as in the note on the pump's slow enable).

## Fix
The bench holds FLLEN high from the operating point in the runs that measure current and zones,
so the pump starts settled; FLLEN is switched only where its own edges are measured
(`fllen_on_fc`, `fllen_off_fc`, `off_pulse_fc`). At tt the currents then read 514 uA up and 516 uA
down at 0.85 V (pfd bench, commit 1dc4ed3).
