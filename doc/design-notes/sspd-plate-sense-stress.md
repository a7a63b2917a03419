# SSPD sampler: plate sense over the gate limit at switch-on

## What failed
The plate sense XMBN (and its pmos XMBP, within 1 mV) read 1.997-2.002 V gate to drain at tt in the
loop and model benches' decks, and 1.999 V in the sspd bench's walk at tt (b926771).

## Cause
XMBN and XMBP have their gates on the plate BOT and VDD (or BLOW at VDD) on the other side. At
switch-on the plate reset XMBOT still holds BOT while the kick charges the switch gate from the boost
capacitor and the falling input pulls on BOT through the plate reservoir XCX; both currents return
through XMBOT, whose gate GLOW sits at VDD - vt (1.06-1.16 V). At 6 um that was about 280 ohm:

| Deck | Tank, differential peak | BOT lowest | Input lowest | XMBN |
|---|---|---|---|---|
| tt walk, b926771, first cycles after a DC start | 1.3-1.6 V | -0.174 V | -0.03 V | 1.999 V |
| tt settle deck, b401a2f, after 70 ns | 0.92 V | -0.126 V | 0.16 V | 1.952 V |

So part of it came from the switch-on itself (0.12 V below VSS at the held amplitude, which leaves
nothing at ff, where VDD is 1.89 V), and part from the tank's start from a DC operating point, where
the VCO's amplitude loop starts at full tail current and the tank runs at 1.3-1.6 V for 30-60 ns
(design note on the sspd bench's amplitude start): the inputs then swing below VSS and BOT follows
them through the plate follower.

## Fix
Attempts (the first two in the tt walk deck of b926771 cut to 36 ns, DC start, 1.3-1.6 V tank):
- XMBOT at 16 um (about 100 ohm at GLOW): the worst device fell from 1.999 to 1.953 V, the rest being
  the inputs below VSS in the oversized start. In the sspd bench (commit after b401a2f) the wider reset
  loaded the plate and moved t_ap between the two ramp placements by 2.11 ps at tt and 3.42 ps at ss,
  against 1 ps allowed (0.12 and 0.25 ps before): rejected.
- GLOW pulled to a full VDD by a pmos on CK, with XMBOT at 16 um: 2.085 V, BOT 0.29 V below VSS (the
  reset then lets go later, while the input falls): rejected.
- Now (commit 3d0e627): the plate sense runs from VSENSE, an nmos follower from VDD (XMSV) with a few uA
  of bleed (XMSVL), and XMBP sits in its own n-well at VSENSE. VSENSE rests at 0.96 V and BLOW peaks at
  1.24 V, so XMBN and XMBP see about 1.4 V when BOT is 0.125 V below VSS. XMBOT stays at 6 um, so the
  plate's load and t_ap's placement spread are as before (0.39 ps at tt, 0.10 ps at ss).

The sspd bench's settle decks start as a power-up does, with the tail gate at VDD (design note on the
sspd bench's amplitude start), not from the DC operating point that puts the tank at 1.3-1.8 V. In the
tt settle deck of commit 3d0e627 (band 7, 0.9 V, 120 ns: the tank peaks at 1.22 V) the worst device is
the recharge pmos XMCH at 1.878 V; BOT stays above -0.127 V and the inputs above 0.14 V.

The loop and model benches start their tank decks from the DC operating point, which puts the tank
at 1.3-1.8 V; their stress figures on the sampler come from that start.

Bench figures (sspd bench, schematic): stress_v 1.963 V at tt (commit b07a148) and 1.867 V at ss
(commit 3d0e627), both on ks_pulser's kit inverter XPO; the sampler's own devices stay at or under
1.878 V at tt (the recharge pmos XMCH, in every deck of the run). The ff run of commit 1159103 had not
finished when this was written.
