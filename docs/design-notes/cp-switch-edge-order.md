# Charge pump: down pulses lost charge at both edges

Driven by the PFD, a 1 ns down pulse at tt and VCTRL = 0.85 V delivered 464 fC against 494 fC
for an up pulse. The PFD's complement leads its true output by one inverter. On the up side this
moves the dummy switch before the output switch at both edges, but on the down side the output
switch moved first. The down source then shared its current with the dummy node at the start and
drew its own drain node down at the end, and both losses came out of VCTRL. Slow two-stage switch
drives (nand2_2, nor2_2) and the Cgd kick on the sink's gate line added to it.

We take DNB one inverter after DN in ks_pfd, drive every switch gate from a single x4 gate, and
hold both source gates with 3.5 pF. The down pulse now delivers 500 fC against 495 fC for an up
pulse at tt. At the ends of the range at ss, 1.71 V, up and down still differ by up to 19 %
(up short at 1.35 V, down short at 0.35 V), because the switch that nears its rail turns on late
and the dummy node trails VCTRL by up to 75 mV there.
