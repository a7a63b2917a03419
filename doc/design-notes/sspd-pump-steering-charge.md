# SSPD pump: the steering's zero-input charge against ideal edges (R5-2, RE-4)

## What was seen
The pump bench's deck (benches/pump.py; benches/blocks/sspd_sscp_charge_tb.sp is its tt copy): ks_bias and
ks_sscp, the holds equal at 0.70 V, the real enable from a 510 ps PUMP pulse, against the same deck with
PEN and PENB driven by ideal coincident complementary ramps centred on the real run's 50 % crossings. On
9ba0d2d's pump (standalone runs of that deck with the corners' headers, working tree) the real pump's
zero-input charge sits 0.70-1.97 fC below the ideal-edge deck's at tt, ss, ff and the four crossings,
at VCTRL 0.38 and 0.78 V; PEN's 50 % crossings lag PENB's by 43-86 ps (R5-2's 46-82 ps).

## The enable tried last
PEN and PENB each from an inverter of the same size (p 4.9 um, n 1.85 um) into the same 12 fF of damping,
driven by ENB and ENA, which switch together: ENA is the nand's output PENX inverted, and ENB is PENX
through a pass gate of about an inverter's delay. Both edges of PEN and PENB are then driven edges, so
neither node creeps to its rail after the window. The nand has SSEN next to its output and PUMP at the
bottom of the stack, its pmos at 1.5 um and its nmos at 1.4 um, to keep PENX inside the gate-voltage
limit at 1.89 V (attempt 9).

Pump bench (`signoff sim signoff/kettle.toml pump`, or benches/crossings.toml for the crossings, working
tree; each corner with its -40/125 C and 1.71/1.89 V ends, both VCTRL ends):

| Corner | zero_charge_diff_fc, landed | enable alone (attempt 10) | enable and follower | stress_v, landed | enable alone |
|---|---|---|---|---|---|
| tt | 1.40 | 0.168 | 0.186 | 1.970 | 1.970 |
| ss | 1.51 | 0.180 | 0.143 | 1.973 | 1.973 |
| ff | 1.35 | 0.276 | 0.300 | 1.965 | 1.970 |
| ss_cold | | 0.180 | 0.143 | | 1.973 |
| ff_hot | | 0.276 | 0.300 | | 1.970 |
| ss_rc_low | | 0.192 | 0.183 | | 1.978 |
| ff_rc_high | | 0.131 | 0.154 | | 1.961 |

It was not kept: on the sspd bench at ss the pump's plateaus part by 12 % with it (attempt 10).

## What was tried (ten attempts)
1. Damping on both nodes (XCPENB, 12 fF, as XCPEN) and the PEN inverter at RE-4's sizes (XEIP 4.9 um,
   XEIN 1.85 um): PEN and PENB cross 50 % within 8 ps of each other at tt, ss and ff (-30 ps at
   ss_cold), PEN at most 1.969 V at ff in the deck (1.990 before), but the charge difference moved only
   0.1-0.2 fC (-1.17 and -0.98 fC at tt, 0.38 and 0.78 V). Kept.
2. The ideal edges at 10, 20, 60 and 120 ps: the ideal deck's charge moves by at most 0.25 fC, so the
   difference is not the real edges' speed.
3. A PMOS-input dummy follower: the NMOS-input follower leaves its tail at 6 mV and VDUM 0.11-0.24 V
   above VCTRL at 0.3-0.4 V (DC sweep, every corner), so each window edge moves OUTN by about 0.1 V. The
   PMOS follower cut that to 0.04-0.17 V at 0.4 V but is 0.03-0.3 V off above 1.2 V; the zero-input charge
   moved by -0.7 fC in both decks alike and the difference did not change. Not kept (see the design note
   on the dummy follower for the follower that was kept).
4. A weak cross-coupled inverter pair between PEN and PENB, for edges of one shape: the skew grew to 23-27
   ps, PEN no longer rose fully at ss_cold, and the difference stayed at 0.64-1.15 fC. Not kept.
5. PEN and PENB each from its own inverter, ENA = PENX inverted, ENB = PENX through the old pass gate (n 1,
   p 2 um), ENA's inverter p 2 n 1: the difference fell to 0.23 and 0.44 fC at tt (corner only, both
   VCTRL ends), with PEN's 50 % crossings 22 ps ahead of PENB's. The difference follows that skew by
   about -0.007 fC/ps, so ENA's inverter went to p 3 n 1.5 (PEN 21 ps behind): -0.08 to +0.16 fC at tt, ss
   and ff. Kept until attempt 10.
6. The follower of the design note on the dummy follower beside attempt 5: the zero-input charge at 0.38 V
   fell from 1.7 to 1.05 fC in both decks, and the difference at 0.38 V moved 0.04-0.07 fC toward zero.
   The charge per held volt fell 1-2 % in both decks alike; a separate bias for the follower's pmos tail
   (to keep its swing off PB) changed nothing, so the fall is VDUM's level, not PB. Not kept (the sspd
   bench's K_ss x R fell 12-15 %, design note on the dummy follower).
