# Benches: the loop locked on bands that the logic never picks

## What failed
The loop, sspd and noise benches each took their lock band from a table of their own: benches/loop.py
had LOCK_TABLE (tt band 7 at 0.698 V, ss band 3 at 0.812 V, ff band 13 at 1.078 V), benches/sspd.py
FIRST_BAND (taken from LOCK_TABLE) and SAMPLE_POINT (tt 7, ss 3, ff 13 at 0.72-1.10 V), and the noise
bench the model's own band search on the corner file. On the committed corner models the logic's cold
start at 122.5 MHz locks on band 6 at 0.509 V (tt), band 2 at 0.494 V (ss) and band 11 at 0.673 V (ff),
so the loop and sspd rows at ff were judged at band 13 near 1.1 V, where Kvco is 54-67 MHz/V against 209
MHz/V at band 11, and the loop bench ran ss at band 3, 0.81 V, outside that band's window (R4-4, R5-4).
The loop bench also took K_ss, the static offset, the pump window and the plateau from the committed
corner file instead of measuring them at its own point (R4-10), so its model_error_pct compared the
settling run with a model walked elsewhere: 26.4 % at ff in the whole run of af08369.

## Cause
Each table was a lock point found once by a bench's own band search and carried over as the cells
changed, while the logic's band search, which sets the band in the product, runs on the fitted model and
picks another band wherever two bands reach N x fref.

## Fix
- kettle/lockpoint.py gives the lock point: `benches.logic.cold_start(model, 122.5e6, [0.0])` on
  model/corners/CORNER.json (the process's file at a crossing), about 10 s in Icarus, and
  `params.vtune_of(band, 32 x 122.5 MHz)`. Each bench computes it in its own run; no table is left.
- The loop bench and the sspd bench's nominal run lock in that band: the secant on VTUNE from the model's
  VTUNE, on the real VCO with its loads, as before. The band never moves; a band that cannot reach N x
  122.5 MHz inside 0.35-1.35 V fails the bench with that message. Each bench prints cold_start_band and
  cold_start_vtune_v beside the band and VTUNE it locks at.
- A mismatch sample takes the cold start's band and the model's VTUNE, computed in its own run; its walk
  still places itself from a lock run of its own tank there. The nominal run settles its amplitude loop at
  the same point, so SAMPLE_STATE (checked by the nominal run) is that settle run's end state, re-entered
  from the nominal runs of this change. SAMPLE_POINT is gone.
- The noise bench finds its sources at the cold start's band and the model's VTUNE.
- The loop bench walks the pump at its own lock point in the same run (R4-10), on the samples' deck (the
  PFD and the divide-by-16 as their input charge, which the sspd bench holds within 0.5 ps of the whole
  deck) with the amplitude state held from SAMPLE_STATE, so no settle run is needed: one lock run of the
  tank there beside the filter's AC run, then the walk (K_ss, static offset, window and its centre)
  beside the plateau walk (the largest charge a cycle each way). The model that the settling run is
  judged against takes those, with the committed file's other parameters, this run's tuning law in the
  band and this run's filter, and the bench prints each walked value beside the committed file's. The
  settling run's length comes from that model, so the settling run starts after the walks; the check
  run goes beside it.
- benches.model's settle run reads sspd.FIRST_BAND.get(corner, 7); FIRST_BAND now gives the cold start's
  band by corner (kettle.lockpoint.ColdStartBands) until that line calls kettle.lockpoint itself.

## Result
`signoff sim signoff/kettle.toml BENCH --corner C --samples 0 --out build/lock/RUN`, schematic, on the
working tree of 9ba0d2d-2b19328 with this change and the cells as committed (the runs marked * had the
pump helper's uncommitted ks_sscp). The cold start picked band 6 at 0.5091 V (tt), band 2 at 0.4936 V (ss)
and band 11 at 0.6729 V (ff) in every run.

| Run | Corner | Locks at | Figures |
|---|---|---|---|
| sspd_tt | tt | band 6, 0.4993 V | static -0.65 ps, K_ss x R 12.72 mV/rad, plateaus 1.6 % apart, skew +57.3/+49.7 ps, spur -45.5 dBc, stress 1.894 V |
| sspd_ss | ss | band 2, 0.4637 V | static +6.17 ps, K_ss x R 11.29 mV/rad, plateaus 4.4 % apart, skew +77.5/+81.9 ps, spur -44.4 dBc, stress 1.811 V |
| sspd_ff | ff | band 11, 0.6520 V | static -3.10 ps, K_ss x R 12.12 mV/rad, plateaus 6.5 % apart, skew +42.7/+32.4 ps, spur -48.3 dBc, stress 1.976 V |
| loop_ss | ss | band 2, 0.4638 V | residual 2.26 ps, PFD 0, model error 7.8 %, check from 49.3 ps, stress 1.813 V |
| loop_ff_first | ff | band 11, 0.6448 V | residual 6.44 ps, PFD 0, model error 17.4 %, check from 40.5 ps, stress 1.975 V |
| loop_tt_hold | tt | band 6, 0.4928 V | residual 7.49 ps, PFD 0, model error 13.1 % (check run held, not kept) |
| loop_tt * | tt | band 6, 0.4926 V | residual 7.44 ps, PFD 0, model error 13.3 %, check from 49.3 ps, stress 1.894 V |
| sample_ss * | ss | band 2, 0.4936 V | two samples, static +6.03 and +6.61 ps; the nominal's table check passed |
| noise_ss * | ss | band 2, 0.4936 V | jitter 0.653 ps (benches/noise.toml) |

Against the whole run of af08369 (bands 7, 3 and 13): model_error_pct at ff 17.4 % from 26.4 % (met), at ss
7.8 % from 19.0 %, at tt 13.3 % from 12.6 %; residual at ff 6.44 ps from 7.01, at ss 2.26 from 5.64, at tt
7.44 from 3.60 (met; at band 6 the transistor loop's tail decays more slowly than the model's, not looked
into). The loop bench took 9.3-10.8 minutes wall and 12.7-14.9 CPU-minutes a corner (up to four ngspice runs
of this change at once on a shared machine), against 40 minutes at tt in the last whole run; the settling
run is 71-84 cycles (136 at ss in the whole run of 171c75d).
What the walks add to its path: the tank's lock run (about 25 s, the filter's AC run beside it), then the
walk beside the plateau walk (63-72 s), 1.5-1.7 minutes of wall time before the settling run starts, and
about 2.8 CPU-minutes of ngspice; the cold start adds 10 s. In loop_ff_first: cold start 10 s, open-loop
search 1.6 min (three runs: the model's VTUNE was within 30 mV), walks 1.7 min, settling run 437 s with the
check run (137 s) beside it.

Walked at the loop bench's own point against model/corners (loop_tt *, loop_ss, loop_ff_first): K_ss 3.89,
2.82 and 4.37 uA/rad against 3.96, 2.79 and 4.68; static offset -0.72, +6.14 and -3.14 ps against -0.67,
+5.95 and -2.49; window 511, 513 and 511 ps against 510, 512 and 510; pump centre 1333, 1474 and 1482 ps
against 1573, 1508 and 1488 (tt one VCO period apart: the divide-by-2's phase at the window); plateau up
32.9, 27.5 and 35.7 uA against 32.6, none and 36.9; down 33.8, 26.3 and 33.7 uA against none, 21.7 and none.
