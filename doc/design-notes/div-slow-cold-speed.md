# Dividers: no division at slow process, 1.71 V and -40 C

## Cause
With slow transistors on the low supply and cold, the thresholds leave the dividers little overdrive,
and the sign-off corners, which pair slow with hot, never showed it. Driven at the VCO's own amplitude
there (0.84 V differential peak), the divide-by-2 divided by 5 at 3.84 GHz and by 8 at 3.92 GHz and
stopped at 4.00 GHz, and the divide-by-16 made no edge. Three faults were found in turn, each behind
the one before.
- The self-biased input inverter had a standard NMOS against the restore inverter's lvt NMOS. Its own
  trip point had no overdrive, its output swung 0.7 V about a level above the restore's trip, and CK
  reached only 1.17 V.
- With the input mended, the TSPC's precharge device (1.3 um) left N2 at 0.9 V within the low half of
  CK at 4.2 GHz, and the third stage divided by 3.
- With the TSPC mended, Q2 swung only 0 to 1.0 V into the divide-by-16 and the pulser, and the
  divide-by-16's first stage, at 2.15 GHz, needed more speed again.

## Fix
- The input inverters' NMOS are lvt, as the restore's are.
- A small inverter on each side (3/1.3 um) now sits between the input inverter and the restore, and the
  restore takes the INN side, so CK keeps its phase to INP (three inversions from INN). The input
  inverter's 0.7 V at 4 GHz reaches the restore at the rails. The small inverter's trip sits above the
  input's, so CK rests low at every corner (0.00-0.04 V) when the tank is quiet.
- The precharge device is 2.6 um, and the N2 MIM is 1.5 um square. N1's fall kicks N2 below ground while
  CK is high, and the MIM holds XM4's gate-drain voltage at tt, 1.89 V and -40 C under the old figure.
- The Q2 buffer is 2.4/1.2 um. CK2 now peaks at 1.63-1.69 V at ss (3.92 GHz, 0.9 V), against 1.33-1.40 V before.
- The divide-by-16's first stage has lvt NMOS throughout.

## Attempts
- Without the small inverter (lvt input, restore from INP) the pair divided up to 4.3 GHz at ss_cold, but
  the trips matched so well that CK rested at mid-supply with a quiet tank. The TSPC then rang in the
  operating point of every tank deck, and at ff the sspd and model benches' operating points ran past
  their time-outs (whole run of f83211d). Offsets of 30 to 40 mV at the restore's input, from resistor
  dividers on the input's bias or from the restore's ratio, stopped the division at ss_cold, because the
  restore's output then missed one rail.
- Doubling the coupling MIMs (52 fF) gave the same margin as the small inverter, at more tank load.
- A 1.3 um or 2 um precharge device with the small inverter raised XM4 to 1.98-2.00 V at tt, 1.89 V and
  -40 C, because CK now swings fully.
- Widening the Q2 buffer's first inverter (2.6/1.3 um) made TAP16 divide by 24 at 4.3 GHz. A 75 ohm feed
  for the divide-by-16's local supply raised the fast corner's worst device to 1.974 V.

## Result
Design decks of the divider bench's circuit (schematic, 0.84 V differential peak) divide exactly from 3.3
to 4.6 GHz at tt, ff, ff_hot, ss_rc_low, ff_rc_high and tt at 1.89 V and -40 C, from 3.3 to 4.4 GHz at
ss_cold and from 3.3 to 4.25 GHz at ss. The VCO reaches 4.29 GHz at ss_cold and 4.13 GHz at ss. At
ss_cold the search and the loop stay below 4.16 GHz, where 0.70 V still divides. The worst device with
0.98 V of drive is 1.956 V at ff (1.954 V on the old cells) and 1.961 V at tt, 1.89 V and -40 C (1.967 V),
on the divide-by-16's second stage. At 3.3 GHz, under the VCO's range there, XM4 reaches 1.983 V at tt,
1.89 V and -40 C. The pair takes about 0.4 mW more at tt.
