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
   [ks_bias]: constant-gm currents for the VCO's amplitude loop, SSPD pump, FLL pump and CML tail
```

The top-level netlist is `cells/ks_pll.spice`; the SSPD's own level is `cells/ks_sspd.spice`.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated with `signoff sim
signoff/kettle.toml BENCH --corner C --samples 0` on the circuits of commit 9b3ac4f; the CI run of
`signoff run signoff/kettle.toml` on each landing is the sign-off record. Rows of the model, the logic
and its flow have no bench yet. Status is the row's over the corners shown; open rows and their reasons
are in `signoff/pending`.

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| range_low | vco.f_lo_ghz | <= 3.84 GHz | 3.562 | 3.394 | 3.737 | met (commit 0a52df3) |
| range_high | vco.f_hi_ghz | >= 4.00 GHz | 4.364 | 4.154 | 4.567 | met (commit 0a52df3) |
| band_overlap | vco.overlap_pct | >= 30 % | 59.9 | 53.0 | 64.2 | met (commit 0a52df3) |
| band_span (project) | vco.min_span_mhz | >= 80 MHz | 100.0 | 84.3 | 119.7 | met (commit 0a52df3) |
| band_settle (project) | vco.band_settle_ns | <= 100 ns | 44.8 | 49.6 | 40.8 | met (commit 0a52df3) |
| jitter, jitter_stretch | model.jitter_ps | <= 1.5 ps (1.2) | - | - | - | not built (model) |
| spur | sspd.spur_dbc | <= -40 dBc | -45.2 | -43.9 | none | open: the sspd bench stops at ff |
| spur_stretch | sspd.spur_dbc | <= -45 dBc | -45.2 | -43.9 | none | stretch |
| static_error | sspd.static_error_ps | <= 10 ps | 2.4 | 19.3 | 0.8 | open: ss, see pending |
| static_error_mismatch | sspd.static_error_ps, 10 samples | <= 10 ps | - | - | - | not run here |
| switch_flatness | sspd.ron_spread_pct | <= 25 % | 10.8 | 8.0 | none | open: not printed at ff |
| bandwidth_min, bandwidth_max, phase_margin | model.bw_mhz, model.pm_deg | 2-5 MHz, >= 55 deg | - | - | - | not built (model) |
| lock_time | model.lock_time_us | <= 30 us | - | - | - | not built (model, logic) |
| power | loop.power_mw | <= 36 mW, tt | 14.9 | | | met |
| output_swing | loop.out_swing_mv | >= 400 mV | 966 | 842 | 939 | met |
| stress_vco | vco.stress_v | <= 1.98 V | 1.961 | 1.888 | 2.048 | open: ks_pulser's XPO at ff (see pending) |
| vco_power (project) | vco.vco_power_mw | <= 6.5 mW, tt | 5.71 | | | met (commit 0a52df3) |
| stress_sspd | sspd.stress_v | <= 1.98 V | 2.031 | 1.943 | none | open |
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
Kvco = 128 MHz/V at the lock point in band 7 (loop bench), both before the VCO's amplitude loop;
`doc/tuning_tt.png` shows the 16 bands of the vco bench at tt on commit 0a52df3, with the loop.

The VCO holds its amplitude with a loop on its tail (`ks_vco`: a peak detector on the tank against a
replica follower on a VDD ladder ratio, an OTA on the PMOS tail gate), no longer with the constant-gm
current. On the vco bench (schematic, commit 0a52df3) the held differential peak amplitude is
0.93/0.92 V at tt (bands 0/15), 0.90/0.86 V at ss and 0.98/0.98 V at ff; the crossings are in the
design note on the amplitude loop and in `signoff/pending`. The reference is a ratio of VDD, so the
supply alone moves the amplitude by +/-5 %. The tank's low side stays above 0.13 V (tt), 0.18 V (ss)
and 0.08 V (ff). A change of every bank bit settles to 1 MHz in 45, 50 and 41 ns. Each band spans
100-157 MHz at tt (84-129 at ss, 120-183 at ff) with a mean step of 43 MHz; Kvco at the lock point
(3.92 GHz: band 7 at tt, 3 at ss, 12 at ff, on the steep lower half of the curve) is 185, 168 and
183 MHz/V, above the 90-100 MHz/V aimed at, and the span rule (84 MHz in band 15 at ss) leaves no
room for a narrower varactor. The output buffer swings 851, 741 and 845 mVppd into 100 fF a side.

The two plots are drawn by `doc/plots.py` from the logs of those tt runs (`lock_tt.png` from the loop bench on commit 9b3ac4f).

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
| `vco` (`benches/vco.py`) | VCO and coil with every real tank load (divide-by-2 loaded by the divide-by-16's input stage, output buffer with 100 fF a side, SSPD with a running reference, bias) and wire estimates: a 120 ns run from band 0 to 15 (every bit toggles), then the 16 bands at VTUNE 0.35 and 1.35 V, each point warm-started from the long run's settled nodes, then the lock band's middle point, short and settled | f_lo_ghz, f_hi_ghz, overlap_pct, min_span_mhz, step_mean_mhz, kvco_lock_mhz_per_v, amplitude_v, band_settle_ns, tank_min_v, vco_power_mw, out_swing_mv, warm_start_error_mhz, stress_v; `fit()` gives the model every band at three VTUNEs |
| `sspd` (`benches/sspd.py`) | real tank, SSPD, pump and filter: aperture ramps, phase walk, on-resistance, closed sub-sampling loop from lock | static_error_ps, kss_ua_per_rad, t_ap_ps, ron_spread_pct, spur_dbc, stress_v |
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

CPU time of one run, measured here with `signoff sim` (one ngspice thread each): `vco` 10.5-13.3
CPU-minutes (11.1 min at tt and 14.1 at ff with the cores loaded, commit 0a52df3); `sspd` about 10 minutes nominal (aperture 1, lean runs 1.3, walk 5, Ron under 1, closed loop
3) and about 8 minutes a mismatch sample; `loop` about 19 minutes (aperture 1, four lean open-loop
runs 4, closed run 824 s). The slow corner runs longer. A whole `signoff run` on 8 cores is about an
hour, above the 30 minutes aimed at, because of the 30 mismatch samples of the sspd bench.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/design-notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet.
