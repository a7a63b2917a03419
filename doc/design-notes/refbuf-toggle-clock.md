# Reference buffer: stress in the hand-written toggle

## Cause
The first hand-written toggle reached 2.03 V at ff and 1.94 V at tt. It was clocked by REFCK,
whose 27 ps edges kicked its small local clock node 136 mV above VDD. Its clocked keepers left a
floating node between two devices that swung 0.3 V past the rails, and the closing transmission
gates put 110 to 150 mV of charge-injection overshoot on the latch nodes. REFCK itself overshot
by 100 mV because the predriver edge was much faster than the output could follow.

## Fix
- The toggle takes its clock from A2, which is in phase with REFCK, through two small inverters
  loaded with 20 fF and 10 fF MIMs. Both gate phases now have edges of 170 to 330 ps at tt.
- The keepers are weak unclocked inverters (L = 1 um), so no node floats.
- Each latch node carries a 5 to 10 fF MIM. At 122.5 MHz this costs nothing.
- The predriver is 9/4.5 um instead of 16/8 um and the first sharpening stage 4/2 um instead of
  6/3 um, which lowers the Miller kick on A2 and REFCK.
- The CKLOG driver is 3/1.5 um for 100-150 ps edges into the logic clock pins.

The worst device is now XM6 at 1.966 V at ff (1.880 V at tt), set by the overshoot on A2, which
follows the slope of A1 that the jitter budget needs. REFCK edges are 28, 35 and 45 ps at ff, tt
and ss with the pulser inverter, the PFD flop and 30 fF of wire as load.
