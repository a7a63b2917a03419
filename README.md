# kettle-sampler

kettle-sampler is a 3.84-4.00 GHz sub-sampling PLL on SKY130 (sky130A), the sampling clock of a
high-speed ADC. A 120-125 MHz reference is multiplied by 32. In lock, a bootstrapped sub-sampling
phase detector (SSPD) samples the LC tank directly at each reference edge and steers a small charge
pump, so the divider is out of the loop and its noise is not multiplied by N squared. The sampling
switches sit in isolated p-wells inside deep n-well with their gates boosted above the input, which keeps
their on-resistance low and flat across the tank swing at 1.8 V. A divider-based PFD and charge pump with
a selectable dead zone acquire frequency and fall silent once the SSPD holds the phase. The output is a
CML buffer driving the ADC clock input. Every analog block is a hand-written transistor netlist in
`cells/`.

```
 REFIN --50R--[ks_refbuf]--REFCK--+---------------------------------+-------------------+
                    \--CKLOG (fref/2) --> logic                     |                   |
                                                                    v                   v
                 +----------------- ks_sspd -----------------+   [ks_pfd] dead zone (DZSEL)
  tank --Cc--->  | 2x ks_bootsw -> hold -> ks_sscp <- ks_pulser |      | UP/DN (also to logic)
                 +--------------------------+------- SSEN ----+   [ks_cp] FLLEN
                                            v                          v
                              VCTRL ------ [ks_lpf] R C1 C2, R3 C3 (PRESET) ---- VTUNE
                                                                                   |
   B[3:0] ----------------------------------------------------------------> [ks_vco] + [ks_coil]
                                                                             | tank VCOP/VCON
   ADC clock <- OUTP/OUTN (100 fF each) <- [ks_outbuf] CML <-----------------+
                                           [ks_div2] TSPC <------------------+-> [ks_div16] -> DIVCK, TAP16
   [ks_bias]: constant-gm currents for the VCO tail, SSPD pump, FLL pump and CML tail
```

The top-level netlist is `cells/ks_pll.spice`; the SSPD's own level is `cells/ks_sspd.spice`.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated with `signoff sim
signoff/kettle.toml BENCH --corner C --samples 0` on the circuits of commit 9b3ac4f; the CI run of
`signoff run signoff/kettle.toml` on each landing is the sign-off record. Rows of the model and of the
logic's flow have no bench yet, and the logic bench waits for the model's fitted corners. Status is the
row's over the corners shown; open rows and their reasons are in `signoff/pending`.

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| range_low | vco.f_lo_ghz | <= 3.84 GHz | 3.560 | 3.411 | 3.706 | met |
| range_high | vco.f_hi_ghz | >= 4.00 GHz | 4.279 | 4.118 | 4.423 | met |
| band_overlap | vco.overlap_pct | >= 30 % | 61.3 | 58.9 | 64.5 | met |
| jitter, jitter_stretch | model.jitter_ps | <= 1.5 ps (1.2) | - | - | - | not built (model) |
| spur | sspd.spur_dbc | <= -40 dBc | -45.2 | -43.9 | none | open: the sspd bench stops at ff |
| spur_stretch | sspd.spur_dbc | <= -45 dBc | -45.2 | -43.9 | none | stretch |
| static_error | sspd.static_error_ps | <= 10 ps | 2.4 | 19.3 | 0.8 | open: ss, see pending |
| static_error_mismatch | sspd.static_error_ps, 10 samples | <= 10 ps | - | - | - | not run here |
| switch_flatness | sspd.ron_spread_pct | <= 25 % | 10.8 | 8.0 | none | open: not printed at ff |
| bandwidth_min, bandwidth_max, phase_margin | model.bw_mhz, model.pm_deg | 2-5 MHz, >= 55 deg | - | - | - | not built (model) |
| lock_time | model.lock_time_us | <= 30 us | - | - | - | not built (model, logic) |
| power | loop.power_mw (check run) | <= 36 mW, tt | 14.8 | | | met |
| output_swing | loop.out_swing_mv (check run) | >= 400 mV | 967 | 843 | 940 | met |
| stress_vco | vco.stress_v | <= 1.98 V | 1.997 | 1.888 | 2.089 | open |
| stress_sspd | sspd.stress_v | <= 1.98 V | 2.031 | 1.943 | none | open |
| stress_blocks | model.stress_v | <= 1.98 V | - | - | - | not built (model) |
| stress_loop | loop.stress_v (both runs) | <= 1.98 V | 1.981 | - | 2.065 | open: the SSPD's kick device |
| lock_typical | loop.residual_ps (settling run) | <= 10 ps, tt | 8.0 | | | met |
| lock_typical_pfd_silent | loop.pfd_pulses (settling run) | 0, tt | 0 | | | met |
| lock_every_corner | loop.residual_ps (settling run) | <= 10 ps | 8.0 | - (t_ap not valid) | 3.2 | open: ss |
| pfd_silent | loop.pfd_pulses (settling run) | 0 | 0 | - | 0 | open: ss |
| model_agreement | loop.model_error_pct (settling run) | <= 20 % | - | - | - | open: the model's block fits are not all there |
| loop_preset_error | loop.preset_error_ps (settling run) | 45-55 ps | 49.8 | - | 49.9 | open: ss |
| loop_check_preset_error | loop.check_preset_error_ps | 45-55 ps | 49.4 | - | 49.5 | open: ss |
| loop_check_count | loop.check_slips | 0 | 0 | - | 0 | open: ss |
| loop_check_pfd_silent | loop.check_pfd_pulses | 0 | 0 | - | 0 | open: ss |
| loop_check_correction | loop.check_correction | +1 | 1 | - | 1 | open: ss |
| logic rows | logic.* | | - | | | not run: needs the model's fitted corners |
| flow rows | flow.* | | - | | | not built |

The loop figures come from the loop bench's two runs at tt (commit 68612d7) and ff (commit f7b94c6),
both from the schematic. At tt the settling run, with the VCO and dividers fitted as sources, goes from
the 50 ps preset through zero in 19 cycles, undershoots to -13.4 ps and recovers slowly to -7.5 ps
after 99 cycles, with the PFD silent (`doc/lock_tt.png`). The ten cycles on transistors hold the count,
keep the PFD silent and correct the right way, drawing 14.8 mW. At ss the aperture run gives no valid
t_ap, so no phase figure stands there. `doc/tuning_tt.png` shows the 16 bands.

The two plots are drawn by `doc/plots.py` from the logs of those tt runs.

![lock at tt](doc/lock_tt.png)
![bands at tt](doc/tuning_tt.png)

## Running it

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list
(`signoff/pending`).

```
make setup loop    # install the Python packages, then run the closed loop on transistors at tt
make test          # pytest of the measurements, then signoff run on each configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`. The locked limits are in
`signoff/kettle.limits.toml`, a copy of the project's lock; `signoff/kettle.toml` adds the benches and
cells. `control`, which the model will need, is not installed yet because nothing imports it.

