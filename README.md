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
`signoff run signoff/kettle.toml` on each landing is the sign-off record. Rows of the logic's flow have no
bench yet. The logic rows come from `signoff sim signoff/kettle.toml logic --corner tt` on commit 5e4d511,
the RTL in Icarus around the model's hand-entered parameter sets of all three corners (not yet fits). Status is the
row's over the corners shown; open rows and their reasons are in `signoff/pending`.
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
| jitter, jitter_stretch | model.jitter_ps | <= 1.5 ps (1.2) | 1.24 (noise bench) | none | none | open: the tail bias share is not reliable and ss and ff stop; see Jitter estimate |
| range_low | vco.f_lo_ghz | <= 3.84 GHz | 3.562 | 3.394 | 3.737 | met (commit 0a52df3) |
| range_high | vco.f_hi_ghz | >= 4.00 GHz | 4.364 | 4.154 | 4.567 | met (commit 0a52df3) |
| band_overlap | vco.overlap_pct | >= 30 % | 59.9 | 53.0 | 64.2 | met (commit 0a52df3) |
| band_span (project) | vco.min_span_mhz | >= 80 MHz | 100.0 | 84.3 | 119.7 | met (commit 0a52df3) |
| band_settle (project) | vco.band_settle_ns | <= 100 ns | 44.8 | 49.6 | 40.8 | met (commit 0a52df3) |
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
| stress_vco | vco.stress_v | <= 1.98 V | 1.961 | 1.888 | 2.048 | open: ks_pulser's XPO at ff (see pending) |
| vco_power (project) | vco.vco_power_mw | <= 6.5 mW, tt | 5.71 | | | met (commit 0a52df3) |
| stress_sspd | sspd.stress_v | <= 1.98 V | 2.031 | 1.943 | none | open |
| stress_vco | vco.stress_v | <= 1.98 V | 1.997 | 1.888 | 2.089 | open |
| stress_sspd | sspd.stress_v | <= 1.98 V | 1.978 | 1.924 | none | open: not printed at ff |
| stress_blocks | model.stress_v | <= 1.98 V | - | - | - | not built (model) |
| stress_loop | loop.stress_v | <= 1.98 V | 2.050 | 1.969 | 2.115 | open |
| lock_typical | loop.residual_ps | <= 10 ps, tt | 2.6 | | | met |
| lock_typical_pfd_silent | loop.pfd_pulses | 0, tt | 0 | | | met |
| lock_every_corner | loop.residual_ps | <= 10 ps | 2.6 | 69.7 (t_ap not valid) | 112 | open: ss and ff |
| pfd_silent | loop.pfd_pulses | 0 | 0 | 0 | 20 | open: ff |
| model_agreement | loop.model_error_pct | <= 20 % | - | - | - | not built (model) |
| logic_failures | logic.failures | 0, tt | 0 | | | met (model's hand-entered sets) |
| logic_cases | logic.cases | >= 5, tt | 32 | | | met |
| calibration_failure_flagged | logic.calfail_flagged | >= 1, tt | 2 | | | met |
| reset_known | logic.reset_unknown | 0, tt | 0 | | | met (Icarus) |
| flow rows | flow.* | | - | | | not built |

At tt the whole loop settles from the 50 ps preset error to -2.6 ps with the PFD silent, drawing 14.9 mW
(`doc/lock_tt.png`). The open-loop gain measured on the way is K_ss = 3.5 uA/rad (sspd bench) and
Kvco = 128 MHz/V at the lock point in band 7 (loop bench), both before the VCO's amplitude loop;
`doc/tuning_tt.png` shows the 16 bands of the vco bench at tt on commit 0a52df3, with the loop.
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

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Icarus Verilog, Yosys, Python 3 with the
packages in `requirements.txt` (numpy, scipy, control, cocotb, matplotlib, pytest), and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means every failing item is on the pending list (`signoff/pending`).

```
make setup loop    # install the Python packages, then run the loop bench at tt
make test          # pytest, then signoff run on each configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`. The locked limits are in
`signoff/kettle.limits.toml`, a copy of the project's lock; `signoff/kettle.toml` adds the benches, the
cells, the project's own rows and the planted faults. Other targets: `make logic` (the logic bench
alone), `make rtl-synth` (Yosys synthesis of the logic, failing on a latch or an unmapped cell),
`make model-fit` (copies the model bench's fitted parameters into `model/corners/`), `make crossings`
(each block's shortest bench at the crossings of the ranges, `benches/crossings.toml`) and
`make phase-noise-plot`.

## Benches

| Bench | What runs | Main figures |
|---|---|---|
| `loop` (`benches/loop.py`) | lean open-loop search for the lock band and VTUNE, the model at that lock point (sspd walk and filter AC run), ten reference cycles of the whole PLL on transistors, and the settling run with the VCO and dividers as fitted sources | residual_ps, tail_ps, pfd_pulses, preset_error_ps, model_error_pct, check_slips, check_pfd_pulses, check_correction, power_mw, out_swing_mv, stress_v |
| `vco` (`benches/vco.py`) | VCO and coil with every real tank load and wire estimates: a 120 ns run from band 0 to 15, then the 16 bands at VTUNE 0.35 and 1.35 V warm-started from it | f_lo_ghz, f_hi_ghz, overlap_pct, min_span_mhz, amplitude_v, band_settle_ns, vco_power_mw, stress_v |
| `sspd` (`benches/sspd.py`) | real tank, SSPD, pump and filter at the corner's lock point: aperture from the switch-off edge, phase walk, on-resistance, closed sub-sampling loop; a mismatch sample runs the aperture, lock search and walk only | t_ap_ps, t_ap_spread_ps, static_error_ps, kss_ua_per_rad, window_ps, input_mean_error_v, input_min_v, junction_fwd_v, ron_spread_pct, spur_dbc, stress_v |
| `pfd` (`benches/pfd.py`) | PFD and FLL pump driven by the real reference buffer, a cycle-by-cycle sweep of the phase error in each zone, pump currents at three VCTRL levels | dz_narrow_ns, dz_wide_margin_ns, icp_up_ua, icp_dn_ua, cp_off_na, held_pulses, stress_v |
| `model` (`benches/model.py`) | the block fits (filter AC run, PFD, VCO bands, sspd walk at both VTUNE ends) at that corner, the z-domain model, the noise sources and the cold start with the logic | fitted parameters, bw_mhz, pm_deg, jitter_ps, lock_time_us, stress_v |
| `logic` (`benches/logic.py`, no corners) | the RTL in Icarus driven by cocotb from the model's plant at each corner's parameter set, then the reset test | failures, cases, calfail_flagged, reset_unknown |
| `noise` (`benches/noise.py`, in `benches/noise.toml`, not a sign-off bench) | the noise sources at the lock point of a committed model set and the jitter estimate | jitter_ps and each source's share |

Every bench is a Python command that writes plain ngspice decks into its run folder, runs them, and
measures with `kettle/` (raw-file reader, netlist flattener, crossings, phase error, spur, gate stress,
junction bias, aperture), which `tests/` checks on signals with known answers. Block testbenches used
while designing are in `benches/blocks/`; `benches/behavioural/ssloop.sp` is the behavioural
sub-sampling loop that came first. The model is in `model/` (`doc/model.md`), the logic in `rtl/`
(`doc/logic.md`).

The whole closed loop on transistors passes 30 minutes a corner with CI's other runs beside it, so the
loop bench makes the specification's two runs at every corner, and each figure names its run. Both
start as the sequencer leaves the loop at hand-over (wide dead zone, SSEN and FLLEN high), at the lock
band and VTUNE found by an open-loop search of the PLL without its PFD and FLL pump, with the filter
held at that VTUNE through the operating point, the tank at its common mode with a small kick, the PFD
cleared by DIVRST with the dividers, and the reference placed for a 50 ps phase error.

- The model at the lock point comes from the same command: the lock band's tuning law from the
  open-loop runs, K_ss, the static offset, t_ap and the pump window from the sspd bench's walk there,
  and the filter from its AC run. The FLL takes no part in the model's settling, because the error stays
  far inside the wide zone (the PFD is silent on transistors). It sets the length of the settling run
  (until its own transient, without static offset, stays below 2 ps for 10 cycles, printed as tail_ps)
  and gives model_error_pct.
- The check run is ten reference cycles of the whole PLL on transistors. It prints check_preset_error_ps,
  check_slips (reference cycles without exactly 32 VCO cycles), check_pfd_pulses, check_correction (+1
  when the pump's charge moves VTUNE the way that reduces the error), power_mw and out_swing_mv.
- The settling run keeps the reference buffer, SSPD, both pumps, PFD, filter, bias and output buffer on
  transistors, with the VCO as a phase integrator at f(VTUNE) of the lock band and DIVCK taken from the
  same phase. It prints preset_error_ps, residual_ps (largest phase error over the last 10 reference
  cycles) and pfd_pulses (UP and DN pulses over the last 20).

stress_v is the larger of the two runs' figures and the lock fit's.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is an
estimate from simulated sensitivities and device noise. `benches/noise.py` measures each source at the
corner, band and VTUNE of lock, and `model/noise.py` passes each through its transfer to the output
phase in the loop model (`model.loop.noise_transfers`) and integrates from 10 kHz to 30 MHz.

| Source | Injection point | How it is measured |
|---|---|---|
| VCO core devices | VCO phase | ISF from 20 charge kicks of 80 fC into VCOP in one transient; .noise of each cross-coupled device held at 24 bias points over a cycle; white noise through the cycle mean of ISF squared times the noise, flicker through the cycle mean of the ISF times its root |
| coil loss | VCO phase | .noise of the coil's short-circuit differential current, folded from the first three harmonics of the differential ISF |
| VCO tail device | VCO phase | .noise of the tail device at its mean running bias, times the pushing with the amplitude loop closed (a second run with 50 uA more tail current) |
| VCO tail bias | VCO phase | short-circuit noise current of everything on the tail gate (amplitude loop, bias block) by .noise, with the gate and the nodes that the tank's swing moves held at their running voltages, through the closed-loop response from a 10 fC kick on the tail gate (against the unkicked run) |
| sampler kT/C | reference phase | hold capacitance from the hold node's impedance at 100-200 MHz; 2kT/C referred to phase through the pump's gm, its window and K_ss |
| SSPD pump | VCTRL current | .noise of the pump's output current switched on, white part times the window's duty, slow part times its square |
| reference buffer | reference phase | the first stage's integrated .noise at its self-biased point over its slope at the edges that make REFCK rise |
| filter resistors | VTUNE voltage | 4kT/R of R and R3 in the fitted filter, open-circuit noise at VTUNE with the pump's output open |

Not counted: the sharpening stages after the buffer's first stage, the tail's noise near twice the
carrier, the varactor and bank bias resistors, the pump's output conductance, the VCO's load on
VTUNE in the filter noise, and the own noise of each node held for the tail gate's .noise.

Estimates at the lock point of each committed model set (`signoff sim benches/noise.toml noise
--corner C --samples 0`, schematic, commit 7676765 at tt and 21645c5 at ss and ff, which differ
only in code layout, VCO with its amplitude loop, model sets of that commit, which are hand-entered
starting sets and not fits). Shares are rms; they add in power.

| Corner | Lock point | Jitter | VCO tail bias | VCO core | Filter resistors | Pump | Coil | Sampler | Ref. buffer | Tail device | Free-running VCO L(1 MHz) | Closed-loop pushing |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | band 7, 0.899 V, 3.878 GHz | 1.24 ps | 1238 fs | 74 fs | 65 fs | 54 fs | 31 fs | 28 fs | 11 fs | 4 fs | -116.7 dBc/Hz | -4.1 MHz/mA |
| ss | band 4, 0.962 V | none | | | | | | | | | | |
| ff | band 11, 0.846 V | none | | | | | | | | | | |

At ss the tail gate's kick response is still moving 30 ns after the kick (the loop rings over some
40 ns there), and at ff the amplitude drifts by 2.4 % inside the bench's settled window, so both
stop at their checks. For the VCO before its amplitude loop (tail gate behind a passive low-pass)
the same bench read 0.83 ps at tt, 0.41 ps at ss and 1.48 ps at ff, nearly all of it the tail bias
(commit da4079b, design note "VCO: the tail bias noise sets the jitter"); `doc/phase_noise_ss.png`
is from that ss run.

The tail bias share is not reliable yet. At rest the amplitude loop's amplifier does not sit where
it runs, because its detector input is a peak-hold node whose mean is not its effective value, and
the share moves with the nodes that are held to put it there: 1.24 ps at tt with the detector
output, one detector gate and the replica held, 0.18 ps with the amplifier's mirror node held as
well (design note "Noise estimate: the VCO's amplitude loop"). Every other source together gives
about 0.12 ps. The bench takes about 8 CPU-minutes a corner, twice the 4 aimed at, most of it the
ISF run and the tail gate's kick run. `make phase-noise-plot` redraws `doc/phase_noise_ss.png`
once the bench runs through at ss.

![phase noise by source at ss](doc/phase_noise_ss.png)

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/logic.md`: the control logic, its sequence, band search, lock detection and registers.
- `doc/design-notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet.
