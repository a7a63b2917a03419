# Divide-by-16: clocked-inverter latches tried and dropped

## Cause
To cut the overshoot on the transmission-gate latch nodes (2.06 V at ff), the master and slave
inputs were changed to clocked inverters with their clock devices on the rails. The stack's middle
nodes then floated while the data switched and shared their charge into the latch nodes when the
clock opened, which raised the worst figure to 2.15 V at ff.

## Fix
The transmission-gate master-slave stage was kept. Its keepers are now feedback gates with no
floating node, and the stage runs from the local divider supply.
