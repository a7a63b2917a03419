# SSPD sampler: the boosted n-well's junction flattened the boost

## Cause
The three pmos on the boost capacitor's top plate (XMTOP, XMTOPR, XMCH) sit in an n-well tied to the
top plate, outside the deep n-well. That well's junction to the substrate was not in the netlist.
With it added (pd2nw, 4 x 5 um, about 12 fF with its sidewall), the top plate carries more capacitance
to ground, the boost falls as the input rises, and the on-resistance over the swing seen in the walk
(0.15-1.37 V) went from 950 to 1574 ohm: `ron_spread_pct` 65.6 at tt (sspd bench at tt,
schematic, commit b6cfb8d).

## Fix
The boost capacitor is 7 x 7 um (about 100 fF, from 50 fF). In the bench's Ron deck at tt the spread
is then 16.8 % (756-877 ohm); without the diode it had been 24.5 % with the 50 fF capacitor, so the
earlier 10.8 % rested on the missing well. A 3.5 x 3.5 um well would give 14.4 %.
