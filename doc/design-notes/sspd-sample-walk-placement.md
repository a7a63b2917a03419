# SSPD bench: a sample's walk cannot be placed from the nominal lock run

## What failed
A mismatch sample runs a lock run (50 ns of tank) and the walk (133 ns): 283-300 s of ngspice at ss and
ff (design note "SSPD bench: a mismatch sample took 15-18 minutes") and 7.2-7.7 minutes at a load
average of 6 on 8 cores (hand runs of the sample path of commit c05d793 with the
sign-off tool's sample header, tt seeds 1-3: 460, 462 and about 430 s wall; lock run 111-135 s, walk
311-318 s). The plan was to drop the lock run and set the walk's reference period and placement from the
nominal run's lock run (its frequency, a tank crossing and the reference buffer's delay, entered in a
table that the nominal run checks), since the walk reads each cycle's phase error from its own tank.
The zero then falls outside the walk for two of three samples.

## Cause
At the table point (band 8, 0.8887 V) the samples' tanks do not run at the nominal frequency
(3.919874 GHz), read from the lock runs above over the same reference period:

| tt sample | Frequency | Offset | Tank crossing moved | Static error (old path) |
|---|---|---|---|---|
| seed 1 | 3.920567 GHz | +0.69 MHz | -8.8 ps | +27.16 ps |
| seed 2 | 3.925492 GHz | +5.62 MHz | -48.3 ps | -5.59 ps |
| seed 3 | 3.922994 GHz | +3.12 MHz | -22.2 ps | +18.60 ps |

An offset df moves the walk's pace by N df / f^2 = 2.08 ps a cycle per MHz, and its first counted
error by about 10.7 ps per MHz (the phase gathered from the kick at 0.5 ns to the first counted edge
at 42 ns). The walk's own pace is 4.6 to 9.7 ps a cycle over its 11 cycles (the same in all three
samples and the nominal run). Placed from the nominal table, seed 2 would start near -72 ps and walk
back by 2-7 ps a cycle, and seed 3 would start near -46 ps and move -2 to +3 ps a cycle: neither
reaches its zero. A miss costs a second walk from the first walk's own tank (tried in commit
40d6f6f): two walks are 266 ns of tank against the 183 ns of a lock run and a walk, so on these three
seeds the samples would take longer than before.

Two shorter cuts were looked at and not taken:
- Fewer settled cycles: the held amplitude start is not settled at ss by then. Frequency of each
  reference period after the 6 ns hold, in the nominal lock runs of the signoff run of aadf21d: tt
  3.91515, 3.91773, 3.92014, 3.92031, 3.91987 GHz; ss 3.91927, 3.91589, 3.91752, 3.91926, 3.92009 GHz
  (still moving 0.8 MHz from the fourth period to the fifth); ff 3.91467, 3.91956, 3.92037, 3.92009,
  3.91960 GHz.
- Fewer counted cycles for a sample (9 of 11; only the static error is read): 9 % less tank, but at
  ss the first 9 cycles reach only +14.5 ps (nominal walk of aadf21d), so a sample whose zero lies
  between +14.5 and +27 ps would fail instead of giving its figure.

## Fix
Not fixed: a sample keeps its lock run, and its walk is placed from the sample's own tank. A sample
stays at about 5 minutes alone, against the 3 minutes asked. Its amplitude state now comes from the
nominal run's one settle run at the table point, and its tank decks from the DC start at the preset
VTUNE with mismatch off (design note on the settle run's DC start). Static errors of the final sample
path (commit 62738df; hand runs with the sign-off tool's sample headers, each beside one other run,
load average about 6 on 8 cores) against the sample path of c05d793:

| Sample | c05d793 | 62738df | Wall (lock run, walk) |
|---|---|---|---|
| tt seed 1 | +27.159 ps | +27.147 ps | 455 s (138, 302) |
| tt seed 2 | -5.590 ps | -5.573 ps | 400 s (102, 287) |
| tt seed 3 | +18.603 ps | +18.605 ps | 379 s (97, 272) |
| ss seed 1 | no figure: zero beyond the walk | the same; each cycle within 0.05 ps and 0.01 fC | 330 s |
| ff seed 1 | no figure: DC start past 5 minutes | +7.040 ps | 505 s (154, 329) |

The ss sample is in the design note on the ss sample's walk, the ff one in the note on the settle
run's DC start. What would remove the lock run is a way
to read the sample's own frequency inside the walk deck itself; none was found that stays a plain
deck with the reference as a fixed source.
