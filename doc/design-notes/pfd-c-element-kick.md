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
