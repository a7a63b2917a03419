# CK2's alternate periods set the window to +/-1 %

## What is seen
With ks_div16 on CK2, CK2's periods alternate: 502/514 ps at tt, 504/512 ps at ss (at VDD/2), and
CKL follows (503/513 ps at tt). The window is one CKL period, so over the phase sweep it is one of
two values: 505.6 or 513.7 ps at ss, 505.4 or 515.0 ps at ff (c7_ss.sp, c7_ff.sp). In lock the
phase of CK2 against REFCK is fixed, so the loop sees one of the two, decided by the divider's state.

## Cause
ks_div16's first flop clocks its transmission gates from its input: the charge it draws from CK2
depends on its state, so alternate CK2 rises are slower near the top (CK2 at 0.2 V: 508.8/507.6 ps;
at 0.9 V: 514.1/502.2 ps, tt, p1b_ttw.sp).

## Tried
The pulser's first stage with a lvt pull-down and a light load switches lower on the rise: CKL's
alternation went from +/-6.6 to +/-5.3 ps at tt only, because the stage's delay still depends on the
rest of the edge.

## Status
Open. The pulser cannot remove it; a state-independent input on ks_div16 (a clock inverter of its
own ahead of its transmission gates) or a separate CK2 buffer in ks_div2 for the pulser would.

Runs: the decks named here (b0_*, c*_*, p*_*, n7_*, mmf7_*) are corner and mismatch variants of
benches/blocks/sspd_pulser_tb.sp (schematic), made in a work folder and not kept in the repository.
