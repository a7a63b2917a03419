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
so the plate stays within that of IN and the tail keeps its headroom at the troughs. The native
device's body effect still moves the drop by about 0.13 V over the swing, and XMSW is now
nfet_01v8_lvt w=2 (bulk on the follower output, see the switch well note), whose larger overdrive
makes that move matter less.

The ron deck (benches/blocks/sspd_ron_tb.sp, IN held at VDD/2 - 0.45 V to VDD/2 + 0.45 V):

| Version | tt | ss | ff |
|---|---|---|---|
| lvt follower 12/0.15, nfet_01v8 switch 4/0.15 (above) | 48 % | 66 % | 29 % |
| native follower 3/0.5, nfet_01v8 switch 4/0.15 | 21.9 % | 34.8 % | 14.2 % |
| native follower 3/0.5, lvt switch 4/0.15 | 17.0 % | 28.9 % | 10.0 % |
| native follower 5/0.5, lvt switch 2/0.15 (as drawn) | 14.2 % | 20.8 % | 9.0 % |

As drawn the on-resistance is 426, 684 and 292 ohm (mean) at tt, ss and ff. The sspd bench measures
the same over the swing that the walk sees at SP, through the real reference buffer and pulser.

## Status
Met within the specification's row (25 %) at every corner in the ron deck; the 15 % aim is missed
at ss (20.8 %). The native follower's body effect is what remains.
