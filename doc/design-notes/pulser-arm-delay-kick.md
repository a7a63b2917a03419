# Pulser: the pump's arming delay kicked past the rails

## What failed
The first arming chain (SMP delayed to ARM) was four minimum inverters with L = 0.5 um. In the
pulser deck at tt its first output A1 went to 2.14 V and -0.28 V on each SMP edge, and ARM came
550 ps after SMP instead of about 100 ps.

## Cause
A long-channel minimum device has a large gate-drain capacitance for its drive. SMP's 45 ps edge
coupled through it into A1, which only one small gate loads, and the four long stages were each
about 140 ps.

## Fix
Short-channel inverters (0.84/0.42 um, the third 1.5/0.75, the last 2/1 for a sharp ARM edge into
six gates). ARM now comes 142 ps after SMP at tt (180 ss, 110 ff) and no ARM-chain device is
among the worst stress figures at tt or ss (1.94 V at tt; at ff XA2N reads 2.03 V, see
pulser-ff-gate-stress.md).
