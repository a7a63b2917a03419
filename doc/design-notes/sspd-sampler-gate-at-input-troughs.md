# SSPD sampler: switch gate stress at the input's troughs

## Cause
The worst |Vgd| on the samplers' switch XMSW in the sspd bench's 120 ns settle run (2.068 V at ff,
1.985 V at tt) is not at switch-on. It falls 0.7-3 ns into the track, at IN's troughs, and grows
with the tank's swing: 2.02-2.07 V at ff while the tank overshoots at start-up (IN 0.87-0.93 V peak
to peak, 25-31 ns), 1.92-1.95 V at ff once it settles (0.70-0.74 V).
The follower XMSF drives the plate, and only its tail (120 uA) pulls the plate down. It drives
about 40 fF (plate, the boost capacitor's series path to the top plate, wells). On IN's falls it
slewed at about 3 V/ns, against the 10-11 V/ns of a 0.45 V amplitude at 3.92 GHz. At ff the
follower's output swung 0.35 V and the gate 0.29 V for 0.87 V at IN. The gate sat near IN's mean
plus the boost, so at IN's trough Vgd was the boost plus most of the amplitude. The held node
follows IN through the switch, so gate to drain and gate to source both see it.

## What was tried
- Tail 4x with the native at 2x (w=10): 1.85 V at ff, but the native's larger drop lowered the
  boost over IN: ron deck at tt 473 ohm and 16.6 % spread (423 ohm, 10.8 % before), and the
  pedestal moved by 4-6 mV.
- A 30 fF capacitor from IN to the follower's output, no extra current: 1.89 V at ff. It loads the
  tank through the 100 fF coupling capacitor: IN's swing fell from 0.87 to 0.76 V peak to peak at
  the same instant, a change in the phase detector's gain and the tank's capacitance. Not kept.

## Fix
Tail 4x (480 uA, XMT w=48, 24x the pump's diode) so the follower slews with IN, and the native 4x
(w=20) so its drop, the boost over IN and the on-resistance stay close to before (ron deck at tt
with this change alone: 425 ohm, 10.9 %). With the cell as delivered (this fix and the start-up
junction fix), the worst |Vgd| on XMSW in the settle runs is 1.871 V at ff and 1.836 V at tt.
Cost: sspd_bootsw_tb.sp (switch, dummy and the bench's clock inverters) draws 1244 uA from VDD at
tt over the last reference period, against 460 uA before, so about 0.39 mA a sampler, 1.6 mA and
2.8 mW for the SSPD's four. The loop bench's power_mw (14.9 mW of 36 mW) was not rerun.

Runs: copies of the sspd bench's 120 ns settle decks at tt and ff (whole run of ccea269) and of
benches/blocks/sspd_bootsw_tb.sp and sspd_ron_tb.sp at tt, ss and ff (schematic), made in a work folder
and not kept in the repository.
