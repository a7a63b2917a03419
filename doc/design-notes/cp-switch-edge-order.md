# Charge pump: down pulses lost charge at both edges

Driven by the PFD, a 1 ns down pulse at tt and VCTRL = 0.85 V first delivered 464 fC against
494 fC for an up pulse. On the down side the output switch moved before its dummy switch, so the
down source shared its current with the dummy node at the start and drew its own drain node down
at the end, and both losses came out of VCTRL.

Each dummy switch now takes its PFD output directly (UP for the up dummy, DNB for the down dummy)
and each output switch takes the same signal one gate later, through the FLLEN gate (a NAND for
up, a NOR for down). The dummy therefore moves first at both edges on both sides, whatever the
order of the PFD's outputs, and the pump no longer needs UPB or DN. The four x4 kit gates became
two written-out gates, which took the pump from 96 to 38 MOS.
