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

## Later: the flops' stack and L0 with the clocks free-running (ff)
Once the samplers were mended, stress_blocks at ff read 1.997 V on XA10 (gate to drain) in the model
bench's settle run, where the PFD is a load on REFCK and on the running divider with no pump, so every
error size passes (whole run of 8a156bd, t = 95.0 ns). Cause, read from that run: a reset with REFCK
falling let REFCK's edge pull the stack node BU1 to -67 mV through XA6's overlap, held only by the
0.42 um XA10, while QU stood at 1.928 V. With XA10 and XB10 at 1 um the worst went to XL5 (1.986 V):
when the second flop sets with L0 high, XL4's channel charge lifts L0 to 1.976 V before XL7 and XL8
pull it down.

Fix: XA10 and XB10 at 1 um; in L0's pull-up the Q devices (XL3, XL4) at 3.5 um and the B devices
(XL1, XL2) at 8 um. Before the first set both Q devices conduct, so the pull-up through one B device
and the two Q devices is a little stronger than with 5 um each (1/8 + 1/7 against 1/5 + 1/10), and the Q
device that turns off carries 30 % less charge. PFD devices at most 1.970 V in the diagnostic deck.

Attempts, each on the PFD alone driven by that run's REFCK and DIVCK (diagnostic deck, ff), then the
pfd bench at ss for the narrow zone (row 0.2 ns):
- XL3 and XL4 at 3 um, B devices unchanged: 1.972 V, but the narrow zone at ss grew to 0.207 ns.
- The Q devices on the rail side of the pull-up: the B nodes' fall then pushed L0 to -0.11 V
  (1.997 V on XW1).
- A 1 x 1 um MIM on L0: 1.982 V.
- XL7 and XL8 (L0's pull-down) at 4.2, 4.5 and 5 um: 1.977, 1.975 and 1.973 V. At 5 um it was run
  through the benches (commit 363ebb6): narrow zone 0.151, 0.193 and 0.118 ns at tt, ss and ff
  (0.140, 0.188 and 0.108 before), and the passed pulses near the zone's edge 10-20 ps shorter,
  because L0's pulse now ends sooner. The model's cold start at ss then saw 10.1 ps of phase error as
  the lock detector rose, against its 10 ps (model bench at ss, signoff sim of e9ef1ee). Not kept.
- XL1 and XL2 at 8 um with XL3 and XL4 at 3 um: 1.970 V, narrow zone 0.182 ns at ss, the model's
  cold start at ss locked (11.9 us).
- Kept, XL3 and XL4 at 3.5 um: 1.970 V; pfd bench at ss narrow zone 0.172 ns, wide margin 0.546 ns,
  stress 1.787 V; the model bench at ss locks its cold start in 12.4 us (signoff sim of e9ef1ee with
  this cell). Figures at tt and ff: the pfd and model benches of the whole run.
