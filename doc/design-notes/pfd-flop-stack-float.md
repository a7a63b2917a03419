# PFD: flop node kicked below ground after a long error (ff)

## What failed
The sspd bench's settle decks and the model bench's settle deck read 2.090 V at ff on the
reference flop's output inverter XA7 (BU against QU, gate to drain, 33.6 ns into the run; whole
run of aadf21d), while the pfd bench read the PFD's devices at or under 1.973 V.

## Cause
In the settle deck the loop starts at an arbitrary phase, so REFCK led DIVCK by more than its
own high time: the flop was set, REFCK fell, and only then did DIVCK's edge start the reset. With
REFCK low, the evaluate stack (XA5, XA6) no longer ties BU to ground and BU floats low. REFCK's
fall had already pulled it to -0.07 V through XA6's gate, and when CLEAR pulled AU down, XA5's
gate coupled BU to -0.19 V while QU stood at 1.90 V. The pfd bench never reset a flop with its
clock low: its errors reach 1.9 ns, inside the clock's 4.1 ns high time. The same holds for the
divider flop when DIVCK leads by more than its high time. These errors are real: the frequency
search and the start-up run through every phase.

## Fix
The pfd bench's zones run now ends with errors of 1.5, 3.0 and 4.6 ns of each sign, so each flop is
reset with its clock low (benches/pfd.py, LONG_ERRORS; only the stress check reads them). With
the old cells it reads 2.044 V at ff on XA7 (signoff sim of dfdf545, pfd bench, ff).

A small NMOS gated by the flop's own Q (XA10, XB10) now ties the evaluate stack's middle node to
ground while the flop is set, as the clock device does while the clock is high. BU is held
through XA5 until AU has fallen, and XA10 is off again (Q low) before the next precharge, so the
set path and the reset race are those of a short error. Attempts, short ff decks of PFD and pump
with the pfd bench's long errors, and a sweep of the narrow zone's edges in 2-2.5 ps steps:
- A 0.42 x 0.5 um NMOS keeper from BU to ground gated by QU: 1.971 V, but it fights XA4 during the
  reset, and BU reached 0.82 V 250 ps into the reset against 1.70 V before. Not kept.
- XA10 and XB10, 1 x 0.15 um, from the stack node to ground gated by Q: BU at -0.03 V at the
  worst, the reset as fast as before, the PFD's devices at most 1.971 V; but Q's added gate
  delays its rise, the end of the zone line, and both narrow edges moved about 5 ps at ff (the
  negative one from about 108 to 103 ps). The pfd bench at ff (signoff sim of 9a0e74c) read
  1.977 V and a narrow zone of 0.105 ns, one step of its sweep below today's 0.118. Not kept.
- The same at 0.42 x 0.15 um: BU at -0.06 V at the worst, XA7 at 1.959 V, the PFD's devices at
  most 1.972 V; the narrow edges move about 2 ps at ff and tt. Kept.

## Run that shows it
pfd bench (signoff sim of 4b43396, schematic, 4-6 minutes a corner, load average about 6 on 8
cores): stress_v 1.977, 1.886 and 1.782 V at ff, tt and ss (2.044 V at ff on dfdf545, the old
cells); the worst device at each corner is now the pump's down switch drive XG7, the DNB
overshoot of the note on the down switch gate kick. Narrow zone 0.118, 0.141 and 0.188 ns (0.118,
0.151 and 0.193 in the model's corner files; at tt and ss one step of the sweep, with the edge
within 2 ps of the old one in the fine sweep at tt); wide zone 0.490, 0.685 and 0.979 ns, as
before; pump currents within 0.4 % of the corner files.

The sspd bench's settle deck at ff from the whole run of aadf21d (settle_b13_0.900, the same deck
in the model bench), run by hand with the cells of 4b43396 in place of the old ones (2.5 minutes):
the PFD's devices at most 1.972 V against 2.090 V. Its worst device is then the pulser's XSB
(1.992 V, gate to drain, as it was behind the PFD before), which is the pulser's own open item.
