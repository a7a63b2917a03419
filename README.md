# kettle-sampler

kettle-sampler is a 3.84-4.00 GHz sub-sampling PLL on SKY130 (sky130A), the sampling clock of a
high-speed ADC. A 120-125 MHz reference is multiplied by 32. In lock, a bootstrapped sub-sampling
phase detector (SSPD) samples the LC tank directly at each reference edge and steers a small charge
pump, so the divider is out of the loop and its noise is not multiplied by N squared. The sampling
switches sit in isolated p-wells inside deep n-well with their gates boosted above the input, which keeps
their on-resistance low and flat across the tank swing at 1.8 V. The sampling instant is REFCK's rising
edge through two sized inverters, 90-105 ps after REFCK. Each sampler tracks through the reference's low
half and holds through its high half, while a matched dummy sampler on the same input does the opposite,
so the tank sees the same load all the time. A native source follower in each sampler supplies the
boost plate and the wells, so the AC-coupled input gives no switched charge. The pump runs for exactly
one period of the divide-by-2 output (two VCO periods) after each sample. A divider-based PFD and charge
pump with a selectable dead zone acquire frequency and fall silent once the SSPD holds the phase. The
output is a CML buffer driving the ADC clock input. Every analog block is a hand-written transistor
netlist in `cells/`.

```
 REFIN --50R--[ks_refbuf]--REFCK--+---------------------------------+-------------------+
                    \--CKLOG (fref/2) --> logic                     |                   |
                                                                    v                   v
                 +----------------- ks_sspd -----------------+   [ks_pfd] dead zone (DZSEL)
  tank --Cc--->  | 2x ks_bootsw -> hold -> ks_sscp <- ks_pulser |      | UP/DN (also to logic)
                 | 2x ks_bootsw (dummies, opposite half)  ^ Q2 |      |
                 +--------------------------+------- SSEN ----+   [ks_cp] FLLEN
                                            v                          v
                              VCTRL ------ [ks_lpf] R C1 C2, R3 C3 (PRESET) ---- VTUNE
                                                                                   |
   B[3:0] ----------------------------------------------------------------> [ks_vco] + [ks_coil]
                                                                             | tank VCOP/VCON
   ADC clock <- OUTP/OUTN (100 fF each) <- [ks_outbuf] CML <-----------------+
                                           [ks_div2] TSPC <------------------+-> Q2 -> [ks_div16] -> DIVCK, TAP16
   [ks_bias]: constant-gm currents for the VCO's amplitude loop, SSPD pump, FLL pump and CML tail
```

The top-level netlist is `cells/ks_pll.spice`; the SSPD's own level is `cells/ks_sspd.spice`.

## Results

Every figure is from the schematic (no block is drawn yet) and, unless named otherwise, from the whole
`signoff run signoff/kettle.toml` of commit 171c75d on 8 cores (`bash .ci/run` on a clean clone, empty
HOME; see CI time). Its last line was `SIGNOFF OPEN`: every row that missed is in `signoff/pending`,
with its reason. The three planted faults were each caught in that run.

