# SSPD pump: input pair and mirror parking

## Cause
- The sampler's pedestal (0.3 V of charge injection into about 8 fF) leaves the held values near
  0.2-0.6 V. An NMOS pair was off there, and a standard PMOS pair also stayed off because
  sky130 pfet_01v8 needs about 1.0 V of |Vgs| for 8 uA at W = 4 um, L = 0.3 um.
- With the tail steered away outside the window and the mirrors parked at the rails, the mirror
  nodes took 0.35 ns of the 0.41 ns window to turn on: 0.1 fC per cycle instead of about 8 fC.

## Fix
- The pair is pfet_01v8_lvt (|vt| about 0.35 V).
- Pair and mirrors run all the time; the two output currents are steered between VCTRL and a
  dummy node VDUM, held at VCTRL by an lvt 5-transistor follower with a 200 fF MIM, so only a few
  fF change over. Offset at zero input: 27 nA at VCTRL = 0.9 V, +1.7 and -2.0 uA at 0.35 and
  1.35 V (tt), +2.3 and -4.5 uA at ss; off-state leakage 0.9 pA.
