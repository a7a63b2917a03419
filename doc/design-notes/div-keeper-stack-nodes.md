# Divide-by-16: floating nodes in the clocked keepers

## Cause
Each latch of the toggle stages held its node through a clocked keeper, a two-high stack with the
clock device on the latch side. While the clock device was off, the node between the two devices
floated and the clock and data edges drove it 0.3 V above VDD and 0.25 V below ground at ff. The
keeper devices then saw up to 2.02 V, and the latch nodes themselves overshot by 120 to 160 mV.
Unclocked weak keepers remove the floating node but fight the input gate, and the first stage
stopped toggling at tt.

## Fix
- The master holds through a feedback inverter and a feedback transmission gate, so every node is
  driven at all times.
- The slave holds through a feedback gate from QB, which equals S while the slave is closed. It
  needs no inverter of its own, which brings the cell from 96 to 88 MOS.
- The input gates of stages 2 to 4 are 0.5 um to inject less charge into the latch nodes. Stage 1
  is 1.3 times wider to keep 2.15 GHz at ss on the lower supply.

The worst device is now x2i2 at 1.952 V at ff, at the first edge after reset (1.861 V at tt).
