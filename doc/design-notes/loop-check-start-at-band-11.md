# Loop bench: the check run starts 9.5 ps short of its preset at ff, band 11

## What failed
With the loop at the cold start's band (ff band 11 at 0.645 V, about 150-180 MHz/V), the check run (ten
reference cycles of the whole PLL on transistors) started at 40.5 ps against the 45-55 ps of
loop_check_preset_error (`signoff sim` loop at ff, build/lock/loop_ff_first, working tree of 2b19328 with
the lock-point change and the pump helper's uncommitted ks_sscp). At band 13 (Kvco 54-67 MHz/V) it started
at 48.6 ps (whole run of af08369). The count, the silent PFD and the correction held (0, 0, +1); ss started
at 49.3 ps (build/lock/loop_ss) and tt at 49.3 ps (build/lock/loop_tt).

## Cause
The pump window of the SSPD held open from the check deck's operating point until the first REFCK fall.
The reference rests at its mean until 42 ns (REFCK high, ARM high) and DIVRST holds the divide-by-2 until
49 ns, so CK2 never clocks the pulser's flops before then; the operating point of the closed deck chose
flop A's QA high and flop B's NQB high at ff, so PUMP (QA and NQB) stayed high from 0 to 47.1 ns, when the
REFCK fall cleared QA. At tt and ss the operating point chose QA low, and the window was shut.

Measured at ff (build/check/probe_idle; the four pump cases on the cells of build/lock/loop_ff_first, the
rest on fdba9fc's cells, 1.74 uA on both):
- Operating point of the check deck, VCTRL, C1 and VTUNE held at the lock VTUNE by 1-ohm sources (so 1 uV
  off the held level is 1 uA into the node): 1.74 uA into VCTRL with SSEN and FLLEN high; 1.74 uA with
  FLLEN low; 0 with SSEN low; 0 with both low. The FLL pump (ks_cp) and the filter draw nothing; the
  current is the SSPD pump's output at zero input (HP = HN) with its window open.
- The same operating point with NQB held low (window shut), SSEN and FLLEN high: 0 uA into every filter node.
- The check deck of build/check/loop_ff without the hold and started from the unheld operating point
  (check_open2): VCTRL 5.2-5.9 mV above C1 from 20 ns on against 0.7-1.8 mV in the open-loop run at the
  same VTUNE, the tank -4.0 ps against the open-loop run at 30 ns and -8.7 ps at the first counted edge;
  the check run started at 40.5 ps, as in build/lock/loop_ff_first.

It is not a current of the hand-over state. With the reference running, flop A sets only on a CK2 edge
after an ARM rise and each ARM fall clears it, so no window outlasts half a reference period; with the
window shut and both pumps enabled nothing reaches the filter. In lock the window is open about 511 ps a
cycle, and the pump's 1.74 uA at zero input over it is about 0.9 fC a cycle, which the pump walk already
holds in its static offset (-3.1 ps at ff, build/check/loop_ff), which the settling run's model carries.

## Fix
`benches/loop.py`: the loop decks (the open-loop runs and the check run) hold the pulser's NQB at 0 V while
ngspice solves the operating point (WINDOW_SHUT, through start_at), the state flop B holds once CK2 runs
with ARM high. The window is then shut at the start at every corner, as the pulser leaves it between
reference edges; the check run fails if PUMP still starts high (a renamed flop would leave the hold on a
dangling node). The check deck of build/check/loop_ff with the hold: VCTRL and the tank follow the
open-loop run to 0.1 mV and 0.1 ps up to the first counted edge, and the run starts at 49.5 ps.

## Results
`signoff sim signoff/kettle.toml loop --corner C --out build/check/loop_C`, each run's cells those of
fdba9fc (its cells.spice against that commit's cells; ks_sscp with the PEN/PENB damping and the w=14 tail),
benches/loop.py with this fix (before the start guard):

| corner | check_preset_error_ps | preset_error_ps | residual_ps | pfd_pulses | model_error_pct | check slips / PFD / correction | power_mw | out_swing_mv | stress_v |
|---|---|---|---|---|---|---|---|---|---|
| ff (band 11) | 49.5 | 50.0 | 6.26 | 0 | 17.4 | 0 / 0 / +1 | 22.4 | 843 | 1.975 |
| tt (band 6) | 49.3 | 49.7 | 7.42 | 0 | 13.2 | 0 / 0 / +1 | 17.6 | 844 | 1.894 |
| ss (band 2) | 49.3 | 50.1 | 1.82 | 0 | 8.1 | 0 / 0 / +1 | 15.2 | 728 | 1.813 |
| ff, with the start guard (build/check/loop_ff_guard; ks_sscp of the pump worker's working tree, the rest fdba9fc) | 49.5 | 49.6 | 7.66 | 0 | 16.7 | 0 / 0 / +1 | 22.5 | 843 | 1.976 |

The check runs at tt and ss are the same as before the fix to 0.1 ps (their window was already shut).

## Attempt not kept
The filter's three nodes held at the lock VTUNE until the reference starts (42 ns), so that no pump
current reaches it before the first edge: the check then started at 102.3 ps at ff (build/lock/loop_ff_hold)
and 76.0 ps at tt (build/lock/loop_tt_hold). Held, VTUNE loses the shift that the tank's ripple gives it
through the varactors in the open-loop run, and the tank runs 2-4 MHz slow (the same effect as in the
design note on the loop bench's time, where a held VTUNE ran 3-9 MHz slower). Reverted.

## Open
In every check run the phase error grows over the ten cycles while VCTRL rises: 49.3 to 68.4 ps at tt, 49.3
to 61.9 ps at ss and 49.5 to 52.9 ps at ff (the same at tt and ss before the fix; 49.5 to 50.7 ps at ff with the pump worker's ks_sscp in build/check/loop_ff_guard), against a settling run
(behavioural VCO) that falls from the first cycles. The tank on transistors runs slower than the open-loop fit once
the reference and the dividers run: at tt 0.9 MHz over the ten cycles and 1.5 MHz in the last. No row reads it; not looked at.
