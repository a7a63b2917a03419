# Loop start: the PFD powered up with UP asserted

## Cause
In the first closed run, VTUNE ran from its preset 0.86 V to 1.75 V within 20 ns, before the first
reference edge. The PFD's edge-set flops had no reset input; at the operating point REFCK sits
high and DIVCK is held low by the divider reset, and the flops settled with QU set. With FLLEN high
from the start, the FLL pump sourced 0.5 mA until the first DIVCK edge, and the loop then spent
most of the run slipping cycles and fighting the dead zone. The loop bench worked round it by
raising FLLEN half a reference cycle after the first REFCK and DIVCK edges.

## Fix
ks_pfd has a RST port (REFCK DIVCK DZSEL RST UP UPB DN DNB VDD VSS), and ks_pll ties it to
DIVRST. RST joins the reset delay's second stage as a NOR input, so while the dividers are held
both flops are cleared and stay cleared whatever REFCK does; the first REFCK or DIVCK edge after
release sets its flop from a known state.

## Run that shows it
`signoff sim signoff/kettle.toml pfd --corner C --samples 0`: every run of the bench holds DIVRST
high across two reference edges and prints `held_pulses` (UP or DN pulses while held): 0 at tt, ss
and ff. With RST held and FLLEN low, the pump's DC current into VCTRL is at most 0.19 nA (ss,
`cp_off_na`); the charge into VCTRL in the cycle in which FLLEN rises without an error is 2-4 fC
(`fllen_on_fc`), which moves the 80 pF filter by well under 0.1 mV.

## The ff loop's frequency step at start
The ff loop stepped its phase error by about +60 ps a cycle from the first cycle (VCO about
29 MHz from the lean run, VTUNE 0.52 V in band 9). A block run of PFD and pump at ff reproduced
that start with VCTRL held at 0.52 V: DIVRST released, FLLEN rising half a cycle after the first
edges as the loop bench does, wide zone, and the error stepping -89, -25, +35 ... +339 ps. The PFD
gave no pulse in any of those cycles, the charge into VCTRL was 4 fC over the eight cycles (at
most 1.3 fC a cycle, in the cycle of the FLLEN edge) and under 0.001 fC while held. On about 80 pF of
filter that is 0.05 mV, against the roughly 0.2 V (about 18 pC) that 29 MHz needs at a Kvco near
130 MHz/V (the first transistor loop's, at tt).
Neither the PFD's start state nor the FLL pump switching on moves VCTRL by a measurable amount;
the step comes from elsewhere in the closed deck.
