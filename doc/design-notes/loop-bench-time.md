# Loop bench: an hour a corner against a 30-minute CI

## What failed
The whole CI must finish in about 30 minutes and never past 60, and the loop bench alone took 56
minutes at tt and 60 at ss in the signoff run of commit c0cafa4. A `signoff sim signoff/kettle.toml
loop --corner tt --samples 0` of commit b926771 (schematic), beside the integrator's ff loop run and
the model, sspd and pfd benches of other branches (load average 7-10 on 8 cores), took 54.5 minutes:

| Part | Runs | Wall time |
|---|---|---|
| lock search | 5 open-loop runs of 70 ns (0.75, 1.05, 0.588, 0.632, 0.626 V) | 7.9 min |
| lock fit | filter AC run, switch-off edge and aperture | 1.5 min |
| | lean run at the lock point | 0.5 min |
| | sspd walk at the lock point | 3.6 min |
| check run | 10 reference cycles of the whole PLL, 5 ps steps | 5.9 min |
| settling run | 160 reference cycles, 5 ps steps | 34.9 min |

## Cause
- The settling run is 160 reference cycles because the model's own transient, with K_ss 0.79 uA/rad
  from the walk at the loop's lock point, takes that long to stay below 2 ps (design note "Loop bench:
  the model at the lock point, not the whole model fit"). At 5 ps ngspice runs at its step limit
  throughout (42253 time points in 210 ns), 13 s a reference cycle under that load.
- Every run waited for the one before, although the aperture needs nothing from the search, and the
  check run needs only the lock point and t_ap.

## Fix
Two ngspice runs at a time: the search beside the aperture measurement; then the check run beside the
rest of the lock fit (filter AC run, lean run and walk, which take t_ap from the aperture already
measured); the settling run starts as soon as the lock fit has set its length, while the check run may
still be running. The runs, their decks and the order of the figures' inputs are unchanged, so every
figure means what it did. The path that sets the time is now search, lean run and walk, settling run.

## Attempts that were not kept
- A lock search from one run of the lean PLL with VTUNE stepped once a reference period (tt). Held
  through 1 ohm, VTUNE carries none of the tank's ripple that it has in the open-loop runs (27-59 mVpp,
  which the varactor rectifies), and the VCO ran 3-9 MHz slower than there (3.9368 against 3.9456 GHz at
  0.75 V). Forced through 300 ohm with the filter's capacitance kept, four points 0.55-0.70 V agreed with
  the open-loop runs within 0.4 MHz, but the same deck with eleven points 0.35-1.35 V read 3 MHz lower
  at 0.65 V (3.92086 against 3.92395 GHz), so its lock VTUNE (0.6455 V) missed the open-loop one
  (0.626 V) by 4 MHz and the lock fit would have run twice. The stepped run also took 5 minutes beside
  the other runs, as long as three open-loop runs. The secant search of open-loop runs stays.
- Coarser steps in the settling run. Slices of its tt deck (210 ns, 20 reference cycles) and one whole
  run against the 5 ps run:

| Step | Wall time | Phase error change over 20 cycles | Error at cycle 20 | residual_ps, whole run |
|---|---|---|---|---|
| 5 ps | 234 s (slice), 2093 s (whole, in the bench) | - | -2.13 ps | 2.56 |
| 8 ps | 146 s (slice), 1281 s (whole) | up to 0.22 ps | -1.91 ps | 3.23 |
| 10 ps | 112 s (slice) | up to 1.15 ps | -0.98 ps | not run |

  At 8 ps the overshoot grows from 1.7 to 2.4 ps and the residual moves by 0.67 ps, a quarter of the
  figure, and 32 steps a VCO cycle is below the 50 that the project takes for frequency and phase. The
  settling run stays at 5 ps.

## Result
The same `signoff sim` at tt on this branch (commit f0aef51, with main's DC start of the tank decks),
beside the integrator's runs and other branches' benches (load average 7-8, the open-loop runs 2.4-3.4
minutes each against 1.3-2.0 before):

| Part | Wall time | Before (b926771) |
|---|---|---|
| search, aperture beside it | 14.1 min | 7.9 + 1.5 min |
| lock fit without the aperture (filter, lean run with its DC start, walk) | 7.0 min | 4.1 min |
| check run, beside the lock fit | 7.3 min, off the path | 5.9 min |
| settling run | 28.8 min (load average 3-7 by its end) | 34.9 min |
| whole bench | 50.1 min | 54.5 min |

Figures, before (b926771) and after (f0aef51), both from the schematic at tt: residual_ps 2.565 and
2.565, pfd_pulses 0 and 0, preset_error_ps 49.855 and 49.855, tail_ps 1.990 and 1.991, model_error_pct
93.13 and 93.13, power_mw 12.637 and 12.637, out_swing_mv 856.5 and 856.5, check_preset_error_ps 49.18
and 49.18, check_slips 0, check_pfd_pulses 0, check_correction +1 in both, stress_v 1.997 in both.

Under equal load the two runs at a time take the aperture and the check run (7.4 minutes at b926771)
off the path, about 47 minutes where 54.5 were. The 20 minutes aimed at is not reached: the settling run
alone is 35 minutes under this load. It shortens only with fewer cycles, which come from the model's
K_ss (0.79 uA/rad from the walk at the lock point, a quarter of what the sspd bench reads at its own
lock point), or with coarser steps, which move the residual (above).
