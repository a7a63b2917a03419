# Divide-by-2: speed at ss with wire load

## Cause
With MIM loads on all three TSPC dynamic nodes and 1 fF of estimated wire load on every node,
the divide-by-2 divided by 3 at 4.3 GHz at ss (1.71 V, 125 C, high R and C). The clock restore
inverter could not bring CK to the rails, so the precharge phase of N2 was too short.

## Fix
- Clock restore inverter widened and the self-biased input inverter with it.
- Every TSPC device scaled by 1.3, and the NMOS of the dynamic stages moved to nfet_01v8_lvt.
- Only N2 keeps a MIM load.

With the clamped local supply and the 9/4.5 um restore inverter (lvt NMOS), the divide-by-2 and
divide-by-16 with 1 fF on every node work from 3.6 to 4.7 GHz at ss, and the divide-by-16 fails at
4.9 GHz. The bare schematics work at 5.1 GHz at ss. At 1.71 V and -40 C with the ss models the
pair with wire load works up to 4.15 GHz and divides by 3 at 4.3 GHz, as the first-pass cells also
did. Without wire load it works there at 4.3 GHz.
