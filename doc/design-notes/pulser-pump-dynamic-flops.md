# Pulser: dynamic flops for the pump window

## What failed
The window is two flops clocked by CK2 (PUMP = first and not second). Three flop styles were run
in the pulser deck before the one kept:
- TSPC, as in ks_div2: the output node held high dipped to 1.0 V at each clock rise with D low
  (the known TSPC glitch), which lands on the window's start; its devices reached 2.09 V at tt.
- C2MOS, clock devices next to the held nodes: clock feedthrough took the master node to
  2.05 V at tt; worst device 2.30 V at tt.
- C2MOS, clock devices on the rails: the master's output, switching while the slave is shut,
  kicked the floating slave node through its data devices to 2.16 V at tt (2.27 V worst device).
  2 x 2 um MIMs on all held nodes gave 1.99 V at tt but 2.13 V at ff and a window 17 % short.
  Without MIMs the window held within -2.8/+2.0 % at tt over 16 phases, but at ss one phase gave a 320 ps
  runt: with ARM arriving at the clock edge the master node rests part-way and nothing restores it.
- A six-NAND static edge-triggered flop: its clocked NAND3 outputs were kicked to 2.08 V at tt
  with the clock next to the output; with the clock at the foot of the stacks the worst device
  was still 2.12 V at tt, PUMP glitched to 1.54 V between windows at ff and the window ranged
  -14 to +9 % at tt.

## Cause
Dynamic nodes have no drive while they hold, so any coupled edge moves them, and a dynamic latch
has no gain to resolve an input caught mid-swing. With VDD 1.89 V at ff there is 90 mV of margin.

## Fix
Static master-slave flops: transmission gates, and keepers made of an inverter that always drives
its own node joined to the latch node by a pass gate (a clocked-inverter keeper left floating stack
nodes that reached 2.12 V and -0.25 V at ff). Both latches regenerate; a late ARM then cost at most 4 % of the window at ss (473 ps at the worst
of 16 phases against 493 ps elsewhere). Once the window logic moved onto its clamped local supply,
one phase cost 10.9 % at ff, and a synchronising flop ahead of the first one now takes the late
ARM (the note on the pulser's gate stress at ff).
