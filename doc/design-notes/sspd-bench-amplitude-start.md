# SSPD bench: tank decks measured the VCO before its amplitude loop settled

## What failed
At tt the closed sub-sampling loop found no carrier at 3.920 GHz, and at ss and ff the phase walk
never crossed zero charge (sspd bench, `signoff sim` of b926771 at tt, ss and ff; at ff the operating
point no longer stalls and the bench reaches its walk in about 12 minutes).

## Cause
Every tank deck starts from a DC operating point, where the VCO's peak detector sees no swing and its
OTA drives the tail gate (2.5 pF) to full current. The tank then starts at 1.3-1.6 V differential peak
and the amplitude loop brings it to its held 0.87-0.92 V over 60-80 ns, and the frequency moves with
the amplitude (read from the tank's zero crossings, 4 ns windows):

| Deck (b926771) | Start | Settled | Frequency, start to settled |
|---|---|---|---|
| tt, closed loop, band 6, VTUNE 1.005 V | 1.61 V | 0.92 V at 70 ns | 3.919 to 4.035 GHz |
| ss, walk, band 3, VTUNE 1.007 V | 1.36 V | 0.87 V at 80 ns | 3.915 to 3.984 GHz |
| ff, walk, band 8, VTUNE 0.790 V | 1.83 V | 1.00 V at 60 ns | 3.921 to 4.081 GHz |

The lean runs that choose the lock point measure the frequency 9-25 ns after the start, so the lock
point was 65-160 MHz away from where the settled VCO runs. In the walk the VCO then drifted by 10-37
ps a reference cycle (not the reference's 4 ps pace) and wrapped within five cycles; in the closed loop
(filter held at its start, checked) the VCO ran off by over 100 MHz, far beyond what the sub-sampling
loop can pull.

## Fix
Attempts, each in the sspd bench:
- Carrying the amplitude loop's state (tail gate, detector hold) from the end of each tank deck to the
  start of the next, held only in the operating point (commit b401a2f): every short deck ended
  unsettled, so the state drifted with it; at tt and ss the walk still moved 25-28 ps a cycle the
  wrong way (the tank at 1.0-1.13 V at the start of each deck against 0.87-0.92 V settled).
- Holding the state for the first 6 ns while the tank grows from its kick, in the ss lock deck: the
  tank stays at 0.94 V and moves 7 MHz over 50 ns, because the held state came from a short deck. A
  kick four times as large made no difference after 4 ns.

Now (commit 3d0e627 and after): a settle deck of 120 ns (10 ps step) on the open tank, at the first band
of the search and the preset VTUNE, and a second one at the lock band and the VTUNE the search predicts;
each checks that the tail gate moves less than 2 mV over its last 10 ns. Every other tank deck holds the
two state nodes at the last settle deck's end for its first 6 ns and then lets them go, before the first
counted reference edge. A settle deck starts as a power-up does, with the tail gate at VDD (its 2.5 pF
to VDD holds it there as the supply rises), not from the DC operating point, which no power-up reaches:
at tt in band 6 the tank then peaks at 1.21 V instead of 1.61 V. Holding the tail gate at VDD in the
settle deck's operating point (commit 3d0e627) left the decks after it without a DC start guess, and at
ff the first search deck ran past its 6-minute time-out (commit b07a148); since commit 1159103 the settle
deck keeps the plain DC operating point and takes the tail gate to VDD over its first nanosecond.
Lock runs, walks and the closed loop leave out their first four reference cycles: after the 6 ns hold
the peak detector's coupling still moves, the tank rises to about 1.01 V and the VCO moves by about
5 MHz over 30-40 ns (tt walk of commit 3d0e627, which drifted 3-8 ps a cycle the wrong way and never
crossed zero; with the four cycles left out, commit b07a148, it crossed at 5.4 ps). The walk is paced by the reference
alone (4 ps a cycle from -24 ps). The closed loop's filter is held at the lock VTUNE in the operating
point instead of by `.ic`, and its start is checked.

The loop and model benches start their tank decks from the DC operating point in the same way.

At ff the run of commit 1159103 then moved the search from band 9 to band 13 (the settled tank runs
about 160 MHz faster than the unsettled one), and the band-13 search deck, started from band 9's DC
solution, ran past its 6-minute time-out in its operating point; since commit f6fe5ff each band gets its
own DC start (a Gear operating-point deck, kettle.sim.dc_start). No ff run of f6fe5ff had finished when
this was written.

One tt mismatch sample (sample 1, code of commit 1159103) crossed zero in its walk: static error
-7.64 ps, K_ss 2.57 uA/rad, 17.9 minutes of ngspice on a loaded machine (against about 3 allowed).