| Row | Figure (run) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| lock_typical | loop.residual_ps (settling run) | <= 10 ps, tt | 0.464 | | | met |
| lock_typical_pfd_silent | loop.pfd_pulses (settling run) | 0, tt | 0 | | | met |
| lock_every_corner | loop.residual_ps (settling run) | <= 10 ps | 0.464 | 2.341 | 21.8 | open: the ff loop's slow tail |
| pfd_silent | loop.pfd_pulses (settling run) | 0 | 0 | 0 | 0 | met |
| model_agreement | loop.model_error_pct (settling run and model) | <= 20 % | 13.6 | 4.76 | 34.0 | open at ff: the transistor loop settles about twice as slowly as the model |
| power | loop.power_mw (ten transistor cycles) | <= 36 mW, tt | 12.6 | | | met |
| output_swing | loop.out_swing_mv (ten transistor cycles) | >= 400 mV | 842.1 | 725.0 | 842.9 | met |
| spur | sspd.spur_dbc | <= -40 dBc | -44.6 | -43.1 | -48.1 | met |
| spur_stretch | sspd.spur_dbc | <= -45 dBc | -44.6 | -43.1 | -48.1 | open (stretch) |
| switch_flatness | sspd.ron_spread_pct | <= 25 % | 13.9 | 13.6 | 14.3 | met |
| bandwidth_min, bandwidth_max | model.bw_mhz, every band and VTUNE end at 120 and 125 MHz | 2-5 MHz | 3.832-4.616 | 2.091-2.449 | 2.823-3.456 | met |
| phase_margin | model.pm_deg | >= 55 deg | 61.8-63.1 | 65.1-65.4 | 62.0-62.3 | met |
| lock_time | model.lock_time_us | <= 30 us | 11.7 | 13.0 | 10.5 | met |
| jitter, jitter_stretch | model.jitter_ps (estimate) | <= 1.5 (1.2) ps | 0.464 | 0.780 | 0.484 | met |
| logic_failures, logic_cases | logic.failures, logic.cases | 0, >= 5 | 0 of 32 | | | met |
| calibration_failure_flagged | logic.calfail_flagged | >= 1 | 2 | | | met |
| reset_known | logic.reset_unknown | 0 | 0 | | | met |
| flow_clean, flow_setup, flow_hold | flow.violations, flow.setup_slack_ns, flow.hold_slack_ns (stock OpenROAD flow, slow and fast Liberty in one run) | 0, >= 0 ns, >= 0 ns | 0, 1.84, 0.11 | | | met |
| static_error | sspd.static_error_ps | <= 10 ps | 7.484 | 2.481 | 7.732 | met |
| static_error_mismatch | sspd.static_error_ps, 10 samples a corner | <= 10 ps | 22.4 (6 of 10 over) | 29.8 (4 over, one gave no value) | 21.2 (2 over) | open |
| stress_vco | vco.stress_v | <= 1.98 V | 1.903 | 1.811 | 1.996 | open: ks_pulser's sampling path at ff |
| stress_sspd | sspd.stress_v | <= 1.98 V | 1.931 | 1.849 | 2.000 | open at ff: the on-resistance deck's kit inverter, then ks_pulser's sampling path |
| stress_blocks | model.stress_v | <= 1.98 V | 1.903 | 1.813 | 1.996 | open: ks_pulser's sampling path at ff |
| stress_loop | loop.stress_v | <= 1.98 V | 1.903 | 1.801 | 1.996 | open: ks_pulser's sampling path at ff |
| range_low, range_high | vco.f_lo_ghz, vco.f_hi_ghz | <= 3.84, >= 4.00 GHz | 3.558, 4.357 | 3.391, 4.148 | 3.732, 4.558 | met |
| band_overlap | vco.overlap_pct | >= 30 % | 59.9 | 53.1 | 64.2 | met |

