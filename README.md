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
signoff/kettle.toml BENCH --corner C --samples 0` on the circuits of commit 9b3ac4f, except the sspd
rows, which come from the circuits of commit ca1d448 (at ff the cells of that commit on commit 547b434,
whose bench differs only in how the operating point is found); the CI run of
`signoff run signoff/kettle.toml` on each landing is the sign-off record. Rows of the model, the logic
and its flow have no bench yet. Status is the row's over the corners shown; open rows and their reasons
are in `signoff/pending`.

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| range_low | vco.f_lo_ghz | <= 3.84 GHz | 3.560 | 3.411 | 3.706 | met |
| range_high | vco.f_hi_ghz | >= 4.00 GHz | 4.279 | 4.118 | 4.423 | met |
| band_overlap | vco.overlap_pct | >= 30 % | 61.3 | 58.9 | 64.5 | met |
| jitter, jitter_stretch | model.jitter_ps | <= 1.5 ps (1.2) | - | - | - | not built (model) |
| spur | sspd.spur_dbc | <= -40 dBc | -47.3 | -44.9 | none | open: the sspd bench's closed loop starts off lock at ff |
| spur_stretch | sspd.spur_dbc | <= -45 dBc | -47.3 | -44.9 | none | stretch |
| static_error | sspd.static_error_ps | <= 10 ps | 6.1 | 3.4 | 5.1 | open: follows the track length, see pending |
| static_error_mismatch | sspd.static_error_ps, 10 samples | <= 10 ps | - | - | - | not run here |
| switch_flatness | sspd.ron_spread_pct | <= 25 % | 17.2 | 16.2 | 18.4 | open: the ff run stops later |
| bandwidth_min, bandwidth_max, phase_margin | model.bw_mhz, model.pm_deg | 2-5 MHz, >= 55 deg | - | - | - | not built (model) |
| lock_time | model.lock_time_us | <= 30 us | - | - | - | not built (model, logic) |
| power | loop.power_mw | <= 36 mW, tt | 14.9 | | | met |
| output_swing | loop.out_swing_mv | >= 400 mV | 966 | 842 | 939 | met |
| stress_vco | vco.stress_v | <= 1.98 V | 1.997 | 1.888 | 2.089 | open |
| stress_sspd | sspd.stress_v | <= 1.98 V | 1.978 | 1.924 | none | open: not printed at ff |
| stress_blocks | model.stress_v | <= 1.98 V | - | - | - | not built (model) |
| stress_loop | loop.stress_v | <= 1.98 V | 2.050 | 1.969 | 2.115 | open |
| lock_typical | loop.residual_ps | <= 10 ps, tt | 2.6 | | | met |
| lock_typical_pfd_silent | loop.pfd_pulses | 0, tt | 0 | | | met |
| lock_every_corner | loop.residual_ps | <= 10 ps | 2.6 | 69.7 (t_ap not valid) | 112 | open: ss and ff |
| pfd_silent | loop.pfd_pulses | 0 | 0 | 0 | 20 | open: ff |
| model_agreement | loop.model_error_pct | <= 20 % | - | - | - | not built (model) |
| logic and flow rows | logic.*, flow.* | | - | - | - | not built |

At tt the whole loop settles from the 50 ps preset error to -2.6 ps with the PFD silent, drawing 14.9 mW
(`doc/lock_tt.png`). The open-loop gain measured on the way is K_ss = 3.5 uA/rad (sspd bench) and
Kvco = 128 MHz/V at the lock point in band 7 (loop bench); `doc/tuning_tt.png` shows the 16 bands.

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
cells. `control` and `cocotb`, which the model and the logic will need, are not installed yet because
nothing imports them.

## Benches

| Bench | What runs | Figures |
|---|---|---|
| `vco` (`benches/vco.py`) | VCO and coil with every real tank load (divider, output buffer with 100 fF a side, SSPD with a running reference, bias), 16 bands at VTUNE 0.35 and 1.35 V, then a band change 7 to 8 | f_lo_ghz, f_hi_ghz, overlap_pct, stress_v, band_settle_ns |
| `sspd` (`benches/sspd.py`) | real tank, SSPD, pump and filter at the corner's lock point (band and VTUNE at which the loaded VCO runs at 32 x 122.5 MHz): aperture ramps placed from the measured switch-off edge, phase walk, on-resistance, closed sub-sampling loop from lock; `lock_point()` and `fit()` serve the model bench | t_ap_ps, t_ap_spread_ps, lock_band, lock_vtune_v, static_error_ps, kss_ua_per_rad, window_ps, track_ps, input_mean_v, input_min_v, input_mean_error_v, ron_spread_pct, spur_dbc, stress_v, junction_fwd_v |
| `loop` (`benches/loop.py`) | the whole PLL on transistors (`ks_pll`), from the preset lock state with a 50 ps phase error | residual_ps, pfd_pulses, power_mw, out_swing_mv, stress_v |

Every bench is a Python command that writes plain ngspice decks into its run folder, runs them, and
measures with `kettle/` (raw-file reader, netlist flattener, crossings, phase error, spur, gate stress),
which `tests/` checks on signals with known answers. Block testbenches used while designing are in
`benches/blocks/`; `benches/behavioural/ssloop.sp` is the behavioural sub-sampling loop that came first.

The loop bench starts as the sequencer leaves the loop at hand-over (wide dead zone, SSEN and FLLEN
high). It first measures t_ap (slow differential ramps through 50 ohm, mismatch off, rising and falling
averaged), then runs the PLL without its PFD and FLL pump open loop to find the VTUNE at which the VCO
runs at 32 times the reference, the tank's phase at the first reference edge and the divider's delay
after reset. The closed run then starts with the filter at that VTUNE, the tank at its common mode with a
small kick, the reference delayed for a 50 ps phase error and the dividers released so that DIVCK lands
on a REFCK edge. residual_ps is the largest phase error over the last 10 reference cycles, and pfd_pulses
counts UP and DN pulses over the last 20.

CPU time of one run, measured here with `signoff sim` at tt (one ngspice thread each): `vco` about 4
minutes; `sspd` 16 minutes nominal at tt with the machine loaded by seven other runs (switch-off edge
0.8, aperture 3.3, band search 1.3, lock VTUNE 0.9, walk 5, Ron under 0.1, closed loop 4.8), against
the 8 aimed at; a mismatch sample runs only the aperture's first placement, the lock search and the
walk, and was not timed here; `loop` about 19 minutes (aperture 1, four lean open-loop
runs 4, closed run 824 s). The slow corner runs longer. A whole `signoff run` on 8 cores is about an
hour, above the 30 minutes aimed at, because of the 30 mismatch samples of the sspd bench.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/design-notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet.
