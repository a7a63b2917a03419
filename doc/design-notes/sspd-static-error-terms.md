# SSPD: the terms of the nominal static error (R5-1, R5-2, RE-4, RE-5)

## What was seen
The nominal static error is +6.79 ps at ss against -1.25 at tt and -2.59 at ff (sspd bench, whole run
of af08369). Its move from tt (+8.0 and -1.3 ps) follows t_ap's (+18 and -17 ps). Over the mismatch
samples it regresses on each sample's REFCK-to-CKB delay at 2.4-3.4 ps per ps (README). R5-2 put +1.9
to +3.2 ps of it on the pump's steering; RE-4 found that equal PEN/PENB delays take out only about 0.7 ps.

## How it was taken apart
One walk deck, with one thing swapped at a time. The study files are under build/static/ and are not
committed.
- Deck: build/static/gen.py writes build/static/runs/NAME.sp. It is benches/blocks/sspd_walk_tb.sp with
  the sign-off tool's corner headers (tt: 27 C, 1.8 V, typical res/cap; ss: 125 C, 1.71 V, res/cap high;
  ff: -40 C, 1.89 V, res/cap low). The cells are copies of 2b19328's ks_sspd, ks_bootsw, ks_pulser,
  ks_sscp (before the working tree's enable resize) and ks_div2. An ideal sine tank of 0.45 V a side (0.90
  V differential peak, near the amplitude loop's 0.86-0.91 V) drives the cells through 50 ohm, and REFCK
  comes from a kit inv_4. VCTRL is held at the cold start's VTUNE: 0.509, 0.494 and 0.673 V. The walk
  moves 2.5 ps a cycle over 18-20 counted cycles, with trap, a 2 ps step and one thread. A run takes 4-7
  minutes.
- Per cycle (build/static/ana.py): x is the tank's rising zero crossing, in ps after REFCK's 50 % rise.
  The script records the held difference HP-HN at CKB's 50 % rise + 20 to + 800 ps, and averaged over the
  pump window, and the pump charge in i(vctrl). Each quantity's zero over x is found by linear
  interpolation, as in kettle/measure.py static_error.
- t_ap the project's way: kettle/aperture.py's own ramps() and ramp_sources() on the same deck, and its
  measure_placements() with its READ_AFTER of 40 ps after CKB (imported, unchanged: build/static/
  genramp2.py and anaapr.py, runs apr_*). The results are 91.95, 110.59 and 74.65 ps at tt,
  ss and ff. Against that t_ap the deck's static error is **-1.62, +6.43 and -3.10 ps**. That is within
  0.4-0.5 ps of the whole run's -1.25, +6.79 and -2.59 ps, so this deck reproduces the corners' error.

Zeros in ps after REFCK (runs build/static/runs/*.raw):

| Run | What is swapped | tt | ss | ff |
|---|---|---|---|---|
| apr | aperture ramps, kettle/aperture.py's estimator, held value read at CKB + 40 ps (t_ap) | 91.95 | 110.59 | 74.65 |
| apr | the same, read at CKB + 100, + 250 ps (the ramps are flat from CKB + 100 ps) | 98.42, 96.06 | 124.88, 122.82 | 78.14, 76.36 |
| small | 10 mV tank (no window runs): held zero averaged over CKB + 1.2-1.7 ns (the window's place) | 88.91 | 114.01 | 70.84 |
| small | the same over the base run's own mean window (REFCK + 1.16-1.67, 1.33-1.84, 1.28-1.79 ns) | 88.83 | 113.96 | 70.80 |
| base | held zero at CKB + 40 / + 80 / + 200 ps | 90.64 / 95.21 / 84.95 | 109.68 / 120.37 / 110.46 | 73.67 / 76.50 / 67.03 |
| base | held zero over the pump window | 89.85 | 115.93 | 71.55 |
| base | charge zero (the lock point) | 90.33 | 117.02 | 71.55 |
| ie | PEN/PENB ideal complementary edges from PUMP (B sources): charge zero | 88.73 | 113.66 | 70.20 |
| id | ideal pump (12 fF inputs, 250 uA/V, equal up/down, switched by PUMP): window / charge zero | - | 113.09 / 113.06 | - |
| nj | XMSW's well at min(IN, OUT), so the hold's junction never conducts: window zero | 90.26 | 115.77 | 71.89 |
| nj | the same: held zero at CKB + 40 / + 80 ps | 89.44 / 91.31 | 109.07 / 116.67 | 71.92 / 72.80 |
| sg | XMSW replaced by an S switch on GATE - IN at 0.45 V (no channel charge, no junction): + 60 ps / window / charge | - | 131.37 / 132.95 / 133.69 | - |
| cl | +10 fF on CKB (CKB 4.1 ps later): charge zero | - | 122.87 | - |
| base, ss | VCTRL 0.390 / 0.494 / 0.774 V (the lock band's ends and the cold start's point): charge zero | - | 116.26 / 117.02 / 118.15 | - |
| ie, ss | VCTRL 0.774 V: charge zero | - | 114.59 | - |

Where the switches open (gate minus input through 0.45 V, base runs, the cycle at the held zero),
measured after CKB's 50 % rise: HP 37.5 and HN 42.0 ps at tt, 52.1 and 63.4 ps at ss, 27.8 and 29.8 ps
at ff.

## The terms
The three main rows add up to the deck's static error exactly. Each is a difference of zeros from the
table above.

| Term | tt | ss | ff | How measured |
|---|---|---|---|---|
| (d) the t_ap read: the pump window's held zero (10 mV tank) against t_ap read at CKB + 40 ps | -3.04 | **+3.42** | -3.81 | small window zero - apr t_ap |
| (d, c) large tank against small at the window: slope-dependent opening, the hold's junction, feedthrough | +0.94 | +1.92 | +0.71 | base - small, window zeros |
| of which the junction's conduction in the hold, net over the window | -0.41 | +0.16 | -0.34 | base - nj, window zeros |
| (a, b, e) pump charge against its window's held zero | +0.48 | +1.09 | 0.00 | base charge zero - base window zero |
| of which (a) the steering: real PEN/PENB against ideal edges | +1.60 | **+3.37** | +1.35 | base - ie, charge zeros |
| of which the pump with ideal steering against its window's held zero | -1.12 | -2.27 | -1.34 | ie charge zero - base window zero |
| (b) real pump against ideal pump, charge zeros | - | +3.96 | - | base - id |
| (e) of (b): the real pair's load and kicks, moving the window's held zero | - | +2.84 | - | base - id, window zeros |
| **Static error on this deck, against the project's t_ap** | -1.62 | +6.43 | -3.10 | base charge zero - apr t_ap |

(c) alone, the switch's charge injection, was not separated. The ideal gate-driven switch (sg) opens
abruptly at Vgs = 0.45 V, about 17 ps later than the real switch's gradual turn-off, so it gives no
like-for-like figure. It does show that a switch with no junction and no channel holds its value flat:
132.95-132.97 ps from CKB + 80 ps to the window. The real hold's wander comes from the real switch.

At ss, across the lock band's VTUNE ends (VCTRL 0.390 and 0.774 V), the static error is +5.67 and
+7.56 ps against today's t_ap. The model bench's walk on the samples' deck reads +5.53 and +6.16 ps.
Against the window zero it is +2.25 and +4.14 ps. The pump's VCTRL term is 1.89 ps between the ends.
The steering is +3.56 ps at 0.774 V, and with ideal steering 0.774 V reads +0.58 ps against the window
zero.

## Cause
At ss two terms of almost equal size make the +6.4 ps: the t_ap read (+3.4 ps) and the steering (+3.4
ps, R5-2's +3.2). The corner-to-corner move comes from the t_ap read, which moves +6.5 of the +8.0 ps
from tt to ss. The circuit's own terms move only +1.6 ps between the two corners. Two opposite
biases meet in the read:
1. At ss the read is taken before the switch opens. kettle/aperture.py reads the held value 40 ps after
   CKB's 50 % rise, but at ss the gate falls through IN + Vt 52-63 ps after CKB (38-42 ps at tt,
   28-30 ps at ff). The ramp is still being tracked at the read, so t_ap comes out early, and the
   static error against it late. On the large tank without the junction (nj, ss), the held zero moves
   from 109.07 ps at + 40 ps to 116.67 ps at + 80 ps.
2. At every corner, input keeps reaching the hold after the switch has opened: through XMSW's drain
   junction to its well, which is tied to IN, and through the off switch. The ramps move until CKB +
   100 ps and the hold keeps a share of that later motion, so a read after the opening places t_ap
   late. Read at + 100 to + 250 ps, t_ap is 96.1-98.4, 122.8-124.9 and 76.4-78.1 ps: 5.5-10.9 ps after
   the window's held zero of a small sine. A sine's feedthrough averages out over the pump's two-period
   window, so the pump does not see this bias. Bias 1 wins at ss (+3.4 ps); bias 2 sets tt and ff (-3.0
   and -3.8 ps).

Why the error follows the CKB delay faster than 1:1: the samples are walked against the nominal run's
t_ap (SAMPLE_T_AP in benches/sspd.py). Each sample's whole shift of its sampling instant therefore lands
in its static error, and that instant is the gate's fall through IN + Vt. A slower edge delays that
fall more than it delays CKB's 50 % point. With 10 fF more on CKB (cl, ss), CKB rises 4.1 ps later, the
switches open 5.9 and 6.3 ps later, and the charge zero moves 5.85 ps: 1.43 ps per ps. That is more
than 1 but less than the regression's 2.4-3.4. With r = 0.73-0.78 over 10 samples, the slopes carry a
standard error of about 0.7-1.1 ps per ps. Mismatch in the gate's own pull-down (XMOFF, XMCAS) and in
the pulser's last stage may change the edge's slope more than its 50 % delay; that was not separated.

## Fix (proposed, not tried in the project's benches)
1. The t_ap read, at its cause. Take t_ap as the quantity the pump integrates: the tank phase at which
   the held difference, averaged over the pump window, is zero for a small tank. That is a 10 mV sine
   walk as in the small_* decks, with the held difference averaged over the window's place (the divider
   does not run on 10 mV, so the place comes from PUMP in a large-tank run). No later read of the ramps
   does this, because of bias 2: against the ramps read at + 250 ps, the deck's error is -5.7, -5.8 and
   -4.8 ps. That is flat over the corners but 5 ps off, so a longer READ_AFTER alone is not the fix.
   Against the small tank's window zero, the static error on this deck is **+1.42, +3.01 and +0.71 ps**
   at tt, ss and ff. That is inside R5-1's +/-4 ps at the lock point, and its spread over the corners
   falls from 9.5 to 2.3 ps. At ss's 0.774 V end it is +4.14 ps, just outside, so the steering fix
   (item 2) is needed as well. The lock point does not move, only the reference it is read against, so the
   datasheet's t_ap becomes the instant the pump sees: 88.9, 114.0 and 70.8 ps on this deck, against
   91.95, 110.59 and 74.65 read today.
2. Then the steering is the largest term at ss (+3.4 ps; +1.6 and +1.35 at tt and ff). RE-4's
   equal-delay resize takes out about 0.7 ps of it. Its fix, edges of one shape from two equal drivers,
   is the issue's part 2 (design note on the steering's zero-input charge). With ideal steering this
   deck would read -0.2, -0.4 and -0.6 ps against the window zero (above less the steering row).
3. The feedthrough into the hold (bias 2, and the held zero wandering by up to +/-6 ps through the hold
   on the large tank at ss) comes from the well on IN, the open sspd_junction_forward row (design note
   on the switch's held side in the hold). Moving the well off IN in the hold would remove both the
   forward bias and most of the feedthrough, and would make a ramp read honest again.

## Status
Analysis done on the study deck above: at the cold start's VCTRL at tt, ss and ff, and at the lock
band's two VTUNE ends at ss only (base at both ends, ie at 0.774 V only). The tt and ff ends were not
run. The sspd, model and loop benches were not rerun with a changed t_ap. The ideal pump (id), the ideal
switch (sg) and the CKB load (cl) were run at ss only. kettle/aperture.py and the benches were not
changed: they belong to the benches' owner. The samples' slope is explained in sign and partly in size
(1.43 of 2.4-3.4 ps per ps).