The mismatch samples in that run (static error, signed, ps): tt 13.9, 6.1, 8.8, 18.7, 18.2, 14.3, 10.9,
0.3, -16.3, 22.4; ss 16.5, 0.1, 4.0, 24.5, 23.1, 11.9, 8.9, -14.8, none, 29.8; ff -4.1, -9.6, -6.5, -1.6,
-2.6, -1.5, -5.4, -11.9, -21.2, 3.3. The ss sample 9 gave no value: its pump charge was already +7.8 fC
at the walk's first cycle (-24 ps) and rose from there, so its zero lies below the walk's range (about
-50 ps by the walk's slope). The samples now run on the samples' deck and are new draws (design note on
the sample deck), so they are not those of earlier runs seed for seed.

Project rows (signoff/kettle.toml):

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| sspd_input_mean | sspd.input_mean_error_v | <= 0.1 V | 0.091 | 0.114 | 0.064 | open |
| sspd_input_min | sspd.input_min_v | >= 0 V | 0.134 | 0.127 | 0.120 | met |
| sspd_junction_forward | sspd.junction_fwd_v | <= 0.3 V | 0.456 | 0.477 | 0.485 | open |
| sspd_sample_deck | sspd.sample_deck_offset_ps | <= 0.5 ps | 0.052 | 0.070 | 0.065 | met |
| sspd_aperture_placement | sspd.t_ap_spread_ps | <= 1 ps | 0.394 | 0.096 | 0.394 | met |
| loop_preset_error | loop.preset_error_ps (settling run) | 45-55 ps | 49.9 | 49.7 | 50.0 | met |
| loop_check_preset_error | loop.check_preset_error_ps | 45-55 ps | 49.4 | 49.4 | 49.5 | met |
| loop_check_count | loop.check_slips | 0 | 0 | 0 | 0 | met |
| loop_check_pfd_silent | loop.check_pfd_pulses | 0 | 0 | 0 | 0 | met |
| loop_check_correction | loop.check_correction | +1 | 1 | 1 | 1 | met |
| pfd_dz_narrow | pfd.dz_narrow_ns | <= 0.2 ns | 0.141 | 0.188 | 0.118 | met |
| pfd_dz_wide_margin | pfd.dz_wide_margin_ns | >= 0 | 0.304 | 0.551 | 0.131 | met |
| pfd_rst_held | pfd.held_pulses | 0 | 0 | 0 | 0 | met |
| pfd_cp_off | pfd.cp_off_na | <= 1 nA | 0.002 | 0.190 | 0.003 | met |
| pfd_stress | pfd.stress_v | <= 1.98 V | 1.886 | 1.782 | 1.977 | met |
| band_span | vco.min_span_mhz | >= 80 MHz | 99.7 | 84.1 | 119.2 | met |
| band_settle | vco.band_settle_ns | <= 100 ns | 44.3 | 50.0 | 39.1 | met |
| vco_power | vco.vco_power_mw | <= 6.5 mW, tt | 5.75 | | | met |

The sspd, loop and model benches now start the tank the way a power-up does and measure it once its
amplitude loop has settled (design notes on the sspd bench's amplitude start and on the model's K_ss
walk): from the DC operating point the tail starts at full current, the tank swings 1.3-1.8 V and its
frequency moves 65-160 MHz over the first 60-80 ns, which had put every lock point, walk and K_ss off.
With K_ss read where the loop runs (3.78-3.90 uA/rad at tt, 1.97-2.13 at ss), the filter was re-sized from
the model's fit (`ks_lpf`: R 3.62 kohm, C1 117 pF, C2 2.6 pF, C3 0.5 pF, 0.060 mm2; design note on the
filter re-size). The loop bench judges its settling run against the corner's fitted model, which holds the
sub-sampling pump to the plateau its walks measure (about 14 fC a cycle at tt, half the sine law's peak;
design note on the pump's plateau): model_error_pct is 13.6 % at tt. At tt the settling run goes from the
49.9 ps preset through zero, undershoots by about 2 ps and ends at 0.46 ps after 74 cycles with the PFD
silent (`doc/lock_tt.png` is from an earlier run of the same bench). The ten cycles on transistors hold
the count, keep the PFD silent and correct the right way at every corner, drawing 12.6 mW at tt. At ff
the transistor loop first moves away from lock for three cycles, settles about twice as slowly as the
model and still sits about 20 ps from lock at its end (design note on the ff settling run's slow tail).

The VCO holds its amplitude with a loop on its tail (`ks_vco`: a peak detector on the tank against a
replica follower on a VDD ladder tap, an OTA on the PMOS tail gate). On the vco bench the held
differential peak amplitude is 0.84-0.98 V over tt, ss, ff and both crossings (design note on the
amplitude loop), every band spans at least 80 MHz, and Kvco at the lock point is 157-208 MHz/V, above
the 90-100 MHz/V of the plan because the span rule leaves no room for a narrower varactor.
`doc/tuning_tt.png` shows the 16 bands at tt.

![lock at tt](doc/lock_tt.png)
![bands at tt](doc/tuning_tt.png)

### CI time

The whole `bash .ci/run` of commit 171c75d on a clean clone (8 cores, empty HOME) took 81.5 minutes:
pytest and `make model-check` 1 minute, the rows 70 minutes, the faults 11 minutes. The last line was
`SIGNOFF OPEN`. That is over the 60 minutes allowed (`ci_time` in signoff/pending). A nice'd `make
crossings` ran beside it for the whole run, at the lowest priority.

Wall minutes in that run, from the start of `signoff run`:

| Runs | Started | Ended | Wall |
|---|---|---|---|
| loop tt, ss, ff | 0.8 | 33.6, 49.0, 45.0 | 32.8, 48.2, 44.3 (settling runs 24, 39 and 35) |
| sspd nominal tt, ss, ff | 0.8 | 32.5, 25.8, 29.4 | 31.7, 25.1, 28.6 |
| model tt, ss; ff | 0.8; 25.8 | 36.1, 34.6; 58.6 | 35.3, 33.8; 32.7 |
| logic; flow | 29.4; 31.6 | 31.6; 40.2 | 2.2; 8.6 |
| 30 mismatch samples | 32-55 | 36-60 | 3.9-6.0 each, 4.7 on average |
| vco tt, ss, ff | 57-58 | 66-68 | 8.8-9.6 |
| pfd tt, ss, ff | 59 | 69-71 | 10.5-11.3 |
| faults (pfd at three corners, logic, model check) | 71 | 81.5 | 10.8 |

For its first 45 minutes the tool runs eight benches, and with their own two to four ngspice runs each,
11-17 ngspice processes share the 8 cores. The rows' order in the lock puts the samples before the vco and
pfd benches, and the faults after all rows.

What changed since the whole run of 7c0695f, where at 64 minutes the samples still ran and the vco, pfd
and fault runs had not started:
- sspd: a mismatch sample runs on the samples' deck, with the PFD and divide-by-16 as their input
  charge (design note on the sample deck). It takes 3.9-6.0 minutes in the whole run, against 8-10.
  The nominal run walks the same deck beside its spur run and holds it to the whole deck
  (sspd_sample_deck).
- model: the K_ss walks run on the same deck.
- loop: t_ap comes from the sspd bench's table in place of its own aperture run, and two ngspice runs
  go at a time.
- vco: the 32 tuning points run as four ngspice runs side by side (at tt in `signoff sim`, beside other
  benches: 6.2 minutes against 9.2, the same figures).
- New in the run: the flow bench (8.6 minutes, three cores).

The loop at ss is the longest run. Its settling run (136 reference cycles, set by the model's own
transient) took 39 minutes. After it, the run's length comes from the samples and from the vco, pfd and
fault runs queued behind them.

## Running it

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts' flow under `$FLOW_HOME` (for the logic's layout), Python 3 with the
packages in `requirements.txt` (numpy, scipy, control, cocotb, matplotlib, pytest), and `signoff`, the
project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means every failing item is on the pending list (`signoff/pending`).

```
make setup loop    # install the Python packages, then run the loop bench at tt
make test          # pytest, make model-check, then signoff run on each configuration in signoff/
```

`.ci/run` installs what it uses and calls `make test`. The locked limits are in
`signoff/kettle.limits.toml`, a copy of the project's lock; `signoff/kettle.toml` adds the benches, the
cells, the project's own rows and the planted faults. Other targets: `make logic` (the logic bench
alone), `make rtl-synth` (Yosys synthesis of the logic, failing on a latch or an unmapped cell),
`make flow` (the logic through the stock OpenROAD flow in `build/flow`, then its figures; `doc/logic.md`, Layout), `make model-fit` (copies the model bench's fitted parameters into `model/corners/`), `make model-check` (the committed corner models against the filter as drawn at tt, ss and ff, in seconds; `make test` runs it before the sign-off), `make crossings`
(each block's shortest bench at the crossings of the ranges, `benches/crossings.toml`), `make
track-dependence` (the sspd bench at tt with the samplers' track, the reference's low half, at 0.73 and
1.35 times) and `make phase-noise-plot`.

## Benches

| Bench | What runs | Main figures |
|---|---|---|
| `loop` (`benches/loop.py`) | lean open-loop search for the lock band and VTUNE from the corner's tabled lock point, t_ap from the sspd bench's table, the corner's fitted model with this run's lock-band law and filter AC run, ten reference cycles of the whole PLL on transistors, and the settling run with the VCO and dividers as fitted sources; two ngspice runs at a time | residual_ps, tail_ps, pfd_pulses, preset_error_ps, model_error_pct, check_slips, check_pfd_pulses, check_correction, power_mw, out_swing_mv, stress_v |
| `vco` (`benches/vco.py`) | VCO and coil with every real tank load and wire estimates: a 120 ns run from band 0 to 15, then the 16 bands at VTUNE 0.35 and 1.35 V warm-started from it, as four ngspice runs side by side | f_lo_ghz, f_hi_ghz, overlap_pct, min_span_mhz, amplitude_v, band_settle_ns, vco_power_mw, stress_v |
| `sspd` (`benches/sspd.py`) | real tank, SSPD, pump and filter at the corner's lock point in the loop's lock band: aperture from the switch-off edge, phase walk, plateau walk over a quarter VCO period each side, on-resistance with the switch clocked through the reference buffer and pulser, closed sub-sampling loop, the filter's R from an operating point; two ngspice runs at a time besides the main one (the aperture beside the lock search, the samples' deck and the plateau walk beside the closed loop); a mismatch sample runs a lock run at that point and the walk only, with the nominal run's t_ap and amplitude state, which the nominal run checks, on the samples' deck (the PFD and divide-by-16 as their input charge), which the nominal run holds to the whole deck | t_ap_ps, t_ap_spread_ps, refck_to_ckb_ps, static_error_ps, sample_deck_offset_ps, kss_ua_per_rad, kss_r_mv_per_rad, window_ps, window_vco_cycles, plateau_up_fc, plateau_down_fc, plateau_asymmetry_pct, switch_on_step_mv, input_mean_error_v, input_min_v, junction_fwd_v, ron_spread_pct, spur_dbc, stress_v |
| `pfd` (`benches/pfd.py`) | PFD and FLL pump driven by the real reference buffer, a cycle-by-cycle sweep of the phase error in each zone, pump currents at three VCTRL levels | dz_narrow_ns, dz_wide_margin_ns, icp_up_ua, icp_dn_ua, cp_off_na, held_pulses, stress_v |
| `model` (`benches/model.py`) | the block fits (filter AC run, PFD, VCO bands, sspd walk on the samples' deck at both VTUNE ends with the pump's plateau on each side; t_ap from the sspd bench's table) at that corner, the z-domain model, the noise sources and the cold start with the logic; independent parts two ngspice runs at a time | fitted parameters, bw_mhz, pm_deg, jitter_ps, lock_time_us, stress_v |
| `logic` (`benches/logic.py`, no corners) | the RTL in Icarus driven by cocotb from the model's plant at each corner's parameter set, then the reset test | failures, cases, calfail_flagged, reset_unknown |
| `flow` (`benches/flow.py`, no corners) | `flow/run.sh`: the logic through the stock OpenROAD-flow-scripts flow for sky130hd with slow and fast Liberty, 5 % derate (`flow/ks_logic.sdc`), then its final reports | violations (routing DRC, antenna, slew, capacitance, fanout), setup_slack_ns, hold_slack_ns, cell_area_um2, power_slow_mw, power_fast_mw |
| `noise` (`benches/noise.py`, in `benches/noise.toml`, not a sign-off bench) | the noise sources at the lock point of a committed model set and the jitter estimate | jitter_ps and each source's share |

Every bench is a Python command that writes plain ngspice decks into its run folder, runs them, and
measures with `kettle/` (raw-file reader, netlist flattener, crossings, phase error, spur, gate stress,
junction bias, aperture), which `tests/` checks on signals with known answers. Block testbenches used
while designing are in `benches/blocks/`; `benches/behavioural/ssloop.sp` is the behavioural
sub-sampling loop that came first. The model is in `model/` (`doc/model.md`), the logic in `rtl/`
(`doc/logic.md`), its flow in `flow/`.

The whole closed loop on transistors passes 30 minutes a corner with CI's other runs beside it, so the
loop bench makes the specification's two runs at every corner, and each figure names its run. Both
start as the sequencer leaves the loop at hand-over (wide dead zone, SSEN and FLLEN high), at the lock
band and VTUNE found by an open-loop search of the PLL without its PFD and FLL pump, with the filter
held at that VTUNE through the operating point, the tank at its common mode with a small kick, the PFD
cleared by DIVRST with the dividers, and the reference placed for a 50 ps phase error.

- The model is the corner's fitted one (`model/corners`, written by `make model-fit` from the model
  bench): K_ss at the lock VTUNE, the static offset, t_ap, the pump window and its plateau on each side,
  with the lock band's tuning law from this bench's open-loop runs and the filter from its AC run. The
  bench fails when the corner file's t_ap is not its own (a stale file). The FLL takes no part in the
  model's settling, because the error stays far inside the wide zone (the PFD is silent on transistors).
  The model sets the length of the settling run (until its own transient, without static offset, stays
  below 2 ps for 10 cycles, printed as tail_ps) and gives model_error_pct.
- The check run is ten reference cycles of the whole PLL on transistors. It prints check_preset_error_ps,
  check_slips (reference cycles without exactly 32 VCO cycles), check_pfd_pulses, check_correction (+1
  when the pump's charge moves VTUNE the way that reduces the error), power_mw and out_swing_mv.
- The settling run keeps the reference buffer, SSPD, both pumps, PFD, filter, bias and output buffer on
  transistors, with the VCO as a phase integrator at f(VTUNE) of the lock band and DIVCK taken from the
  same phase. It prints preset_error_ps, residual_ps (largest phase error over the last 10 reference
  cycles) and pfd_pulses (UP and DN pulses over the last 20).

stress_v is the largest over the open-loop, check and settling runs. The bench runs up to two ngspice
runs at a time: the two open-loop runs about the corner's tabled lock point, then the check run beside the
settling run, which starts as soon as the search has ended (design note "Loop bench:
the lock fit held the settling run back"). The open-loop and check decks start with the VCO's amplitude
loop held at the sspd bench's settled state for its corner (design note on the tank decks' start).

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
- `doc/logic.md`: the control logic, its sequence, band search, lock detection, registers, constraints and layout.
- `doc/model.md`: the z-domain loop model, its parameters and how each is fitted.
- `doc/crossings.md`: each block's bench at the crossings of the specification's ranges, failures too.
- `doc/design-notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet.
