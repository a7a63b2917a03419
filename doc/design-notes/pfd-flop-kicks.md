# PFD: flop and reset nodes pushed past the rails at ff

## What failed
The whole-loop run read 2.050 V at tt and 2.115 V at ff on the PFD's edge-set flop (gate to
bulk), and the pfd bench, with REFCK from ks_refbuf and DIVCK through kit inverters sized as the
divider's output stage, read 2.06 V at ff (XB4, |Vgs|).

## Cause
Nodes that float for part of the cycle, or that a fast edge reaches through a device's gate
overlap before their driver answers, moved past the rails (short ff runs of PFD and pump, gear,
200 ps steps):
- AU and AD float low after reset while the clock is high; CLEAR falling pulled them to -0.17 V.
- AU1 and AD1 (precharge stack nodes) float while CLEAR is high; the REFCK edge pushed AU1 to 2.0 V.
- CLEAR undershot to -0.14 V from the Miller kick of its own driver (XA2, |Vgb| 2.03 V).
- RS0 overshot to 2.0 V when BU and BD fell together.
- DZSEL, a static input, was kicked by the tri-state enables that it drove directly (2.00 V).
- The down switch's NOR stack node in ks_cp rose to 1.99 V when DNB rose.

Swapping the clock and reset devices of the precharge stack moved the kick onto AU instead (REFCK
falling, 1.996 V), so the order was kept.

## Fix
A 2 x 2 um MIM on AU, AD, AU1, AD1, RS0 and CLEAR (about 8 fF each, none on the set path, so the
zones do not move); DZSEL now drives one inverter and a local driver (DZT) with MIMs on both
static select lines drives the enables; the C-element keepers' NMOS is 0.5 um long instead of 1 um,
which halves the gate that coupled ZD's rise into ZDB; in ks_cp the NOR's DNB device sits on the
rail side and its stack node carries a MIM.

## Run that shows it
Short ff runs: 2.06 V before, 1.97 V after on every node above. The remaining worst node at ff is
the C-element (see the note on kicks on floating dynamic nodes). Whole bench figures: pfd bench,
`stress_v`, every corner (datasheet rows of the pfd bench).
