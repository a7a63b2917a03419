# Reference buffer: the CKLOG toggle stopped at slow process, 1.71 V and -40 C

## Cause
Each latch of the REFCK/2 toggle was written through a minimum transmission gate against a weak
keeper that was never switched off (0.42/1 um). With slow transistors on the low supply and cold, the
keeper won: the slave node rose to about 0.5 V while the keeper held it, under the threshold of the Q
inverter, so CKLOG never changed and the logic never left reset. The sign-off corners pair slow with hot,
where the ratio holds, and no bench looked at CKLOG at the slow and cold crossing.

## Fix
- The row refbuf_cklog_period runs the buffer as placed at ss with the row's -40 C. On the old cell it
  gave no CKLOG edge in 24 reference periods.
- Each keeper is now a feedback inverter, always driven, and a feedback transmission gate that is shut
  while the latch's input gate is open. No write has to overpower anything, and no stack node floats.
- The first version kept the 0.42/1 um feedback inverters. Their large gate-drain capacitance let the
  forward inverter's edge kick the feedback node from -0.55 to 2.39 V (2.47 V on the feedback gate at ff).
  At 0.6/0.42 um and minimum length the feedback node stays inside the rails.

The refbuf bench now gives 2.000 reference periods at tt, ss, ff, the four crossings, ff at 1.89 V and
125 C, and tt at 1.89 V and -40 C (`signoff sim`, schematic). Its worst device is still the predriver
XM6, at 1.963 V at ff, as before the change.
