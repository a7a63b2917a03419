# SSPD sampler: plate reset above VSS stopped the bootstrap

## Cause
The static error follows the track length because current runs from the input into the plate reset
at switch-on. In the walk at tt (before this change) the reset XMBOT still held the plate BOT at
-0.1 V while the gate rose through 0.5-1.2 V and the plate follower XMIN already conducted: for about
100 ps the input fed VSS through XMIN and XMBOT, a charge that depends on the input's voltage at
switch-on and so on the tank's phase there.

We moved the plate's rest level from VSS to VL (about 0.2 VDD from a divider), so that the gate sense
(about 0.5 V) releases the plate before the follower can conduct (at VL + vt), and no substrate
junction goes below VSS. Three versions were run in an SSPD deck driven by a 3.92 GHz sine through
200 ohm at tt:
- VL alone: the boost capacitor holds only VDD - VL, the plate follower never turned on, and the
  plate was pulled down from 0.45 to 0.25 V by the gate's charge. The held values did not track
  (12 mV held for a 70 mV input in the aperture run).
- VL with a first gate charge from VDD (an nmos on CK), the reset released on CK and a full-swing
  pull-up on the reset gate: the gate reached 1.5-1.7 V, but the plate followed the input 0.4-0.6 V
  behind it (plate 0.58 V at an input of 1.23 V).
- The same without the plate reservoir and with a 100 fF boost capacitor: the plate still lagged
  by 0.6 V, and a switch junction reached 0.63 V forward.
The plate follower (1.5 um) cannot lift the plate's capacitance from VL in the track, and the
reservoir that helps it also couples the input's swing onto the plate while it rests.

## Fix
Not found in the time given. The cell is back to the reset at VSS, which tracks (gate 2.1 V, plate
0.2 V below the input at tt). The static error's dependence on the track length is measured and
recorded in the track-length note. A working version needs the gate sequencing and the plate follower
sized together: a follower wide enough to lift the plate within about 50 ps, and a reset released
from the clock rather than from the gate.
