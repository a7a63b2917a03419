# SSPD sampler: the switch's held side forward biased to its well in the hold (open)

## Cause
XMSW's p-well is tied to IN, so the hold node OUT (the switch's n+ source) faces a well that keeps
following the tank through the hold. The held value sits near 0.4-0.5 V: the sample is taken near
IN's crossing, the pedestal adds -0.09 to -0.12 V, and the bias and the switch-on kick lower the
held common mode further. IN's peaks reach 1.24-1.36 V, so the OUT junction is forward biased at
every peak of the hold, in steady state and not only at start-up: 0.76/0.72 V at tt, 0.64/0.63 V at
ss and 0.79/0.84 V at ff in the sspd settle/walk runs of 8a156bd (xsspd.*.xmsw:s). The junction
conducts: in an earlier ff run HP rose from 0.379 to 0.433 V over one peak of IN (66.80-66.88 ns).
With the well on IN the bias is at least IN's swing above the held value, so 0.3 V cannot be met:
the well has to leave IN while the switch holds.

What makes that hard is the well's own diode. XDPWS (pw2nd) and XMSW's junctions are 16.6 fF at
0.5 V (AC run, tt, 15 um2). Taken to VSS and back each half period that is 15 fC, and IN gives
C_well x (level at which the well meets IN again - level at which it left IN) each period. While
tied, the well takes 150-170 uA from IN at IN's crossings (10 V/ns), so a tie has to be strong.

## Attempts
Figures from copies of sspd_bootsw_tb.sp and sspd_ron_tb.sp (switch bench) at tt/ss/ff unless
named; switch-on step there -18.3/-21.5/-32.4 mV before.
1. Well to VSS 20-90 ps after the gate's fall (XMWD from a local NCKB inverse), back from the plate
   (XMWB) or from the follower (n switches in the substrate, p switches in VDD's n-well, from NCKB's
   rise to NCK3's or NCK4's edge), then a late tie to IN. Junctions after the first reference
   period 0.13-0.26 V. Not kept: the step grew to -21 to -35 mV at tt and -33 to -43 mV at ff. A
   follower precharge misses IN by its drop (0.02-0.46 V) and by IN's phase between release and
   tie; with an ideal copy of IN as the precharge source (experiment only) the step was still
   -31.5 mV at tt, the slow precharge leaving the well 0.1-0.3 V behind. While the well lagged the
   plate, XMSW's gate to bulk reached 2.10 V at ff; a tie on GATE of w=1-2 moved the gate's fall
   by 1.9-3.8 ps.
2. Clamp instead of a move to VSS (not kept: the row still missed and the step grew): the well follows IN in the hold only below
   GC - vt of XMWT (IN to PW), with GC = OUT + |vgs| of a pfet follower XMFP in its own n-well, so it
   leaves and meets IN at the same level unless the switch-on forces it up; a small tie XMWG on
   GATE (w=0.6) holds it on IN while tracking. A tie on NCKB instead (w=4) ran ahead of OUT at
   switch-on (0.30 V at ff).
   Switch bench: every junction 0.12/0.16/0.17 V after the first period, step -12.3/-21.8/
   -29.9 mV, ron spread 11.6/16.7/7.9 % (11.6/16.6/7.8), CKB to gate fall +1.1/+1.8/+0.8 ps, gate
   stress unchanged (1.86/1.77/1.96 V, on the bench's inverters and XMCAS), pedestal 7 mV larger,
   the ramps' aperture 12-13 ps earlier (the switch no longer creeps toward IN after the gate's
   fall), load through the coupling capacitor 42.1 fF against 44.8 fF at tt, alike in both halves.
   sspd decks (copies of the settle and walk runs of 8a156bd, former placement), settle/walk:
   OUT junction 0.356/0.352 V at tt, 0.376/0.273 V at ss, 0.371/0.369 V at ff after 15 ns, and
   0.445/0.453 V over the whole ff runs (first picoseconds and 2.5 ns). ron spread (ron deck)
   8.9/19.7/6.2 % (7.9/19.4/5.6). CKB to gate fall +1.1/+1.8/+0.8 ps. Worst sampler stress
   1.872/1.878, 1.780/1.785 and 1.969/1.966 V (1.873/1.879, 1.781/1.786, 1.974/1.978 before).
   Largest switch-on step over all switch-ons 41.2/41.3 mV at tt (36.4/37.5), 45.3/47.9 mV at ss
   (32.9/34.7), 41.6/56.1 mV at ff (32.1/48.4). The mean step moves by 1.5 mV or less at tt and
   ff, but at ss the walk's steps take opposite signs on SP and SN: mean |step| 30.5 mV against 12.7.
   Not met: held values fall to 0.25-0.3 V in the settle runs, where GC sits 0.7-0.8 V above OUT
   and the clamp 0.36 V above it; the step grows where the switch-on finds IN above the clamp.
3. Tuning of 2 (not kept): an lvt follower lowered the clamp by 0.1-0.2 V in a DC sweep but left
   0.357/0.360 V at tt (switch-bench step at ss -24.2 mV); XMWT at w=8 with a weaker pull-up gave
   0.42 V, XMWT's gate-drain charge from IN swinging GC; with 20 fF more on GC, 0.43 V, GC settling
   slowly from its tracking level while OUT fell 0.09 V over 0.3 ns of that hold (not separated).

## Status
Not built: the cell keeps the well on IN (0.76, 0.64 and 0.84 V at tt, ss and ff in the whole run).
Best of the three attempts: 0.27-0.38 V at tt, ss and ff in steady state (from 0.63-0.84 V), 0.45 V over the whole ff
runs, and the switch-on step over the walk 4-13 mV larger. XMCH's drain junction at start-up
fails the same row on the cell before this work too: 0.29/0.32 V at tt and 0.40/0.43 V at ff
(xsspd.xsd*.xmch:d, 5-7 ns; 0.24 V at ss). A fix needs a clamp level referred to OUT that no edge
or swing moves, a switch-on tie that waits until IN comes down through the clamp level, and the
sspd bench run whole: the lock, the aperture and the walk's placement change with the cell (the
copied walk's charge no longer crosses zero within its 11 cycles at tt, so the near-zero step,
K_ss and the static error were not read).

Runs: copies of benches/blocks/sspd_bootsw_tb.sp and sspd_ron_tb.sp at tt, ss and ff with the
corner headers, and of the sspd bench's settle, walk and ron decks at tt, ss and ff (whole run of
8a156bd, cells.spice with ks_bootsw replaced), made in a work folder and not kept in the
repository.
