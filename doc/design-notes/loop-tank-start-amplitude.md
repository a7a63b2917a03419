# Loop bench: the tank decks started at full tail current

## What failed
stress_loop at ff read 2.157 V on the VCO's peak-detector follower XMFP (gate to bulk) 3 ns into an
open-loop run of the loop bench (`signoff sim` of c2dfd3a), against 1.98 V. The run's frequency also
moved while it was measured: the open run at band 13 and 0.9744 V of commit f5615a8 at ff ran at
3.91211 GHz from 30 to 50 ns and at 3.92055 GHz from 50 to 70 ns, where the lock search reads it.

## Cause
The loop bench's tank decks (the open-loop runs and the check run) started from the DC operating point.
There the amplitude loop's tail runs at full current (tail gate at its DC level, peak detector at 0.745 V
at ff against 1.073 V settled), so the tank's differential swing reached 1.80 V before the loop pulled
it back, and its frequency followed the amplitude loop for the first 60-80 ns. The sspd bench's tank
decks already hold the amplitude loop at its settled state while the tank grows (design note on the sspd
bench's amplitude start); the loop bench's did not.

## Fix
The open-loop runs and the check run hold the tail gate and the peak detector at the sspd bench's settled
state for the corner (benches.sspd SAMPLE_STATE, from its nominal lock point) until its HOLD_UNTIL (6 ns),
while the tank grows from its kick, and then let go.

The same open-loop deck (band 13, 0.9744 V, ff, commit f5615a8) run by hand with the hold, against the
bench's own run without it:

| Start | Peak swing before 20 ns | f, 30-50 ns | f, 50-70 ns | Worst stress |
|---|---|---|---|---|
| DC operating point | 1.803 V | 3.91211 GHz | 3.92055 GHz | 2.157 V, xvco XMFP, gate to bulk, 3.0 ns |
| amplitude loop held | 1.059 V | 3.91972 GHz | 3.91893 GHz | 1.996 V, ks_pulser's XSB, gate to source, 50.6 ns |

The follower's stress is gone. The worst device is then the pulser's sampling path (XSB), the device and
figure of the vco bench's open stress row at ff (design note on the pulser's kit-cell kicks), which is not
the loop bench's to change; the settling run of f5615a8 at ff reads the same 1.996 V there.

In the whole bench with the hold (`signoff sim` of 740285d, schematic): stress_v 1.997 V at ff and 1.904 V
at tt, both on ks_pulser's XSB (at ff in the settling run, which has no VCO on transistors), against
2.157 V and 1.940 V (the VCO's followers) before. The lock VTUNE moved from 0.6246 to 0.6320 V at tt and
from 0.9744 to 0.9848 V at ff, and the check run's phase error at ff now stays at 48.4-49.5 ps over its ten
cycles (check_error_change_ps +1.1, against -17.2 from the DC start, where the VCO's frequency still moved
with its amplitude loop); at tt it still grows by 24 ps (-23.9 against -26.3). stress_loop stays open at
ff on the pulser, which is not the loop bench's to change.
At ss (740285d) the lock VTUNE moved from 0.6965 to 0.6252 V, and the check run's ten transistor cycles
now each hold 32 VCO cycles (check_slips 0 against 1 in the whole run of aadf21d), its error moving
-11.9 ps over them against -44.2 ps from the DC start: loop_check_count is met at ss.
