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
- The precharge device is 2.6 um. The N2 MIM is 1.2 um square, because N1's fall kicks N2 below ground
  while CK is high. With the 1 um MIM the wider precharge raised XM4's gate-drain voltage at tt, 1.89 V and
  -40 C to 1.978 V (1.967 V before), and a 2 um precharge device gave 1.980 V.
- The Q2 buffer is 2.4/1.2 um. CK2 now peaks at 1.67-1.71 V at ss, against 1.33-1.40 V before.
- The divide-by-16's first stage has lvt NMOS throughout.

Widening the Q2 buffer's first inverter as well (2.6/1.3 um) was tried and dropped, because TAP16 then
divided by 24 at 4.3 GHz. A 75 ohm feed for the divide-by-16's local supply gave 24 mV more headroom at the
slow and cold crossing, but raised the fast corner's worst device to 1.974 V, so the 150 ohm feed stays.

The dividers now divide from 3.3 to 4.6 GHz at tt, ss, ff, ff_hot, ss_rc_low, ff_rc_high and tt at
1.89 V and -40 C, and from 3.3 to 4.3 GHz at ss_cold, with 0.84 V of differential peak (design decks of
the divider bench's circuit, schematic). The VCO reaches 4.29 GHz at ss_cold. At ss_cold the search and
the loop stay below 4.16 GHz, where 0.76 V still divides. Against the old cells at equal drive (0.98 V)
the worst device is 1.955 V at ff (1.954 V before) and 1.970 V at tt, 1.89 V and -40 C (1.967 V before).
The pair takes about 0.13 mW more at tt.