7. ENB from a second nand, sized to be an inverter slower than the first (nand p 1 n 1 against p 2 n 2):
   the end skew then tracks the corners (20-25 ps at tt, ss and ff against 13-31 ps with the pass gate),
   and the difference was within 0.08 fC at tt, ss and ff (corner only). But PENX rose to 2.02 V, ENA to
   2.005 V and PENB to 1.996 V at ff: PENX now carries only ENA's inverter, and the channel charge of the
   nand's PUMP pmos, half of it to the drain in triode, lifts a lightly loaded node by 0.13 V when PUMP
   rises. Tried against it: MIM damping on PENX and ENB (the skew then follows the MIM's cap corner, +51
   ps at ss against +30 at ff, and the difference reached -0.39 fC at ss), MOS gate loads on PENX and ENB
   (the edges soften and the difference rose to 0.15-0.36 fC), a 1-4 kOhm res_high_po into the nands'
   PUMP inputs (PENX still 1.996 V: the kick is charge, not edge rate), smaller nands (1.99 V), a longer
   ENA inverter for more gate load (ENA 2.06 V). Not kept.
8. Back on attempt 5, the pass gate sized for ss against ff (n 0.5-2, p 1-2.5 um): the pass gate passes
   PENX's rise and fall at different speeds over the corners, so the end skew moves 13-17 ps more than
   the inverter path between ss and ff, and no size centres both (n 0.5 p 2.5: ss -0.35 fC; n 2 p 1:
   ff +0.36 fC). n 0.9 p 2 with ENA's pmos at 2.7 um (PENB at ff 1.975 V against 1.978 V at 3 um) was
   best on the corners alone: -0.09 to +0.14 fC. Kept until attempt 10.
9. The whole bench (each corner with its four ends) on attempt 8: 0.12, 0.12 and 0.22 fC at tt, ss and
   ff, but the stress row failed at the 1.89 V ends (1.981 V at tt, 1.990 V at ss): PENX undershot to
   -0.1 V when PUMP fell, through the nmos next to the output. With SSEN next to the output and PUMP at
   the bottom the undershoot went, and PENX's overshoot at 1.89 V (1.990 V at ss, 125 C) came down with
   the nand's pmos at 1.5 um (1.974 V). That lengthened the window by the slower PENX rise (charge per
   held volt +4.5 % at tt); the nand's nmos at 1.4 um delays the window's start by as much and brings
   it back (236.4 and 237.8 ps at tt against 237.75 and 240.37). Kept until attempt 10.

10. The sspd bench at ss (`signoff sim signoff/kettle.toml sspd --corner ss --samples 0`, working tree,
   band 2 at 0.464 V) on attempt 9 with the landed follower: K_ss x R 11.90 mV/rad, static error 3.68 ps,
   stress 1.811 V, t_ap 104.94 ps, but plateaus 12.0 % apart against 0.28 % with the landed enable. With
   the follower of the design note on the dummy follower as well: K_ss x R 10.15 mV/rad, plateaus 21.3 %
   apart, static error 2.80 ps. The likely cause (the sign is not yet checked on the waveforms): the skew
   that brings the zero-input charge to the ideal-edge deck's is not the same at both edges (PEN's rise 9
   ps ahead of PENB's fall, its fall 36 ps behind PENB's rise), so PEN's window is 45 ps longer than
   PENB's, 9 % of the 517 ps window, and the saturated plateaus read the two switches' windows directly.
   The pump bench at +/-20 mV does not see it. The steering skews in the sspd bench were -9.0 and +36.4
   ps (-5.6 and +3.6 ps landed). Not kept: ks_sscp is back at attempt 1.

## Cause of what is left
At zero input the two VCTRL ends want PEN and PENB skews about 15 ps apart at each corner, because the
switches turn at VCTRL + Vtn and VCTRL - |Vtp|, not at VDD/2, and the real edges are slower than the ideal
deck's 20 ps. A fix by skew alone trades the zero-input charge against the equality of the up and down
windows, which the plateau row holds within 10 %. What remains to try is edges fast enough that the
turning points sit within a few ps of the 50 % crossings, with equal windows, at a gate stress under
1.98 V at 1.89 V; the nand-only enable of attempt 7 tracks the corners, and needs a PENX with enough
gate (not MIM) load that the PUMP pmos's channel charge cannot lift it by 0.1 V. Both benches are
needed for every step: the pump bench for the zero-input charge and the sspd bench for the plateaus.

## Status
Open. ks_sscp is at attempt 1: the real pump's zero-input charge is 1.35-1.51 fC off the ideal-edge
deck's at tt, ss and ff (pump bench, signoff sim, working tree, each corner with its four ends) against
0.1 fC.
