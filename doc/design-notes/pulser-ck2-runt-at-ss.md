# Pulser: CK2's low cycles at ss left the window clock a runt

## What failed
The whole run of 2cc8bc2 read a window of 1.73 VCO periods at ss and one ss mismatch sample never
opened it (CKL at 1.31 V). The block deck (sspd_pulser_tb.sp) did not show it: 2.009 periods at ss
(b0_ss.sp). With CK2 loaded by the real ks_div16 and the VCO at 0.42 V a side (0.84 V differential,
the low end of the held amplitude) instead of 6.4 fF and 0.5 V, the same cell read 1.638-1.664
periods at ss (b0_ssw.sp).

## Cause
ks_div16's input load changes with its first flop's state, so CK2's high level alternates between
cycles: 1.45 and 1.54 V at ss (p0_ssw.sp). The first clock inverter (1 um nfet) drove CB's 15 um of
gates; in each low cycle, with CK2 high for about 170 ps, CB fell only to 0.48-0.52 V and CKL rose
only to 1.22-1.30 V, so the CKL periods alternated 484/534 ps and the flops resolved late on the
runt edges. The 6.4 fF stand-in and the 0.5 V drive hid the alternation.

## Fix
- A light first stage on CK2 (lvt nfet 3 um, pfet 1 um, on VDDW) whose only load is a 1.5/0.75 um
  inverter, then CB and CKL as before: CK2 to CKR and CB are three and four stages. CKL now reaches
  1.73 V at ss on every cycle (VDDW 1.66 V); CK2 load 3.9 fF at ss, 4.4 fF at tt and ff.
- The block deck loads CK2 with ks_div16 itself and drives ks_div2 at 0.42 V a side.
- First tried on VDD (as the open note proposed): it put 1.978 V on XCRN at ff (design note on
  the clock's stress at ff), so the stage runs from VDDW; with the lvt pull-down its threshold does
  not need the extra 50 mV.

Runs: the decks named here (b0_*, c*_*, p*_*, n7_*, mmf7_*) are corner and mismatch variants of
benches/blocks/sspd_pulser_tb.sp (schematic), made in a work folder and not kept in the repository.
