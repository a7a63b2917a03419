# Divide-by-2: speed at ss with wire load

## Cause
With MIM loads on all three TSPC dynamic nodes and 1 fF of estimated wire load on every node,
the divide-by-2 divided by 3 at 4.3 GHz at ss (1.71 V, 125 C, high R and C). The clock restore
inverter could not bring CK to the rails, so the precharge phase of N2 was too short.

## Fix
- Clock restore inverter widened to 6.5/3.25 um and the self-biased input inverter to 3.9/1.95 um.
- Every TSPC device scaled by 1.3, and the NMOS of the dynamic stages moved to nfet_01v8_lvt.
- Only N2 keeps a MIM load.

With 1 fF on every node the divider now works from 3.6 to 4.7 GHz at ss (it fails at 4.9 GHz).
The bare schematic works from 3.6 to 5.1 GHz at ss and fails at 5.3 GHz.