## Benches

| Bench | What runs | Figures |
|---|---|---|
| `vco` (`benches/vco.py`) | VCO and coil with every real tank load (divider, output buffer with 100 fF a side, SSPD with a running reference, bias), 16 bands at VTUNE 0.35 and 1.35 V, then a band change 7 to 8 | f_lo_ghz, f_hi_ghz, overlap_pct, stress_v, band_settle_ns |
| `sspd` (`benches/sspd.py`) | real tank, SSPD, pump and filter: aperture ramps, phase walk, on-resistance, closed sub-sampling loop from lock | static_error_ps, kss_ua_per_rad, t_ap_ps, ron_spread_pct, spur_dbc, stress_v |
| `logic` (`benches/logic.py`) | the control logic (`rtl/`) in Icarus, driven by cocotb from the model's plant at each corner's fitted parameters: cold starts, divider offsets, band targets, loss of lock, registers, reset in mid-search, references out of range; then the reset test | cases, failures, calfail_flagged, reset_unknown |
| `loop` (`benches/loop.py`) | from the lock state with a 50 ps phase error: ten cycles of the whole PLL on transistors (`ks_pll`), and the settling run with the VCO and dividers fitted as sources | residual_ps, tail_ps, pfd_pulses, preset_error_ps, model_error_pct, check_slips, check_pfd_pulses, check_correction, power_mw, out_swing_mv, stress_v |

Every bench is a Python command that writes plain ngspice decks into its run folder, runs them, and
measures with `kettle/` (raw-file reader, netlist flattener, crossings, phase error, spur, gate stress),
which `tests/` checks on signals with known answers. Block testbenches used while designing are in
`benches/blocks/`; `benches/behavioural/ssloop.sp` is the behavioural sub-sampling loop that came first.

The whole closed loop on transistors would pass 30 minutes a corner in CI, so the loop bench makes the
specification's two runs at every corner, and each figure names its run. Both start as the sequencer
leaves the loop at hand-over (wide dead zone, SSEN and FLLEN high), from the lock band and VTUNE, with the
filter held at that VTUNE through the operating point, the tank at its common mode with a small kick,
the PFD cleared by DIVRST with the dividers, and the reference placed for a 50 ps phase error.
The lock state comes from the model (`model.loop.lock_state`) fitted in the same command. While a block
fit that the model needs is missing, an open-loop search on the PLL without its PFD and FLL pump sets it.

- The check run is ten reference cycles of the whole PLL on transistors. It prints check_preset_error_ps,
  check_slips (reference cycles without exactly 32 VCO cycles), check_pfd_pulses, check_correction (+1
  when the pump's charge moves VTUNE the way that reduces the error), power_mw and out_swing_mv.
- The settling run keeps the reference buffer, SSPD, both pumps, PFD, filter, bias and output buffer on
  transistors, with the VCO as a phase integrator at f(VTUNE) of the lock band fitted at that corner and
  DIVCK taken from the same phase. It prints preset_error_ps, residual_ps (largest phase error over the
  last 10 reference cycles), pfd_pulses (UP and DN pulses over the last 20) and, with the model,
  tail_ps (the model's own transient over the same cycles) and model_error_pct. It runs until the
  model's transient has stayed below 2 ps for 10 cycles, or 0.85 us without the model.

stress_v is the larger of the two runs' figures.

CPU time of one run, measured here with `signoff sim` at tt (one ngspice thread each): `vco` about 4
minutes; `sspd` about 10 minutes nominal (aperture 1, lean runs 1.3, walk 5, Ron under 1, closed loop
3) and about 8 minutes a mismatch sample. The `loop` bench took 39 minutes at tt beside six other
simulations (the filter fit, t_ap, four open-loop runs, a 388 s check run and a 1293 s settling run);
the whole closed run would take about 33 minutes alone. The slow corner runs longer. A whole `signoff run` on 8 cores is about an
hour, above the 30 minutes aimed at, because of the 30 mismatch samples of the sspd bench.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/logic.md`: the control logic, its sequence, band search, lock detection and registers.
- `doc/design-notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet.
