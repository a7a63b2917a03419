# Noise estimate: the nodes held for the tail gate's .noise

## What failed
The VCO's tail bias source, nearly all of the jitter, moved with the nodes that the noise bench held
for its .noise at rest: 1.24 ps at tt with the detector output, one detector gate and the replica
held, 0.18 ps with the amplifier's mirror node held as well (design note "Noise estimate: the VCO's
amplitude loop").

## Cause
At rest the tank does not swing, so the peak detector's output sits about 0.3 V below its running
mean and the amplifier of the amplitude loop is driven to a rail. The bench brought the loop back to
its running operating point by holding, one at a time, the node that brought the others nearest their
running means. Every held node loses its own noise, and the mirror node held also cuts half of the
amplifier's gain from its inputs to the tail gate, so the estimate was whatever the chosen set left.

## Fix
Only the tail gate is held, at its running mean. It is the Norton node of the method: the current
into the held gate is every device's noise in the amplitude loop and its bias, and the closed-loop
response from a charge kick on the gate (against the unkicked run) carries it to frequency. The rest
deck reaches the running operating point through a cycle-averaged model of the peak detector: the
two followers' gates sit above their own nodes by a noiseless controlled source, and a DC sweep of
that offset finds where the detector's output at rest equals its running mean. For a follower in
weak inversion the cycle mean of its conductance at the hold node is that of the same mean current
held steady, so the lifted follower stands for the running one in .noise. The lifted cell is built
from ks_vco by the bench (`kettle.noise.rest_vco`), and ks_vco itself is unchanged.

With that offset (0.342 V at tt, 0.304 V at ss, 0.377 V at ff) every node of the loop sits within
12 mV of its running mean, against 30 mV allowed (noise bench, `signoff sim benches/noise.toml
noise --corner C --samples 0`, schematic).

## The held-node check
The noise bench holds each node that the former bench held, one at a time, beside the gate, and
prints the jitter again. The change is the loop's own noise at that node, no longer a move of the
operating point, so it is the share that a held set would drop:

| Also held | tt | ss | ff |
|---|---|---|---|
| detector output (vpk) | -20.4 % | -18.2 % | -21.9 % |
| detector gate (detp) | -4.9 % | -3.5 % | -5.8 % |
| replica (vrep) | -10.5 % | -11.7 % | -9.6 % |
| mirror node (ota_d1) | -16.7 % | -22.5 % | -10.5 % |

Before the fix the same kind of change was -85 %. The check still misses its 10 %, because the
amplitude loop's noise is 96-98 % of the jitter (0.545, 0.798 and 0.536 ps at tt, ss and ff), and
any node on which a part of that noise enters moves the figure by that part. The check passes only
when the loop's noise leaves 10 kHz-30 MHz in lock (design note "VCO: the amplitude loop's noise in
lock").

## Also seen
At ff, -40 C, the first offset sweep (241 points of 5 mV) ran past the bench's 15 minutes, because
each point of the whole deck needed gmin stepping (about 3 s). The sweep now takes 17 points of
50 mV, over which the detector's output is linear within 0.1 mV (0.87 V/V at ff); it takes about
50 s at ff.
