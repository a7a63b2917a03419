# SSPD bench: tank decks measured the VCO before its amplitude loop settled

## What failed
At tt the closed sub-sampling loop found no carrier at 3.920 GHz, and at ss the phase walk never
crossed zero charge (sspd bench, `signoff sim` of b926771 at tt and ss).

## Cause
Every tank deck starts from a DC operating point, where the VCO's peak detector sees no swing and its
OTA drives the tail gate (2.5 pF) to full current. The tank then starts at 1.3-1.6 V differential peak
and the amplitude loop brings it to its held 0.87-0.92 V over 60-80 ns, and the frequency moves with
the amplitude (read from the tank's zero crossings, 4 ns windows):

| Deck (b926771) | Start | Settled | Frequency, start to settled |
|---|---|---|---|
| tt, closed loop, band 6, VTUNE 1.005 V | 1.61 V | 0.92 V at 70 ns | 3.919 to 4.035 GHz |
| ss, walk, band 3, VTUNE 1.007 V | 1.36 V | 0.87 V at 80 ns | 3.915 to 3.984 GHz |

The lean runs that choose the lock point measure the frequency 9-25 ns after the start, so the lock
point was 65-115 MHz away from where the settled VCO runs. In the walk the VCO then drifted by 10-37
ps a reference cycle (not the reference's 4 ps pace) and wrapped within five cycles; in the closed loop
(filter held at its start, checked) the VCO ran off by over 100 MHz, far beyond what the sub-sampling
loop can pull.

## Fix
The bench (benches/sspd.py) first runs a 100 ns settle deck on the open tank (first band of the search,
VTUNE at the preset, 10 ps step) and checks that the tail gate moves less than 2 mV over its last 10 ns.
Each later tank deck holds the amplitude loop's two state nodes (tail gate, detector hold) at the values
the previous deck ended with while ngspice solves its operating point, and lets them go at the first time
step. The walk is now paced by the reference alone (4 ps a cycle from -24 ps). The closed loop's filter
is held the same way instead of by `.ic`, and its start is checked.

The VCO itself starts at 1.3-1.6 V when it is switched on; that start-up amplitude is a condition the
sampler sees at every power-up and is kept in the bench's stress figures (the settle deck).
