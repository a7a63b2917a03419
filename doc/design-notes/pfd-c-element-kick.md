# PFD: kicks on floating dynamic nodes

Three nodes of ks_pfd float for part of the cycle and were kicked past the rails by edges coupled
through gate capacitance.

- B nodes of the flops: while B floats high, the channel of the on device in the L0 gate's B
  stack rises with L0 and pulled BU to 2.17 V at ff. The B stack only holds L0 low in reset, so
  it is now 0.5 um wide, and each B node has a 0.7 um keeper to VDD gated by its own Q.
- The zone-select complement DZB was kicked below ground by the tri-state enables (1.99 V at
  tt). Its inverter is now 2/1 um.
- The C-element nodes ZU and ZD float high while only the keeper holds them, and LD rising
  before the reset device takes over pushed ZD to 2.07 V at tt. They now carry a 3 x 3 um MIM
  and a 1 um keeper PMOS.

The worst PFD device is now 1.96 V at tt and 2.05 V at ff (ZD against its complement inverter).
Putting the LD device of the stack on the rail side brings ff to 2.02 V, but the stack is then
not precharged when LD arrives and the narrow zone grows from 130 to 150 ps at tt, so we kept the
error device on the rail side. A 4 x 4 um MIM on ZD gave 2.01 V at ff and a narrow zone over
160 ps. The ff figure stays open.

## Later: the kick at the end of a passed pulse (ff)
With REFCK from ks_refbuf and DIVCK through kit inverters sized as the divider's output stage,
the pfd bench read 2.06 V at ff. After the flop and reset fixes (see the note on the flop
nodes) the worst PFD nodes are ZU and ZD at the end of a passed pulse: the C-element's PMOS pair
(8 um each) turns off while ZU or ZD is high and held only by its keeper, and its channel charge
goes into the node. Attempts, each at ff in short runs of PFD and pump unless named:
- Error gates' pull-ups 2 -> 0.5 um, so EUB and EDB rise slowly: narrow-zone pulses 2.047 ->
  1.971 V. Kept. The error lasts longer, so the wide zone shrank (see the note on the wide zone).
- Keeper NMOS 1 -> 0.5 um long: the ZDB overshoot that its gate coupled (1.982 V) went away; the
  narrow zone at ss did not move. Kept.
- ZU and ZD MIM 3 x 3 -> 3.5 x 3.5 um: 1.967 V at ff, but the narrow zone at ss passed 0.2 ns
  (no up pulse at 176 ps). Not kept.
- LD's rising edge slowed (wide tap and narrow tap pull-ups halved): no change in the kick (2.042
  V) and passed pulses 100-160 ps longer. Not kept.
- Swapping the stack (LD device on the rail side) moves the kick onto the stack node, but the
  earlier run of that order made the narrow zone 20 ps longer at tt, which the ss row cannot take.
The wide-zone pulses' end still reads 2.020 V at ff in the pfd bench (ZD against its complement
inverter, XD7); tt and ss hold (datasheet rows of the pfd bench). This stays open at ff.

## Fixed: the keeper holds ZU and ZD (ff)
At the end of a passed pulse the error device has already turned off, ZD is held high by its
keeper alone, and LD rises. The 8 um LD device of the stack is in strong inversion until then,
so its gate charge goes into ZD and ZD1 while the 3 um reset device is only starting to conduct:
ZD reached 2.02 V at ff and ZD1 2.12 V (ZD1 is no device's gate). The cause is the weak hold,
not LD's edge (slowing LD changed nothing, above), so the keeper's pull-up is now sized to hold
ZD at VDD. It conducts only while ZD is high and so only helps ZD rise; the reset device still
wins, and passed pulses end 30-60 ps later. Attempts, each with short decks of the PFD and pump
(PFD devices only, ff stress and the narrow zone's negative edge at ss, where the row is 0.198 ns):
- Keeper pull-up 1 -> 3 um: ZD 1.979 V at ff; the narrow edge at ss did not move. The next node
  was QUB at 1.982 V, kicked by QU's rise through its complement's gate.
- Complements of QU and QD halved (1/0.5 um): QUB fixed, but passed pulses near the narrow edge
  at ss were 45 ps shorter, so the narrow zone grew. Not kept.
- Keeper pull-up 4 um and a 1.5 x 1.5 um MIM on QUB and QDB: PFD devices at most 1.971 V at ff,
  but the negative narrow edge at ss moved from 195 to 197 ps. The pfd bench at ss then read
  0.202 ns (signoff sim of 8737b64, 5 minutes), over the 0.2 ns row.
- The same with the ZU and ZD MIMs 3 -> 2.5 um, which the keeper now makes safe: negative edge
  at ss under 192 ps, PFD devices at most 1.971 V at ff. Kept. With 2 x 2 um MIMs the ff figure
  was 1.976 V (ZDB kicked), so 2.5 um stays.

The pfd bench on 0d9bf96 (signoff sim, schematic; 6.5-8 minutes a corner with one or two other
ngspice runs on the machine): narrow zone 0.151, 0.193 and 0.118 ns at tt (a544799, same
circuits), ss and ff; wide margin 0.294, 0.546 and 0.131 ns; held pulses 0; off current at most
0.19 nA. The PFD's own devices are at most 1.878, 1.781 and 1.973 V. The row's figure, 1.898,
1.792 and 1.993 V, is now ks_cp's extra tail enable XM27 at FLLEN's rising edge with VCTRL at
1.35 V, where the buffer tail nodes TP and PTE rise to 1.99 V at ff as the source gate pass opens;
that is a pump fix. The wide-delay fault (tests/faults/pfd_wide_delay_short.patch) is still caught
at ff: wide margin -0.147 ns.
