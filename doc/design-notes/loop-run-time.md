# Whole-loop transient: run time

## First cut
The first whole-PLL run at tt did not finish within the bench's 40 minutes. A 30 ns slice of the
same deck took 104 s, with 737 MOS and about 16 ms a time step. Taking out the PFD and the FLL pump
cut it to 31 s. Those two blocks (320 and 96 MOS, the PFD built from kit cells with two 18-stage
buffer chains) cost 70 % of the time while doing nothing in lock. Saving every vector also made a
raw file of 2364 vectors, about 2 GB for the whole run.

The PFD (84 MOS) and the pump (38 MOS) were rewritten as hand-written transistor circuits. The
open-loop runs that find the preset leave both out, since they do not load the tank, and the
closed run saves only the nodes of MOS terminals and the measured nets (about 380 vectors). The
closed run of 0.6 us then took 824 s at tt, 847 s at ss and 884 s at ff on a lightly loaded
machine.

## Under load, and long enough to settle
The closed run must now last until the model's own transient is below 2 ps over the last 10
cycles. With the model's tt parameters that takes 91 reference cycles from the 50 ps preset, or
0.79 us including the 42 ns before the first reference edge. The machine was loaded as CI loads it,
with six to seven other ngspice runs on its 8 cores (load average 8 to 11). Under that load the
0.6 us closed run with `.option klu` took:

| Corner | Closed run, 0.6 us | Scaled to 0.79 us |
|---|---|---|
| tt | 1483 s | 1950 s (32.5 min) |
| ff | 1457 s | 1920 s (32 min) |

The ss run is slower than tt (847 s against 824 s before), so every corner would pass 30 minutes in
CI. KLU did not buy the 20 % seen on the earlier slice. On a 70 ns cut of the ff deck it took 197 s
against 194 s with SPARSE, under the same load, although it used 13 % less CPU time.

## Decision
We use the specification's two-run fallback at every corner, and each figure names its run.

- The settling run keeps the reference buffer, the SSPD, both pumps, the PFD, the filter, the bias
  and the output buffer on transistors. The VCO becomes a phase integrator that drives the tank's
  differential sine at f(VTUNE) of the lock band, fitted at that corner, and the dividers become a
  source that gives DIVCK from the same phase. It prints preset_error_ps, residual_ps, pfd_pulses,
  tail_ps and model_error_pct. A 75 ns cut of it ran in 85 s under the same load, 2.2 times faster
  than the whole deck.
- The check run is ten reference cycles of the whole PLL on transistors, started in lock with the
  50 ps preset. It prints check_preset_error_ps, check_slips (reference cycles without exactly 32
  VCO cycles), check_pfd_pulses and check_correction (+1 when the pump's charge moves VTUNE the way
  that reduces the error), with power_mw and out_swing_mv. It took 388 s at tt.

stress_v is the larger of the two runs' figures.

## Measured bench times
Each run was `signoff sim signoff/kettle.toml loop --corner C --samples 0` beside six other
simulations, with the lean search in place of the model's block fits, which were not on main yet.

| Corner | Commit | Check run | Settling run (0.85 us) | Whole bench |
|---|---|---|---|---|
| tt | 68612d7 | 388 s | 1293 s | 39.0 min |
| ff | f7b94c6 | 406 s | 1489 s | 42.4 min |
| ss | 68612d7 | 340 s | 1303 s | 35.9 min |

The model's block fits take the lean search's place now that they are all there. In a run at tt
and one at ss beside as much load (commit 5dcbfdb), the filter, pfd and vco fits took 1184 s and
1154 s before the sspd fits began. The bench then comes to about an hour, and its `minutes` is 200.
That run did not reach its end before this note was written.
