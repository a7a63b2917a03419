# Pulser: the window short once the clock was clean (the output gate's stack)

## What failed
With the restored clock (cell2) the window was 20.6 ps short of the CKL period at tt and 33.5 ps
at ss (p2_tt.sp, p2_ss.sp: 1.83-1.88 VCO periods at ss over the phase sweep in c1b_ssw.sp).

## Cause
QA rises 11 ps later after the CKL edge than NQB falls (tt 67.6 against 56.5 ps, ss 87.3 against
75.6), and PUMP rises later after QA than it falls after NQB (tt 88.1 against 78.6 ps, ss 120.8
against 98.9): the NAND's pull-down was two 1 um nfets in series against one 1.5 um pfet.

## Fix
XNN1 and XNN2 1 to 1.8 um: the window is the CKL period +1.9 ps at tt (p5_tt.sp), and over the
phase sweep 1.98-2.03 VCO periods at tt, ss and ff.

## Tried, not kept
- XFBIN 1.5 to 1 um with the 2 um stack: +12.1 ps at tt, +17.8 ps at ss (p3_*.sp).
- 2 um stack, XFBIN 1.5 um: +5.1 ps tt, +5.4 ps ss, +5.9 ps ff (p4_*.sp).

## Cost
The faster PB fall kicks PUMP below ground through XPP and XPN's gate-drain capacitance at the
window's start (p7_ff.sp: PUMP at -0.076 V as PB falls, against -0.053 V before), so the and2
input after PUMP reads 1.966 V at ff (1.943 V before): under 1.98 V, not under the 1.90 V aim.
Not yet tried: a smaller XPN, or QA next to the output with a narrower stack.

Runs: the decks named here (b0_*, c*_*, p*_*, n7_*, mmf7_*) are corner and mismatch variants of
benches/blocks/sspd_pulser_tb.sp (schematic), made in a work folder and not kept in the repository.
