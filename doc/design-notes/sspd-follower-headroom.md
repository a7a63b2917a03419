# SSPD sampler: the input follower's drop spreads the on-resistance

## Cause
In ks_bootsw with the input follower, the boost capacitor's plate sits one follower drop below IN
while tracking. The follower (nfet_01v8_lvt, 12/0.15, bulk at its source, 120 uA) drops 0.59-0.64 V
at IN above 0.75 V. XMSW (nfet_01v8, bulk at IN) then has 1.02-1.10 V of gate drive at tt with the
520 fF boost capacitor, against an effective threshold near 0.7 V at L = 0.15. Below IN = 0.7 V the
follower's tail leaves saturation and the plate stops near VSS, so the gate drive rises to 1.25 V
at IN = 0.45 V. The on-resistance therefore falls at the bottom of the swing.

## What was tried
The ron deck (benches/blocks/sspd_ron_tb.sp, 10 uA, IN held at 0.45-1.35 V in ten tracks), at tt:

| Boost capacitor (follower 12/0.15, 120 uA) | ron at 0.45 / 1.35 V (ohm) | spread (max-min)/mean |
|---|---|---|
| 165 fF | 405 / 1668 | 139 % |
| 290 fF | 358 / 698 | 62 % |
| 520 fF (as drawn) | 326 / 544 | 48 % |

With 520 fF: 66 % at ss, 29 % at ff. From 0.75 to 1.35 V alone the spread is 21 % at tt. In a DC deck
at the 290 fF gate drives (0.94-1.17 V), an lvt main switch would still have spread by about 50 %.

## Fix
The follower is now a native device, sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5, in the substrate (no
p-well of its own, so its bulk is VSS). At 120 uA it drops 0.04-0.16 V over IN = 0.45-1.35 V at tt,
so the plate stays near IN and the tail keeps its headroom at the troughs. The main switch is
nfet_01v8_lvt w=2 with its well on IN.

That left the top of the swing: the plate switch XMP, gated from VDD, stops the plate at VDD - 2 vt,
so at ss the gate drive fell as IN rose. A second plate switch XMPB on the boosted gate passes the
follower's output whole once the gate is up; XMP still closes first, so the plate never floats.
A well on the follower's output instead of IN (to keep the held side's junction reverse-biased, see
the switch well note) added the native device's body effect to the switch's threshold.

The sspd bench's on-resistance deck (reference buffer and pulser for the clocks, IN ramped over the
swing that the walk sees: 0.393-1.407 V at tt, 0.378-1.332 V at ss, 0.42-1.47 V at ff), spread
(max-min)/mean:

| Version | tt | ss | ff |
|---|---|---|---|
| native follower 5/0.5, lvt switch 2/0.15, well on the follower, plate switch from VDD | 20.5 % | 32.1 % | 14.4 % |
| the same, native follower 10/0.5 | | 37.8 % | |
| the same, follower tail 40 uA | | 37.3 % | |
| the same, switch 4/0.15 | | 44.9 % | |
| well on IN | | 22.9 % | |
| well on the follower, boosted plate switch added | 13.9 % | 28.2 % | 8.7 % |
| well on IN, boosted plate switch added (as drawn) | 11.6 % | 18.4 % | 7.7 % |

## Status
Met within the specification's 25 % at every corner in that deck; the sspd bench prints the figure
from its own run (README).
