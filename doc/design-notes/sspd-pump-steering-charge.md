# SSPD pump: the steering's zero-input charge against ideal edges (R5-2, RE-4)

## What was seen
The pump bench's deck (benches/pump.py; benches/blocks/sspd_sscp_charge_tb.sp is its tt copy): ks_bias and
ks_sscp, the holds equal at 0.70 V, the real enable from a 510 ps PUMP pulse, against the same deck with
PEN and PENB driven by ideal coincident complementary ramps centred on the real run's 50 % crossings. On
9ba0d2d's pump (standalone runs of that deck with the corners' headers, working tree) the real pump's
zero-input charge sits 0.70-1.97 fC below the ideal-edge deck's at tt, ss, ff and the four crossings,
at VCTRL 0.38 and 0.78 V; PEN's 50 % crossings lag PENB's by 43-86 ps (R5-2's 46-82 ps).

## What was tried (four attempts)
1. Damping on both nodes (XCPENB, 12 fF, as XCPEN) and the PEN inverter at RE-4's sizes (XEIP 4.9 um,
   XEIN 1.85 um): PEN and PENB cross 50 % within 8 ps of each other at tt, ss and ff (-30 ps at
   ss_cold), PEN at most 1.969 V at ff in the deck (1.990 before), but the charge difference moved only
   0.1-0.2 fC (-1.17 and -0.98 fC at tt, 0.38 and 0.78 V). Kept (see Status).
2. The ideal edges at 10, 20, 60 and 120 ps: the ideal deck's charge moves by at most 0.25 fC, so the
   difference is not the real edges' speed.
3. A PMOS-input dummy follower: the landed NMOS-input follower leaves its tail at 6 mV and VDUM 0.11-0.24 V
   above VCTRL at 0.3-0.4 V (DC sweep, every corner), so each window edge moves OUTN by about 0.1 V. The
   PMOS follower cut that to 0.04-0.17 V at 0.4 V but is 0.03-0.3 V off above 1.2 V; the zero-input charge
   moved by -0.7 fC in both decks alike and the difference did not change. Not kept.
4. A weak cross-coupled inverter pair between PEN and PENB, for edges of one shape: the skew grew to 23-27
   ps, PEN no longer rose fully at ss_cold, and the difference stayed at 0.64-1.15 fC. Not kept.

## Cause, as far as measured
The charge difference builds up after the window: in the real deck 1.1-1.5 fC leave VCTRL in the 300 ps
after PUMP falls, against 0.4 fC with ideal edges (tt, 0.38 V), while OUTP jumps to 1.09 V and
OUTN to 0.27 V: for about 100 ps both paths of each output are off, because PENB rises quickly and then
creeps to VDD through the pass gate (1.6 V 300 ps after the fall) while PEN starts late and falls fast.
The PEN/PENB skew at the switches' turning points (the times XSNC's and XSPC's currents pass half their
window value) is still 40-137 ps with the 50 % skew under 8 ps, which is RE-4's point. Edges of one
shape from two equal drivers (PENB from an inverter of a complementary signal, not a pass gate) are the
next step; not tried for lack of time.

## Status
Open: the real pump's zero-input charge is 0.73-1.78 fC below the ideal-edge deck's against 0.1 fC
(pump bench, signoff sim at tt, ss, ff and the four crossings, each with its -40/125 C and 1.71/1.89 V
ends, working tree). Attempt 1 is in ks_sscp, with the tail at w=14 (15.2 before), which takes back the
1-6 % of charge per volt that the faster PEN edges added (pump bench at tt: 237.7 and 240.4 ps against
234.2 and 238.4). The sspd bench at ss (by hand on the netlist of a `signoff sim` run of the working tree,
only ks_sscp swapped; band 2 at 0.464 V) reads static error 5.62 ps against 6.17 ps with 9ba0d2d's pump
on the same bench, the steering skew -5.6 and +3.6 ps (77.7 and 82.0 before), K_ss x R 11.47 against
11.29 mV/rad, plateaus 0.28 % apart (4.38 %), stress 1.811 V (1.811). The same pump without the tail
change read 5.50 ps, 11.82 mV/rad and 0.47 %.
At ff (`signoff sim ... sspd --corner ff`, working tree, band 11 at 0.652 V) it reads static error 3.19 ps
against 3.10 ps with 9ba0d2d's pump on the same netlist (by hand), K_ss x R 11.89 against 12.12 mV/rad,
plateaus 9.13 % apart against 6.54 % (the smaller tail narrows the margin to the 10 % row), the skew
+4.7 and -0.3 ps (43.6 and 32.4), stress 1.976 V in both, at the PFD's xd4, not the pump.
