# Loop bench: the lock fit held the settling run back by 16 minutes

## What failed
The loop bench fitted its own model at the lock point in each run: the filter's AC run, then the sspd
bench's fit there (a 120 ns settle run of the amplitude loop, a lean run and the walk). Only that model
gave the settling run its length, so the settling run, which sets the bench's time, waited for it: in
the whole signoff run of aadf21d at tt the lock fit took 16 minutes (settle 5, lean 4, walk 7) after a
12-minute search of five open-loop runs one after another, and the bench took 49-62 minutes a corner.
At ff the fit's settle run stalled (design note on the lock fit's settle run at ff), so the bench had
no model there and no tail_ps or model_error_pct.

## Cause
A second fit of K_ss, the static offset and the pump window, made by the same sspd walk that the model
bench already runs at each corner, sat on the path of every loop run. The model that the specification's
rows are judged on is the model bench's fit at the corner, not this second one.

## Fix
- The model of the settling run is the corner's fitted model, model/corners/CORNER.json (the model bench's
  fit, copied by `make model-fit`): K_ss interpolated at the lock VTUNE in the lock band, the static
  offset, t_ap and the pump window and centre. The lock band's tuning law still comes from this run's
  open-loop runs and the filter from this run's AC run (seconds). model_error_pct now measures the
  project's model.
- The bench fails when the corner model's t_ap is more than 0.5 ps from the t_ap that this run measures:
  the corner file is then stale, and `make model-fit` after a model bench run regenerates it.
- The search starts from a table of this bench's lock points (band 7 at 0.6256 V at tt and band 3 at
  0.6965 V at ss from the whole run of aadf21d, band 13 at 0.9695 V at ff from `signoff sim` of c2dfd3a):
  the two runs at the table's VTUNE +/- 0.05 V run at once, then the secant. The band search is kept for
  when the table's band misses.
- Three ngspice runs at a time: the aperture beside the open-loop pair, then the check run beside the
  settling run, which starts as soon as the search has ended.
- The open-loop runs' stress now counts in stress_v; the lock fit's decks, which are the sspd bench's
  and count in its stress row, are no longer run here.

## Result
`signoff sim signoff/kettle.toml loop --corner C --samples 0` (schematic), each beside other branches'
sspd, pfd and model runs (load average 4-6.5 on 8 cores). Wall and CPU time from /usr/bin/time of the
whole command; CPU is ngspice's and Python's together.

| Corner | Commit | Search, aperture beside it | Check run | Settling run | Whole bench, wall | CPU |
|---|---|---|---|---|---|---|
| tt | f5615a8 | 5.0 min (3 open runs) | 5.7 min | 753 s, 64 cycles | 17.7 min | 27.3 min |
| tt | 740285d | 3.0 min (3 open runs) | 5.5 min | 808 s, 68 cycles | 16.7 min | 25.1 min |
| ff | 740285d | 5.0 min (3 open runs) | 5.0 min | 1121 s, 116 cycles | 23.9 min | 33.4 min |
| ss | 740285d | 3.2 min (3 open runs) | 5.0 min | 1490 s, 141 cycles | 28.2 min | 36.2 min |

Before, in the whole run of aadf21d: 49 (tt), 62 (ss) and about 50 (ff) minutes. At ss (740285d) against
aadf21d: residual_ps 2.19 (0.90), model_error_pct 4.7 (7.4), preset_error_ps 49.73 (49.73),
check_preset_error_ps 49.13 (49.20), check_slips 0 (1), power_mw 10.72 (10.94), out_swing_mv 725 (822),
stress_v 1.803 (1.861); the lower swing and the whole check cycles follow the held start (design note on
the tank decks' start). The settling run now
starts as soon as the search has ended, and sets the bench's time.

Figures at tt, aadf21d (lock fit, DC start) / f5615a8 (corner model, DC start) / 740285d (corner model,
amplitude loop held at start, design note on the tank decks' start):

| Figure | aadf21d | f5615a8 | 740285d |
|---|---|---|---|
| t_ap_ps | 783.677 | 783.677 | 783.677 |
| band, vtune_preset_v | 7, 0.6256 | 7, 0.6246 | 7, 0.6320 |
| settling_cycles, tail_ps | 87, 1.97 | 64, 1.96 | 68, 1.97 |
| preset_error_ps | 49.85 | 49.86 | 49.86 |
| residual_ps | 1.14 | 0.38 | 0.80 |
| pfd_pulses | 0 | 0 | 0 |
| check_preset_error_ps, slips, pfd, correction | 49.20, 0, 0, +1 | 49.20, 0, 0, +1 | 49.44, 0, 0, +1 |
| power_mw, out_swing_mv | 12.66, 856 | 12.65, 856 | 12.62, 842 |
| model_error_pct | 19.7 | 32.8 | 33.2 |
| stress_v | 1.940 (xvco XMFN) | 1.941 (xvco XMFN) | 1.904 (ks_pulser XSB) |

The settling run is shorter (64-68 cycles against 87) because its length is the corner model's own
transient below 2 ps, and that transient hangs just under 2 ps for tens of cycles (tail_ps 1.96-1.97), so
a small change of K_ss (3.83 uA/rad from the corner model against 3.66 from the lock-point walk) and of
the tuning law moves the count by 20 cycles. The transistor run's error at cycle 64 of aadf21d was 0.3 ps,
still rising slowly towards its static offset (1.1 ps at cycle 87); the residual follows that drift, so
it reads 0.38-0.80 ps instead of 1.14. model_error_pct: design note on the corner model's settling.
