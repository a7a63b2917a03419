# Charge pump: up and down currents part at the ends of the range

With the lean switch drive, the pump delivers 511 uA up and 508 uA down at VCTRL = 0.85 V and tt
(1 ns pulses, current taken as charge over the PFD's output width). At the ends of the range the
two part: at 0.35 V the down current falls to 460 uA (-11 %), and at 1.35 V the up current falls
to 472 uA at tt and 459 uA at ss (-9 % and -12 %). The switch that nears its rail turns on late and
its source drain node has to fall or rise through the larger drop before the current reaches
VCTRL.

This is open. The FLL only acts near the middle of the range once the band search has picked the
nearer band, and the model takes the measured currents at each level.
