# SSPD: edge kicks past the rail at ff once the samplers' stress was mended

## What was seen
The samplers' own 2.07 V had hidden other devices at ff (sspd bench, signoff sim of 465f8fc and later):
- the pump enable's PEN, kicked to 1.995 V (XSNC gate to bulk) when PENX rose;
- a sampler's NCKB, kicked to 1.986 V (XMCKN2 gate to source).

## Cause
Both nodes are lightly loaded gate nets. PENX's rise couples through the PEN inverter's Cgd before PEN
falls. NCKB is kicked through XMOFFD when the boosted gate's cascode node rises.

## Fix
- PEN: a 12 fF MIM (2.5 x 2.5 um). PEN then peaks at 1.948 V, and the plateaus and slope are unchanged in
  the plateau deck.
- NCKB: its damping MIM from 3x3 to 4x4 um, so NCKB peaks at 1.965 V. A slower NCKB lets the gate's
  undershoot last longer, which leaves a top switch at 1.979-1.982 V at ff (stress_vco in
  signoff/pending).
- The top switch at 1.979-1.982 V: its gate ZG was lifted by the NCKB parker's channel charge at the
  track's start; that parker is now 0.42 um (note on the top switch's gate lifted at the track's start).
