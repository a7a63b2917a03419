# Loop bench: the check run starts 9.5 ps short of its preset at ff, band 11

## What failed
With the loop at the cold start's band (ff band 11 at 0.645 V, about 150-180 MHz/V), the check run (ten
reference cycles of the whole PLL on transistors) started at 40.5 ps against the 45-55 ps of
loop_check_preset_error (`signoff sim` loop at ff, build/lock/loop_ff_first, working tree of 2b19328 with
the lock-point change, cells as committed). At band 13 (Kvco 54-67 MHz/V) it started at 48.6 ps (whole
run of af08369). The count, the silent PFD and the correction held (0, 0, +1); ss started at 49.3 ps
(build/lock/loop_ss) and tt at 49.3 ps (build/lock/loop_tt, with the pump helper's uncommitted ks_sscp).

## Cause
The check run's reference is placed from the open-loop run at the lock VTUNE, which has neither pump.
Rerunning the check deck with the filter and tank saved (build/lock/probe_check_ff) against the open-loop
run at the same VTUNE: the check deck's tank runs ahead from the start, -0.5 ps at 10 ns, -4.0 at 30 ns,
-8.9 ps at the first counted edge (50 ns), about 0.7 MHz fast; its VCTRL sits 5 mV above the open-loop
run's from 20 ns on (0.651 against 0.646 V), an idle current of about 1.8 uA through R (2.8 kOhm at ff)
from the pumps, which the open-loop deck leaves out. 5 mV at 150-180 MHz/V is the 0.7-0.9 MHz; at band
13's 54-67 MHz/V it was a third of that.

## Attempt not kept
The filter's three nodes held at the lock VTUNE until the reference starts (42 ns), so that no pump
current reaches it before the first edge: the check then started at 102.3 ps at ff (build/lock/loop_ff_hold)
and 76.0 ps at tt (build/lock/loop_tt_hold). Held, VTUNE loses the shift that the tank's ripple gives it
through the varactors in the open-loop run, and the tank runs 2-4 MHz slow (the same effect as in the
design note on the loop bench's time, where a held VTUNE ran 3-9 MHz slower). Reverted.

## Fix (not made)
The open-loop runs that place the reference should carry the pumps' idle current: the lean PLL with the
SSPD pump and the FLL pump present and idle (SSEN and FLLEN high, no reference edges before the first
counted one), or the check deck placed from its own tank over its first 42 ns. Either changes the lock
search's runs and needs a run at every corner; not done in this change. loop_check_preset_error stays
missed at ff with 40.5 ps.
