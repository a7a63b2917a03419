# kettle-sampler

kettle-sampler is a 3.84-4.00 GHz sub-sampling PLL on SKY130 (sky130A), the sampling clock of a
high-speed ADC. A 120-125 MHz reference is multiplied by 32. The reference is specified as a 1 V
peak-to-peak square or sine at REFIN from a 50 ohm source, AC-coupled on chip into the reference
buffer's self-biased input; every testbench of the project drives a 1 V peak-to-peak square with
100 ps edges through 50 ohm. A larger swing, such as a 0 to 1.8 V CMOS square, overstresses the
buffer's input stage when it starts. In lock, a bootstrapped sub-sampling
phase detector (SSPD) samples the LC tank directly at each reference edge and steers a small charge
pump, so the divider is out of the loop and its noise is not multiplied by N squared. The sampling
switches sit in isolated p-wells inside deep n-well with their gates boosted above the input, which keeps
their on-resistance low and flat across the tank swing at 1.8 V. The sampling instant is REFCK's rising
edge through two sized inverters, 69-105 ps after REFCK (t_ap at ff, tt and ss in the
schematic whole run of aafb821). Each sampler tracks through the reference's low
half and holds through its high half, while a matched dummy sampler on the same input does the opposite,
so the tank sees the same load all the time. A native source follower in each sampler supplies the
boost plate and the wells and slews with the tank, so the AC-coupled input gives no switched charge. The pump runs for exactly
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
   B[3:0], SSEN (amplitude loop slow in lock) -----------------------------> [ks_vco] + [ks_coil]
                                                                             | tank VCOP/VCON
   ADC clock <- OUTP/OUTN (100 fF each) <- [ks_outbuf] CML <-----------------+
                                           [ks_div2] TSPC <------------------+-> Q2 -> [ks_div16] -> DIVCK, TAP16
   [ks_bias]: constant-gm currents for the VCO's amplitude loop, SSPD pump, FLL pump and CML tail
```

The top-level netlist is `cells/ks_pll.spice`; the SSPD's own level is `cells/ks_sspd.spice`.

## Results

Every figure is from the schematic (no block is drawn yet) and, unless named otherwise, from the whole
`signoff run signoff/kettle.toml` of commit aafb821 on 8 cores (`bash .ci/run` on a clean clone, empty
HOME, the machine to itself; see CI time). The cells changed after it (XCD4 in ks_bootsw, XCA1 in ks_pulser); the
figures that the whole run of c6ee3c8 on the present cells moved are listed in CI time. Every row that missed is in `signoff/pending`, with its reason. Each bench
that locks the loop runs at the band and VTUNE that the logic's cold start picks on the corner's
committed model: band 6 at tt, band 2 at ss and band 11 at ff (the loop's settling run before d0d5c38
ran ff at band 13 and ss at band 3).

| Row | Figure (run) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| lock_typical | loop.residual_ps (settling run) | <= 10 ps, tt | 4.10 |  |  | met |
| lock_typical_pfd_silent | loop.pfd_pulses (settling run) | 0, tt | 0 |  |  | met |
| lock_every_corner | loop.residual_ps (settling run) | <= 10 ps | 4.10 | 4.47 | 5.95 | met |
| pfd_silent | loop.pfd_pulses (settling run) | 0 | 0 | 0 | 0 | met |
| model_agreement | loop.model_error_pct (settling run and the model built from this run's walks) | <= 20 % | 12.0 | 5.5 | 16.9 | met |
| power | loop.power_mw (ten transistor cycles) | <= 36 mW, tt | 17.9 |  |  | met |
| output_swing | loop.out_swing_mv (ten transistor cycles) | >= 400 mV | 843 | 723 | 844 | met |
| spur | sspd.spur_dbc | <= -40 dBc | -45.3 | -44.2 | -48.0 | met |
| spur_stretch | sspd.spur_dbc | <= -45 dBc | -45.3 | -44.2 | -48.0 | open at ss (stretch) |
| switch_flatness | sspd.ron_spread_pct | <= 25 % | 7.8 | 18.4 | 5.7 | met |
| bandwidth_min, bandwidth_max | model.bw_mhz (sampled loop), every band and VTUNE end at 120 and 125 MHz | 2-5 MHz | 3.11-4.45 | 2.16-3.68 | 3.60-4.78 | met |
| phase_margin | model.pm_deg (sampled loop) | >= 55 deg | 64.7-66.2 | 64.6-66.8 | 63.3-64.0 | met |
| lock_time | model.lock_time_us (worst cold start over 120, 122.5 and 125 MHz and four divider offsets) | <= 30 us | 15.0 | 13.0 | 10.1 | met |
| jitter, jitter_stretch | model.jitter_ps (estimate, one held node: Jitter estimate) | <= 1.5 (1.2) ps | 0.115 | 0.144 | 0.104 | met |
| logic_failures, logic_cases | logic.failures, logic.cases | 0, >= 5 | 0 of 39 |  |  | met |
| calibration_failure_flagged | logic.calfail_flagged | >= 1 | 2 |  |  | met |
| reset_known | logic.reset_unknown | 0 | 0 |  |  | met |
| flow_clean, flow_setup, flow_hold | flow.violations, flow.setup_slack_ns, flow.hold_slack_ns (stock OpenROAD flow, slow and fast Liberty in one run) | 0, >= 0 ns, >= 0 ns | 0, 1.84, 0.12 | | | met |
| static_error | sspd.static_error_ps | <= 10 ps | 0.84 | 5.58 | 2.95 | met |
| static_error_mismatch | sspd.static_error_ps, 10 samples a corner | <= 10 ps | 3.76 | 6.30 | 5.07 | met |
| stress_vco | vco.stress_v | <= 1.98 V | 1.887 | 1.805 | 1.977 | met |
| stress_sspd | sspd.stress_v | <= 1.98 V | 1.894 | 1.812 | 1.975 | met |
| stress_blocks | model.stress_v | <= 1.98 V | 1.895 | 1.808 | 1.979 | met |
| stress_loop | loop.stress_v | <= 1.98 V | 1.893 | 1.813 | 1.974 | met |
| range_low, range_high | vco.f_lo_ghz, vco.f_hi_ghz | <= 3.84, >= 4.00 GHz | 3.546, 4.334 | 3.379, 4.127 | 3.720, 4.535 | met |
| band_overlap | vco.overlap_pct | >= 30 % | 59.6 | 54.9 | 64.1 | met |

Static error of the mismatch samples, signed (ps), and their statistics; each sample prints its own
REFCK-to-CKB delay beside its static error:

- tt: -0.3, -2.4, -2.2, -2.1, -3.8, -2.0, -2.8, -1.9, -0.4, -2.3.
- ss: 6.3, 4.4, 4.2, 4.6, 3.0, 4.5, 3.6, 4.4, 6.3, 4.5.
- ff: -1.8, -4.0, -3.7, -3.7, -5.1, -3.6, -4.1, -3.7, -2.1, -4.0.

| Corner | Samples | Mean, sigma (ps) | Mean's size + 3 sigma (ps) | Largest (ps) | REFCK-to-CKB sigma (ps) | Slope (ps/ps) | Correlation |
|---|---|---|---|---|---|---|---|
| tt | 10 | -2.02, 1.03 | 5.13 | 3.76 | 0.29 | -0.6 | -0.16 |
| ss | 10 | 4.57, 1.02 | 7.65 | 6.30 | 0.42 | -0.3 | -0.13 |
| ff | 10 | -3.58, 0.95 | 6.44 | 5.07 | 0.19 | -0.4 | -0.09 |

Project rows (signoff/kettle.toml):

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| sspd_aperture | sspd.t_ap_ps | <= 300 ps | 86.8 | 104.8 | 69.3 | met |
| sspd_pump_window | sspd.window_vco_cycles | 1.8-2.2 | 2.01 | 1.98 | 2.01 | met |
| sspd_kss_r | sspd.kss_r_mv_per_rad | 10.2-13.8 mV/rad | 12.99 | 11.50 | 12.00 | met |
| sspd_plateau_symmetry | sspd.plateau_asymmetry_pct | <= 10 % | 2.7 | 2.7 | 9.1 | met |
| sspd_static_nominal | model.static_offset_ends_ps (samples' deck, both VTUNE ends of the lock band) | <= 4 ps | 1.36 | 6.11 | 2.96 | open at ss |
| sspd_switch_on_step | sspd.switch_on_step_mv | <= 10 mV | 27.9 | 32.5 | 50.0 | open |
| sspd_input_mean | sspd.input_mean_error_v | <= 0.1 V | 0.0010 | 0.0003 | 0.0004 | met |
| sspd_input_min | sspd.input_min_v | >= 0 V | 0.555 | 0.530 | 0.565 | met |
| sspd_junction_forward | sspd.junction_fwd_v | <= 0.3 V | 0.73 | 0.62 | 0.83 | open |
| sspd_sample_deck | sspd.sample_deck_offset_ps | <= 0.5 ps | 0.034 | 0.074 | 0.017 | met |
| sspd_aperture_placement | sspd.t_ap_spread_ps | <= 1 ps | 0.103 | 0.011 | 0.571 | met |
| pump_kss_r_tracking | pump.kss_r_dev_pct (the corner's process at -40/125 C, 1.71/1.89 V) | <= 5 % | 10.3 | 7.3 | 23.0 | open |
| pump_steering | pump.zero_charge_diff_fc | <= 0.1 fC | 1.40 | 1.51 | 1.35 | open |
| pump_stress | pump.stress_v | <= 1.98 V | 1.970 | 1.973 | 1.965 | met |
| loop_preset_error | loop.preset_error_ps (settling run) | 45-55 ps | 49.7 | 50.1 | 49.7 | met |
| loop_check_preset_error | loop.check_preset_error_ps | 45-55 ps | 49.4 | 49.2 | 49.5 | met |
| loop_check_count | loop.check_slips | 0 | 0 | 0 | 0 | met |
| loop_check_pfd_silent | loop.check_pfd_pulses | 0 | 0 | 0 | 0 | met |
| loop_check_correction | loop.check_correction | +1 | 1 | 1 | 1 | met |
| pfd_dz_narrow | pfd.dz_narrow_ns | <= 0.2 ns | 0.130 | 0.172 | 0.108 | met |
| pfd_dz_wide_margin | pfd.dz_wide_margin_ns | >= 0 | 0.295 | 0.547 | 0.140 | met |
| pfd_rst_held | pfd.held_pulses | 0 | 0 | 0 | 0 | met |
| pfd_cp_off | pfd.cp_off_na | <= 1 nA | 0.005 | 0.189 | 0.005 | met |
| pfd_stress | pfd.stress_v | <= 1.98 V | 1.888 | 1.788 | 1.979 | met |
| band_span | vco.min_span_mhz | >= 80 MHz | 98.2 | 87.0 | 117.4 | met |
| band_settle | vco.band_settle_ns | <= 100 ns | 44.8 | 64.5 | 38.8 | met |
| vco_power | vco.vco_power_mw | <= 6.5 mW, tt | 5.66 |  |  | met |
| refbuf_cklog_period | refbuf.cklog_period_ref (each CKLOG period after the first four; at ss with -40 C) | 1.99-2.01 |  | 2.000 |  | met |
| divider_q2_ratio | divider.q2_ratio (each Q2 period at 3.84, 3.92, 4.00 and 4.06 GHz, 0.84 V; at ss with -40 C) | 1.75-2.25 |  | 1.988-2.012 |  | met |
| divider_tap16_ratio | divider.tap16_ratio (as above) | 15.75-16.25 |  | 15.97-16.03 |  | met |
| divider_divck_ratio | divider.divck_ratio (as above) | 31.75-32.25 |  | 32.00 |  | met |

### Lock points

| Corner | Cold start on the committed model | Loop bench (open-loop secant) | sspd bench | Kvco at lock (model bench) |
|---|---|---|---|---|
| tt | band 6, 0.558 V | band 6, 0.500 V | band 6, 0.498 V | 199 MHz/V |
| ss | band 2, 0.542 V | band 2, 0.467 V | band 2, 0.480 V | 178 MHz/V |
| ff | band 11, 0.686 V | band 11, 0.654 V | band 11, 0.656 V | 221 MHz/V |

`kettle/lockpoint.py` runs the logic's cold start (the RTL in Icarus around the model's plant, about 10 s)
on `model/corners/CORNER.json` in every run of the loop, sspd (and each mismatch sample) and noise
benches; no bench keeps a table of lock points. The loop bench walks the pump at its own lock point on the
samples' deck and builds the model it compares with from those walks (R4-10). Walked against the
committed corner files: K_ss 3.88, 2.78 and 4.28 uA/rad against 3.97, 2.98 and 4.69; the static offset
-0.85, +5.54 and -3.11 ps against -0.64, +5.90 and -2.65 ps at tt, ss and ff. At ff's band 11 the
settling run ends at 5.9 ps with model_error_pct 16.9 %.
The model bench's lock time is the worst cold start of the logic around the corner's fitted model over
the reference range, each reference at four divider offsets over one VCO period: at 120, 122.5 and 125
MHz, 15.0, 12.4 and 12.5 us at tt, 12.7, 12.7 and 13.0 us at ss, 10.1, 9.4 and 9.5 us at ff. Up to
9cd1656 the model's PFD could lose a DIVCK edge as it crossed REFCK at the hand-over, which cost one start
at ff in c6ee3c8's run a second search (design note on the lost DIVCK edge). Lock rises
after seven quiet windows in HANDOVER, so the phase error at lock is within about 1 ps of the static
offset (design note on the lock after the hand-over's tail).
The loop decks hold the pulser's window shut through their operating point: at ff it had come out open and
the pump's zero-input current lifted VCTRL by 5 mV before the first reference edge, which started the check
run at 40.5 ps (design note on the check run's start at band 11).

### The SSPD and its pump

The SSPD's sampling instant is REFCK through two sized inverters: t_ap is 86.8, 104.8 and 69.3 ps at tt,
ss and ff, and the REFCK-to-CKB delay spreads by 0.2-0.4 ps sigma over the samples. The static error
with mismatch is 1.0 ps sigma at each corner, and the mean's size plus 3 sigma is 5.1, 7.7 and 6.4 ps;
the ten samples' mean lies 1.2, 1.0 and 0.6 ps below the nominal run's at tt, ss and ff (within 0.3 ps
of it in 9727812's run, before ks_vco's lock amplifier and the power-up mends; whether new draws or the
cells moved it was not traced). The nominal at ss is 5.6 ps (5.8 and 6.1 ps at band 2's
VTUNE ends on the model bench), against the 3 ps aimed at: a study deck (design note on the terms of the
static error) puts +3.4 ps of it on the t_ap read (the aperture ramp is read 40 ps after CKB, before the
switch opens at ss, 52-63 ps after CKB) and +3.4 ps on the pump's steering; reading t_ap as the held zero
that the pump window sees would give +1.4, +3.0 and +0.7 ps on that deck, which is proposed there and not
built.

PEN and PENB now carry the same 12 fF of damping and cross within 6 ps of each other at 50 % in the sspd
bench's closed loop (steer_skew_rise_ps and steer_skew_fall_ps: +3.7 and -1.5, -5.6 and +3.6, +4.7 and
-0.4 ps at tt, ss and ff; 46-82 ps before, R5-2), but the switches, which turn at VCTRL + Vtn and VCTRL -
|Vtp|, still turn 82-130 ps apart, and the pump's zero-input charge is 1.35-1.51 fC off the same pump with
ideal complementary edges (row pump_steering, ten attempts in the design note on the steering's
zero-input charge). The pump bench (`benches/pump.py`) also gives the charge per held volt x R on a
transient deck at the corner and at its process at -40/125 C and 1.71/1.89 V: within 10.3, 7.3 and 23.0 %
of tt's over those conditions at tt, ss and ff, the worst at 125 C and 1.71 V (row pump_kss_r_tracking).
The pump has not the headroom for it at 125 C (RE-1), and the replica servo of RE-2 is not built; six
attempts are in the design note on the pump's gain at every temperature and supply. In the sspd bench K_ss
x R is 13.0, 11.5 and 12.0 mV/rad at tt, ss and ff, inside 10.2-13.8, and the plateaus agree within 2.7-9.1 %.
At the crossings at 1.71 V and 125 C it is 8.50 and 8.56 mV/rad (ff_hot and ss_rc_low, `signoff sim` of
the sspd bench on d0d5c38's circuits, doc/crossings.md), under the row's floor, as the pump bench's 20-23 %
there says.

The samplers' input follower supplies every switched charge and slews with the tank (design note on the
sampler's gate at the input's troughs): the inputs' mean sits within 1.0 mV of VDD/2 and their lowest
value is 0.53-0.57 V. The step at switch-on that remains (28-50 mV) is the hold's own charge half a reference period after the sample; it has decayed by the
sampling instant. The pump window is one period of the divide-by-2 output: 2.01, 1.98 and 2.01 VCO periods
at tt, ss and ff. The bandwidth and margin come from the exact sampled loop (doc/model.md): every band that
the search can pick sits at 3.11-4.45 MHz at tt, 2.16-3.68 MHz at ss and 3.60-4.78 MHz at ff, with at least
63.3 deg.

At ff the gate stress is within 1.98 V on every bench: 1.977 V on the vco bench, 1.975 V on the sspd bench,
1.974 V on the loop bench and 1.979 V on the model bench (the FLL pump's XG7, through the PFD fit). At
power-up (powerup bench, `make powerup`, schematic, the tree of bba9fa2) the worst device reads 1.9652 V at
ff, 1.89 V, 125 C and 1.9766 V at tt, 1.89 V, -40 C, over the supply's step with the reference running, the
first reference rise after the step swept every 0.25 ns over one period with the reference at rest low
before it, and the VCO's start from its tail held off (design note on the gate stress at power-up). A reference that
runs through the supply's step and falls within about 2 ns of the supply settling is not within the rule:
ks_refbuf's input device XM1 reads up to 2.408 V at tt, 1.89 V, -40 C and 2.359 V at ff, 1.89 V, 125 C on
the same bench (pending). The
junction row is the switch's held side against its well, which follows the input in the hold; three
attempts to take the well off IN in the hold are recorded, none kept (design note on the switch well's
junction in the hold).

The VCO holds its amplitude with a loop on its tail (`ks_vco`: a peak detector on the tank against a
replica follower on a VDD ladder tap, two amplifiers on the PMOS tail gate). The search amplifier runs
on 60 uA while SSEN is low, so a band change settles in 50 ns; the lock amplifier runs on about 2 nA all
the time and alone holds the gate once SSEN is high, so in lock the loop's crossover lies far below 10
kHz and its noise out of the jitter band. As SSEN rises the search amplifier lets go of the gate, and
the tank moves by at most 0.2 MHz over the next 600 ns at tt, ss and ff (design note on the amplitude
loop at the hand-over). The handover bench (`make handover`, schematic, tree of b6ab2aa) meets its rows at tt, ss and ff:
0 slips in 150 reference cycles from preset errors of -106.5, +107.1 and -61.8 ps, 0.36, 3.36 and 2.72
ps over the last 10 cycles, the PFD silent after the hand-over. On the vco bench the held
differential peak amplitude is 0.86-0.97 V over tt, ss and ff (0.84-0.98 V with both crossings, design
note on the amplitude loop), every band spans at least 80 MHz, and Kvco at the lock point is 172-209
MHz/V (model bench), above the 90-100 MHz/V of the plan because the span rule leaves no room for a narrower varactor.
`doc/tuning_tt.png` shows the 16 bands at tt.

The control logic's band search now aborts whenever the sequencer leaves SEARCH (R4-8): seven cases
disable it for 20 clocks at points over the search and each ends locked on the undisturbed band; the
band-edge cases sit at the model's preset VTUNE and reach 0.500, 0.500, 0.200 and 0.800 of a step (R4-9;
doc/logic.md).

The reference buffer's logic clock and the dividers have rows at ss with 1.71 V and -40 C, the crossing
that the sign-off corners leave out. CKLOG runs at exactly half the reference there (refbuf bench), and the
divide-by-2, TAP16 and DIVCK divide exactly at 3.84, 3.92, 4.00 and 4.06 GHz on the VCO's 0.84 V there
(divider bench; design notes on the CKLOG toggle and on the dividers at slow and cold).

![lock at tt](doc/lock_tt.png)
![bands at tt](doc/tuning_tt.png)

### CI time

`.ci/run` prints the machine's cores and free disk first, and its minutes and the size of build/ last,
so each recorded run can be read against its machine. Every bench prints its wall time and CPU-minutes
(its own process and every simulator it ran) on stderr, and `python3 tools/ci_budget.py
build/signoff/kettle` sums them from a whole run into the table below, beside each bench's budget.

The whole run of aafb821 (`bash .ci/run` on a clean clone, 8 cores, empty HOME), the machine to itself:
51.0 minutes, 360 minutes user by `time`; the rows 2790 s and the faults 254 s; SIGNOFF OPEN, spec 58 of
63 with every open row on the pending list, faults 3 of 3; build/ 83 MB. CPU-minutes a corner (a run,
for the benches run once) from that run:

| Bench | tt | ss | ff | Once | CPU-minutes in all | Budget a corner or run | Budget in all |
|---|---|---|---|---|---|---|---|
| loop | 24.1 | 28.2 | 23.1 |  | 75.4 | 16.0 | 48.0 |
| model | 38.7 | 38.3 | 41.4 |  | 118.4 | 17.0 | 51.0 |
| sspd | 17.6 | 17.0 | 18.2 |  | 52.8 | 13.0 | 39.0 |
| sspd samples | 22.4 | 20.3 | 21.5 |  | 64.2 | 17.0 | 51.0 |
| vco | 7.0 | 6.7 | 11.9 |  | 25.6 | 5.0 | 15.0 |
| pfd | 2.0 | 1.9 | 2.4 |  | 6.3 | 2.5 | 7.5 |
| pump | 0.8 | 0.6 | 0.7 |  | 2.0 | 1.0 | 3.0 |
| logic |  |  |  | 0.9 | 0.9 | 1.0 | 1.0 |
| flow |  |  |  | 5.9 | 5.9 | 6.0 | 6.0 |
| faults |  |  |  | 4.2 | 4.2 | 8.0 | 8.0 |
| refbuf |  |  |  | 0.9 | 0.9 | 1.0 | 1.0 |
| divider |  |  |  | 2.9 | 2.9 | 4.0 | 4.0 |
| drawn sspd |  |  |  |  | no time line in this run | 10.0 | 10.0 |
| all | | | | | 359.5 | | 244.5 |

The whole run of 08eccc1 (after aafb821 only documents, pending texts and the `minutes` below changed),
the machine to itself: 51.8 minutes, 357 minutes user by `time`; the rows 2787 s and the faults 301 s;
every figure the same as aafb821's (model_agreement at ss 5.47068 against 5.47065 %); SIGNOFF OPEN, spec
58 of 63, faults 3 of 3.

Against the whole run of 7ae1754 (49.3 minutes, 344.1 CPU-minutes, the machine to itself) the loop bench
took 10.9 CPU-minutes more and the model bench 16.8 more, the others about the same or less; which part
comes from the cells of ks_vco's lock amplifier was not traced. The run of 7ae1754:

| Bench | tt | ss | ff | Once | CPU-minutes in all | Budget a corner or run | Budget in all |
|---|---|---|---|---|---|---|---|
| loop | 20.0 | 18.9 | 25.6 |  | 64.5 | 16.0 | 48.0 |
| model | 32.9 | 31.1 | 37.5 |  | 101.6 | 17.0 | 51.0 |
| sspd | 19.0 | 20.1 | 21.6 |  | 60.8 | 13.0 | 39.0 |
| sspd samples | 23.4 | 19.2 | 21.1 |  | 63.7 | 17.0 | 51.0 |
| vco | 6.7 | 6.1 | 13.0 |  | 25.8 | 5.0 | 15.0 |
| pfd | 2.4 | 2.3 | 2.8 |  | 7.4 | 2.5 | 7.5 |
| pump | 0.7 | 0.6 | 0.6 |  | 1.9 | 1.0 | 3.0 |
| logic |  |  |  | 1.0 | 1.0 | 1.0 | 1.0 |
| flow |  |  |  | 6.2 | 6.2 | 6.0 | 6.0 |
| faults |  |  |  | 7.0 | 7.0 | 8.0 | 8.0 |
| refbuf |  |  |  | 0.9 | 0.9 | 1.0 | 1.0 |
| divider |  |  |  | 3.5 | 3.5 | 4.0 | 4.0 |
| drawn sspd |  |  |  |  | no time line in this run | 10.0 | 10.0 |
| all | | | | | 344.1 | | 244.5 |

Against 9727812's 262.1 CPU-minutes (42.4 minutes, up to three ngspice runs of other work beside it) the
model bench now also runs its two steady runs at the lock ends (8697e0c), and every bench took 20-40 %
more CPU-minutes on this machine; which part is the machine's was not measured. The earlier table:

| Bench | tt | ss | ff | Once | CPU-minutes in all | Budget a corner or run | Budget in all |
|---|---|---|---|---|---|---|---|
| loop | 15.6 | 17.3 | 20.6 |  | 53.4 | 16.0 | 48.0 |
| model | 19.4 | 18.6 | 23.3 |  | 61.3 | 17.0 | 51.0 |
| sspd | 15.1 | 15.3 | 16.8 |  | 47.3 | 13.0 | 39.0 |
| sspd samples | 19.3 | 18.4 | 20.7 |  | 58.5 | 17.0 | 51.0 |
| vco | 5.7 | 5.4 | 7.8 |  | 18.9 | 5.0 | 15.0 |
| pfd | 1.9 | 1.9 | 2.1 |  | 6.0 | 2.5 | 7.5 |
| pump | 0.6 | 0.5 | 0.5 |  | 1.5 | 1.0 | 3.0 |
| logic |  |  |  | 0.6 | 0.6 | 1.0 | 1.0 |
| flow |  |  |  | 4.8 | 4.8 | 6.0 | 6.0 |
| faults |  |  |  | 6.0 | 6.0 | 8.0 | 8.0 |
| refbuf |  |  |  | 0.9 | 0.9 | 1.0 | 1.0 |
| divider |  |  |  | 3.0 | 3.0 | 4.0 | 4.0 |
| drawn sspd |  |  |  |  | no time line in this run | 10.0 | 10.0 |
| all | | | | | 262.1 | | 244.5 |

The budget adds up to 244.5 CPU-minutes with 10 held for the drawn SSPD's extraction and sampler bench; the
refbuf and divider benches run once, at ss with their rows' -40 C. The run of aafb821 took 359.5, 125 over the
234.5 of what is built (7ae1754's took 344.1, 9727812's 262.1): loop, model, the nominal sspd runs, the samples and the vco bench are over their budgets,
pfd, pump, flow, refbuf and divider within. Where the cut would come from is in `ci_time` in
signoff/pending. CPU-minutes under CI's load are about 40 % above a bench's alone. Each bench's `minutes`
is three times its slowest wall time in the runs of 1dbe304, c6ee3c8, 9cd1656, 972c109 and 5d16242
(below), the logic bench's three times its 102 s in f30af66's run, the flow's 30 minutes (below).

The whole run of ac3dc61 (the same cells and CI benches as aafb821; only the handover bench, which CI does
not run, and its tests changed; a clean clone, 8 cores, empty HOME, the machine to itself) took 66.1
minutes and 471.5 CPU-minutes, each bench 15-45 % more CPU-minutes than in aafb821's run (the faults twice), with SIGNOFF OPEN, spec
58 of 63, faults 3 of 3, and figures within 0.1 ps or 0.1 % of 08eccc1's run. Its slowest wall times, the
loop 2640 s, model 2522 s, nominal sspd 1479 s and vco 508 s, lie within their `minutes` (2.3-2.5 times
over). The cause of the longer times was not traced; nothing else ran on the machine.

The whole run of 1dbe304 (the cells of bba9fa2: XCD4 in ks_bootsw to VDD, XCA1 in ks_pulser; a clean
clone, 8 cores, empty HOME, the machine to itself) took 93.8 minutes and 644.5 CPU-minutes and ended in
SIGNOFF FAIL: at tt and ss the model bench stopped when a tuning-curve run (curve_b5, curve_b1) passed
sim.run's 30-minute limit, so its rows gave no value there; every other row was met or on the pending
list, faults 3 of 3. On that machine each ngspice bench took about twice the CPU-minutes of aafb821's run
(loop 145.4, model 169.6, nominal sspd 109.2, samples 122.3, vco 53.8, divider 7.5), and the divider
bench, whose cells are those of aafb821, took 5.8 CPU-minutes alone against 2.9 in aafb821's run; the flow
took 8.4 against 5.9. The curve runs were then given 90 minutes each (kettle/tank.py, CURVE_MINUTES; 135 now, below).

The whole run of c6ee3c8 (the same cells; a clean clone, 8 cores, empty HOME, the machine to itself) took
78.2 minutes and 555.3 CPU-minutes (loop 111.2, model 179.9, nominal sspd 77.5, samples 104.6, vco 44.5);
the curve runs took 22-24 minutes each. SIGNOFF OPEN, spec 58 of 63 with every open row on the pending
list, faults 3 of 3, lock 2 of 2, pytest 290. Against the figures of aafb821 in Results, these moved past
the digits shown (tt / ss / ff): static error 0.85 / 5.51 / 2.99 ps, sspd_static_nominal 1.37 / 6.09 / 2.97
ps, K_ss x R 12.98 / 11.62 / 12.00 mV/rad, pump window at ss 2.01, plateaus at ss 2.4 %, sample deck at ss
0.036 ps, aperture spread 0.104 / 0.012 / 0.617 ps, stress_vco 1.880 / 1.791 V at tt / ss, stress_blocks
1.893 / 1.815 V at tt / ss, stress_sspd at ss 1.811 V, pfd_stress 1.887 / 1.789 V at tt / ss, pfd wide
margin at ss 0.546 ns, lock_typical and lock_every_corner 4.11 / 4.46 / 5.98 ps, model_agreement at ff
17.0 %, loop_preset_error at ff 50.0 ps, range_low 3.548 / 3.386 / 3.721 GHz, range_high at tt 4.336 GHz, lock_time 12.7
us at ss and 21.1 us at ff (against 30; 10.1 in aafb821's run): one of the twelve cold starts at ff, 122.5
MHz with the divider 64 ps off, took 21.12 us, the other eleven 8.3-9.7 us. Traced after the run: the model's
PFD lost a DIVCK edge that crossed REFCK at the hand-over, and the start went through a second search
(9cd1656 mends the model; design note on the lost DIVCK edge). The bandwidth and margin ranges
in Results were not compared with this run.

The project's CI on 7ef3261 (the documents after c6ee3c8) ran 83.7 minutes and ended in SIGNOFF FAIL on the
spec rows; of its output only the tail was seen here, so which row failed is not known (its faults took
390 s against 288 in c6ee3c8's run). Two things that could fail on a slower machine, or on a fit a little
different, were found and changed; neither is shown to be what failed there. The benches' `minutes` were
under three times their wall times in the runs since 1dbe304 (the divider's 13 minutes against 542-708
s): each bench's `minutes` in signoff/kettle.toml, the loop bench's settling run's own limit
(benches/loop.py, SETTLING_MINUTES) and the curve runs' (kettle/tank.py, CURVE_MINUTES) were set to three
times the slowest wall time of the runs of 1dbe304, c6ee3c8 and 9cd1656 (since raised again, below). And the cold start at ff that
took 21.1 us lost a DIVCK edge in the model's PFD (9cd1656, design note on the lost DIVCK edge).

The whole run of 9cd1656 (the model's PFD mended, the `minutes` at three times the runs of 1dbe304 and
c6ee3c8; a clean clone, 8 cores, empty HOME, the machine to itself) took 100.8 minutes and 704.9
CPU-minutes (loop 153.0, model 216.9, nominal sspd 129.0, samples 100.0, vco 61.8, divider 8.1; the rows
5652 s, the faults 351 s), each ngspice bench 1.2-1.7 times the CPU-minutes of c6ee3c8's run with the same
cells (cause not traced). SIGNOFF OPEN, spec 58 of 63 with the same five open rows, each on the pending
list, faults 3 of 3, lock 2 of 2, pytest 291. Against c6ee3c8's run: lock_time at ff 9.69 us (21.12; the
start at 122.5 MHz, 64 ps, 9.43 us; the model bench, the logic around the model fitted to the schematic),
and at tt four loop bench figures (schematic) in their last digits: lock_typical
4.1139 ps (4.11384), loop_preset_error 49.6925 ps (49.6905), loop_check_preset_error 49.3734 ps (49.3634)
and model_agreement 11.9915 % (11.9902); every other value the same. Its slowest wall times: loop 3992 s
and model 3844 s at ss, the nominal sspd run 2733 s, vco 835 s and pfd 546 s at ff, divider 708 s, a curve
run 34.2 minutes, the loop's settling run 45.2 minutes.

The whole run of 972c109 (the same model and cells) gave c6ee3c8's four values again, and moved lock_every_corner, loop_preset_error and
model_agreement at ss in their sixth digit: these figures differ from run to run by that much (cause not
traced). That run (a clean clone, 8 cores, empty HOME, the machine to itself) took 122.1 minutes and 877.8
CPU-minutes, the rows 6880 s and the faults 412 s; SIGNOFF OPEN, spec 58 of 63, faults 3 of 3, lock 2 of 2,
pytest 291; lock_time at ff 9.69 us (model bench, fitted to the schematic). Its slowest wall times: loop 4910 s at ss (its settling run 65.1
minutes), model 4504 s at ff, vco 1012 s at ff, divider 744 s; each within its limit.

The project's CI on 351bdf1 (the documents after 972c109) ran 119.4 minutes and ended in SIGNOFF FAIL on
the spec rows. In the tail seen here, signoff's list of the commands whose figures were taken leaves out
the flow bench, so its rows had no value; why was not seen (the flow's `minutes` was 16). Here the flow
gave the same figures in five runs, in 4.2-5.1 minutes beside the other benches and 5.0 alone. It has
30 minutes again, and after a failing verdict `make signoff` prints signoff's fail and error lines again
at the end. The limits that lay under three times the times of 972c109's run or of 5d16242's (loop, model,
sspd, vco, divider and refbuf `minutes`, a short run's 30 minutes, a walk's 45, the settling run's, the
curve runs') are now three times the slowest of those runs and the three above (design note on CI
time-outs).

The whole run of 5d16242 (those changes, the limits then at three times the four runs above; a clean
clone, 8 cores, empty HOME, the machine to itself) took 125.1 minutes and 914.3 CPU-minutes (loop 203.4,
model 297.6, nominal sspd 149.2, samples 147.0, vco 69.2, flow 9.0), the rows 7089 s and the faults 385
s; SIGNOFF OPEN, spec 58 of 63 with the same five open rows, faults 3 of 3, lock 2 of 2, pytest 291; every
value as in 972c109's run but lock_every_corner, loop_preset_error and model_agreement at ss in their
sixth digit. The flow took 331 s. Its slowest wall times: loop 5293 s at ss, model 5134 s at tt, the
nominal sspd run 3074 s at ff, a curve run 44.6 minutes.

The whole run of 4f7ce7e (the limits at three times the five runs above, documents; a clean clone, 8
cores, empty HOME, the machine to itself) took 110.7 minutes and 815.0 CPU-minutes (loop 184.1, model
265.4, nominal sspd 127.8, samples 138.7, vco 56.3, flow 8.0), the rows 6267 s and the faults 345 s;
SIGNOFF OPEN, spec 58 of 63 with the same five open rows, faults 3 of 3, lock 2 of 2, pytest 291; every
value as in 5d16242's run (schematic benches, and the model bench's model fitted to the schematic). Its
slowest wall times, loop 4775 s at ss, model 4494 s at tt and the nominal sspd run 2697 s at ff, lie within
their limits.

Earlier whole runs (8 cores, clean clone, empty HOME):
- 35138a9, the machine to itself: 38.7 minutes (2325 s), 268.9 CPU-minutes (`time`: 269 minutes user);
  the rows 2032 s and the faults 274 s; SIGNOFF OPEN, spec 52 of 57, faults 3 of 3; build/ held 83 MB at
  its end (11 GB before the raw files were removed once read: the CI run of 08742e3 filled its machine's
  disk, design note on the CI disk).

The whole run of f30af66 (the `minutes` from 35138a9's run, the README's table, the logic bench's time
line, the pump windows and the noise runner each written once), on a clean clone with two ngspice runs
of other work beside it on the 8 cores: 47.7 minutes (2864 s), 297.0 CPU-minutes by the table's script
(295 minutes user); the rows 2571 s and the faults 276 s; SIGNOFF OPEN, spec 52 of 57, faults 3 of 3;
build/ 83 MB; every figure the same as 35138a9's to the third digit (loop residual at tt 7.414 against
7.415 ps). Every bench's `minutes` in signoff/kettle.toml is three times its slowest wall time in that
run, the slower of the two: loop 27.4 minutes, model 24.7, a nominal sspd run 19.4, vco 6.9, pfd 4.6,
flow 3.9, logic 1.7, pump 1.35 (22.4, 18.7, 17.1, 4.9, 3.4, 3.0, about 1.0 and 0.8 in 35138a9's).

The whole run of bfd7d0b (the `minutes` above and documents): 47.2 minutes (2830 s), 319 minutes user
by `time`, with up to two ngspice runs of other work beside it over its first 26 minutes; the rows
2502 s and the faults 306 s; SIGNOFF OPEN, spec 52 of 57, faults 3 of 3; build/ 83 MB.

Earlier whole runs on a clean clone (8 cores, empty HOME, ../shared beside it):
- ef6601a (after the results' run: the sspd bench's band search at a crossing, documents): 35.7 minutes
  (2142 s); the rows 1869 s and the faults 250 s, SIGNOFF OPEN (spec 52 of 57, faults 3 of 3), the
  machine to itself; every figure of the results table the same as d0d5c38's to the third digit.
- d0d5c38 (the circuits of the results above): 40.4 minutes (2425 s) from its start to its last line; the rows 2171 s
  and the planted faults 235 s, ending in SIGNOFF OPEN (spec 52 of 57, every open row on the pending
  list; faults 3 of 3). Over its first 20 minutes up to three other ngspice runs of this work shared the
  machine. Wall time inside the run: loop 23-25 minutes a corner (16.6-18.6 CPU-minutes), model 17-21
  minutes (17-24 CPU-minutes), a nominal sspd run 14-15 CPU-minutes and a mismatch sample about 2; the
  settling runs are 71-84 cycles long at the cold start's bands (136 at ss before).
- af08369: 87.5 minutes from its start to its last line, on a slower machine (the
  model bench alone at tt, ss and ff took 44 minutes there, against 33-35 inside the run of 0ace1ff);
  the rows 4664 s and the planted faults 552 s, ending in SIGNOFF OPEN with every open row on the
  pending list. The loop's settling run alone took 40 minutes at tt.
- 0ace1ff: 34.9 minutes from its start to its last line; the rows 1814 s and the
  planted faults 259 s by signoff's own report, ending in SIGNOFF OPEN with every open row on the
  pending list.
- e9744ff: 28.8 minutes (1729 s); the rows 1498 s and the planted faults 222 s. Its one failure was the
  pending list: spur_stretch is a stretch row, which gates nothing, so its pending entry had nothing
  failing under it. The entry was removed.
- e9ff835 (changes only signoff/pending and this README): 41.0 minutes (2462 s), the rows 2142 s and the
  faults 302 s, its figures within the third or fourth digit of e9744ff's; why it took 12 minutes longer
  was not looked at.

Against the 72 minutes of the landed run, the ff sample walk that stalled in its operating point is gone
(design note on the stalled ff walk).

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
`make flow` (the logic through the stock OpenROAD flow in `build/flow`, then its figures; `doc/logic.md`, Layout), `make model-fit` (copies the model bench's fitted parameters into `model/corners/`), `make model-check` (at tt, ss and ff, in seconds: the drawn filter's loop bandwidth and phase margin in the committed corner model over every band in use at 120 and 125 MHz, against the specification's limits, and the committed model against the filter as drawn; `make test` runs it before the sign-off, and the planted filter slip fails it on its margin), `make crossings`
(each block's shortest bench at the crossings of the ranges, `benches/crossings.toml`), `make powerup`
(the gate stress at power-up at ff, 1.89 V, 125 C and tt, 1.89 V, -40 C, `benches/powerup.toml`), `make
handover` (the sequencer's hand-over on the whole loop on transistors at tt, ss and ff,
`benches/handover.toml`, about an hour), `make track-dependence` (the sspd bench at tt with the samplers' track, the reference's low half, at 0.73 and
1.35 times) and `make phase-noise-plot`.

## Benches

| Bench | What runs | Main figures |
|---|---|---|
| `loop` (`benches/loop.py`) | the logic's cold start on the corner's committed model for the lock band, a lean open-loop secant for VTUNE in that band, t_ap from the samplers' table in `kettle/pll.py` (checked by the nominal sspd run), the pump walked at that point on the samples' deck (K_ss, static offset, window, plateaus), the model built from those walks with the committed file's other values, this run's lock-band law and filter AC run, ten reference cycles of the whole PLL on transistors, and the settling run with the VCO and dividers as fitted sources; two ngspice runs at a time | residual_ps, tail_ps, pfd_pulses, preset_error_ps, model_error_pct, check_slips, check_pfd_pulses, check_correction, power_mw, out_swing_mv, stress_v |
| `vco` (`benches/vco.py`) | VCO and coil with every real tank load and wire estimates: a 120 ns run from band 0 to 15, then the 16 bands at VTUNE 0.35 and 1.35 V warm-started from it, as four ngspice runs side by side | f_lo_ghz, f_hi_ghz, overlap_pct, min_span_mhz, amplitude_v, band_settle_ns, vco_power_mw, stress_v |
| `sspd` (`benches/sspd.py`) | real tank, SSPD, pump and filter at the logic's cold-start lock point (band from the cold start on the corner's committed model, VTUNE by a secant in that band): aperture from the switch-off edge, phase walk, plateau walk over a quarter VCO period each side, on-resistance with the switch clocked through the reference buffer and pulser, closed sub-sampling loop (with the pump's PEN/PENB skew), the filter's R from an operating point; two ngspice runs at a time besides the main one (the aperture beside the lock search, the samples' deck and the plateau walk beside the closed loop); a mismatch sample runs the cold start, a lock run at its point and the walk only, with the nominal run's t_ap and amplitude state, which the nominal run checks, on the samples' deck (the PFD and divide-by-16 as their input charge), which the nominal run holds to the whole deck | t_ap_ps, t_ap_spread_ps, refck_to_ckb_ps, static_error_ps, sample_deck_offset_ps, kss_ua_per_rad, kss_r_mv_per_rad, window_ps, window_vco_cycles, plateau_up_fc, plateau_down_fc, plateau_asymmetry_pct, switch_on_step_mv, input_mean_error_v, input_min_v, junction_fwd_v, ron_spread_pct, spur_dbc, steer_skew_rise_ps, steer_skew_fall_ps, stress_v |
| `pump` (`benches/pump.py`) | the SSPD's pump and its bias alone: the holds stepped 1.3 ns before a 510 ps window, at VCTRL 0.38 and 0.78 V, at the corner and at its process with -40/125 C and 1.71/1.89 V; the same deck with ideal complementary steering edges | kss_r_ps, kss_r_dev_pct, zero_charge_fc, zero_charge_diff_fc, steer_skew_ps, stress_v |
| `refbuf` (`benches/refbuf.py`) | the reference buffer as placed (REFIN through 50 ohm, REFCK on its wire, the pulser and the PFD, CKLOG on its wire), 24 reference periods from the operating point | cklog_period_ref, cklog_edges, stress_v |
| `divider` (`benches/divider.py`) | ks_div2 and ks_div16 as placed (Q2 into the pulser, DIVCK on its wire and the PFD, TAP16 into the band counter), driven through 50 ohm a side by the tank's sine at the VCO's lowest amplitude (0.84 V differential peak) at 3.84, 3.92, 4.00 and 4.06 GHz, one copy each in one deck | q2_ratio, tap16_ratio, divck_ratio, stress_v |
| `powerup` (`benches/powerup.py`, `benches/powerup.toml`, not a sign-off configuration) | the VCO's deck with every tank load as placed: the supply stepped from 0 in 2 ns with the reference running (200 ns, before ks_bias starts); the same step with the reference's first rise after it swept every 0.25 ns over one period, at rest low before it (edge decks) or running from before the step where it falls after the supply's start (phase decks), each through one period and the next rise, four side by side; and the VCO's start from its tail gate and soft start at VDD with the bias on (300 ns), at ff_hot_hi and tt_cold_hi | supply_stress_v, edge_stress_v, phase_stress_v, start_stress_v, start_peak_v, start_end_v |
| `handover` (`benches/handover.py`, `benches/handover.toml`, not a sign-off configuration) | the whole ks_pll on transistors in the logic's lock band, from a kicked tank with PRESET high and SSEN, FLLEN and DZSEL low: an open run until the tank's frequency holds within 0.05 MHz over 150 ns (450-600 ns); then the closed run, the same deck until three periods before the hand-over, from there with the reference at 1/32 of that frequency and in step with DIVCK, and at one reference edge PRESET falling and SSEN, FLLEN and DZSEL rising, the first sample in lock aimed at a 50 ps phase error (the closed run's tank does not repeat the open run's phase exactly, so the error it got is printed); 150 reference cycles after it; a slip is the error wrapping past half a VCO period | slips, residual_ps, pfd_pulses, pfd_pulses_after_handover, preset_error_ps, open_drift_mhz, f_open_ghz |
| `pfd` (`benches/pfd.py`) | PFD and FLL pump driven by the real reference buffer, a cycle-by-cycle sweep of the phase error in each zone, pump currents at three VCTRL levels | dz_narrow_ns, dz_wide_margin_ns, icp_up_ua, icp_dn_ua, cp_off_na, held_pulses, stress_v |
| `model` (`benches/model.py`) | the block fits (filter AC run, PFD, VCO bands, sspd walk on the samples' deck at both VTUNE ends with the pump's plateau on each side; t_ap from the samplers' table in `kettle/pll.py`) at that corner, the z-domain model, the noise sources and the cold start with the logic at 120, 122.5 and 125 MHz, each at four divider offsets; independent parts two ngspice runs at a time | fitted parameters, static_offset_low_ps, static_offset_high_ps, static_offset_ends_ps, bw_mhz, pm_deg, jitter_ps, lock_time_us (the worst), lock_time_120mhz_us, lock_time_122p5mhz_us, lock_time_125mhz_us, stress_v |
| `logic` (`benches/logic.py`, no corners) | the RTL in Icarus driven by cocotb from the model's plant at each corner's parameter set, then the reset test | failures, cases, calfail_flagged, reset_unknown |
| `flow` (`benches/flow.py`, no corners) | `flow/run.sh`: the logic through the stock OpenROAD-flow-scripts flow for sky130hd with slow and fast Liberty, 5 % derate (`flow/ks_logic.sdc`), then its final reports | violations (routing DRC, antenna, slew, capacitance, fanout), setup_slack_ns, hold_slack_ns, cell_area_um2, power_slow_mw, power_fast_mw |
| `noise` (`benches/noise.py`, in `benches/noise.toml`, not a sign-off bench) | the noise sources at the logic's cold-start lock point on the corner's committed model, and the jitter estimate, again with the amplitude loop's source referred to its amplifier's input | jitter_ps and each source's share, jitter_referred_ps (row jitter_referred at ss), ref_mhz_per_v, ref_tau_ns, ota_input_nv_10khz, _1mhz, _10mhz, held_check_pct |

Every bench is a Python command that writes plain ngspice decks into its run folder, runs them, and
measures with `kettle/` (raw-file reader, netlist flattener, crossings, phase error, spur, gate stress,
junction bias, aperture), which `tests/` checks on signals with known answers. What more than one bench
runs is in `kettle/` too: the VCO's deck and tuning points (`tank.py`), the SSPD and pump on the real
tank with the samplers' start state (`pll.py`), the PFD's deck and fit (`pfd.py`), the filter's AC fit
(`lpf.py`), the logic's cold start (`coldstart.py`), the lock point (`lockpoint.py`), the noise sources
(`noise.py`) and the job pool (`jobs.py`). A bench imports only `kettle/` and `model/`, and neither of
those imports a bench (`tests/test_imports.py`). A bench's raw files are removed once read
(`KETTLE_KEEP_RAW=1` keeps them), and every bench prints its wall time and CPU-minutes on stderr. Block testbenches used
while designing are in `benches/blocks/`; `benches/behavioural/ssloop.sp` is the behavioural
sub-sampling loop that came first. The model is in `model/` (`doc/model.md`), the logic in `rtl/`
(`doc/logic.md`), its flow in `flow/`.

The whole closed loop on transistors passes 30 minutes a corner with CI's other runs beside it, so the
loop bench makes the specification's two runs at every corner, and each figure names its run. Both
start as the sequencer leaves the loop at hand-over (wide dead zone, SSEN and FLLEN high), in the band
that the logic's cold start picks on the corner's committed model (`kettle/lockpoint.py`, the RTL in
Icarus around the model, about 10 s), at the VTUNE found there by an open-loop secant of the PLL without
its PFD and FLL pump, with the filter
held at that VTUNE through the operating point, the tank at its common mode with a small kick, the PFD
cleared by DIVRST with the dividers, and the reference placed for a 50 ps phase error.

- The model is built in the run (R4-10): K_ss, the static offset, the pump window and its plateau on
  each side walked at this bench's own lock point on the samples' deck, each printed beside the
  committed corner file's value (`model/corners`, written by `make model-fit` from the model bench), which
  gives the rest, with the lock band's tuning law from this bench's open-loop runs and the filter from
  its AC run. The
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
runs at a time: the two open-loop runs about the cold start's VTUNE, then the filter's AC run beside the
walks' lock run, the walk beside the plateau walk, then the check run beside the settling run, which
starts as soon as the walks have ended (design note "Loop bench:
the lock fit held the settling run back"). The open-loop and check decks start with the VCO's amplitude
loop held at the sspd bench's settled state for its corner (design note on the tank decks' start), and
in both the VCO's SSEN is high (lock), so that the tank grows from its kick the same way.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is an
estimate from simulated sensitivities and device noise. `kettle/noise.py` measures each source at the
corner, band and VTUNE of lock, and `model/noise.py` passes each through its transfer to the output
phase in the loop model (`model.loop.noise_transfers`) and integrates from 10 kHz to 30 MHz. The
model bench gives the row (model.jitter_ps) and the noise bench (`benches/noise.py`, a make target and
not a sign-off bench) runs the same sources with a second estimate of the amplitude loop's source and the
held-node check beside them.

| Source | Injection point | How it is measured |
|---|---|---|
| VCO core devices | VCO phase | ISF from 20 charge kicks of 80 fC into VCOP in one transient; .noise of each cross-coupled device held at 24 bias points over a cycle; white noise through the cycle mean of ISF squared times the noise, flicker through the cycle mean of the ISF times its root |
| coil loss | VCO phase | .noise of the coil's short-circuit differential current, folded from the first three harmonics of the differential ISF |
| VCO tail device | VCO phase | .noise of the tail device at its mean running bias, through the closed-loop response from a 50 fC kick into the tail node |
| VCO tail gate (amplitude loop and bias) | VCO phase | .noise of the short-circuit current into the tail gate, held at its running mean, with the loop at rest at its running operating point (below); through the closed-loop response from a 10 fC kick on the tail gate, against the unkicked run; a frequency step that holds at the end of that run (the loop in lock answers only after it) is carried on beyond it |
| sampler kT/C | reference phase | hold capacitance from the hold node's impedance at 100-200 MHz; 2kT/C referred to phase through the pump's gm, its window and K_ss |
| SSPD pump | VCTRL current | .noise of the pump's output current switched on, white part times the window's duty, slow part times its square |
| reference buffer | reference phase | the first stage's integrated .noise at its self-biased point over its slope at the edges that make REFCK rise |
| filter resistors | VTUNE voltage | 4kT/R of R and R3 in the fitted filter, open-circuit noise at VTUNE with the pump's output open |

Every noise deck runs the VCO in lock (SSEN high from the operating point), started from the slow nodes
of a 40 ns run with SSEN low at the lock band and VTUNE, as the search and acquisition leave them.

The tail gate is the one node of the VCO held in the .noise at rest, at its running mean. The
current into it is every device's noise in the amplitude loop and its bias, as a Norton source,
which the kick response carries to frequency with the loop running. At rest the tank does not swing,
so the peak detector's followers carry their mean current only if their gates are lifted toward the
swing's peaks. The rest deck lifts them by a noiseless controlled source, and a DC sweep sets the
lift so that the detector's output equals its running mean. For a follower in weak inversion the
cycle mean of its conductance at the hold node is that of the same mean current held steady. Every
other node of the loop then sits within 12 mV of its running mean, and the bench stops if one is
more than 30 mV off.

The deck also holds what stands in for the rest of the PLL: VCTRL at VTUNE (the pump disabled),
VTUNE behind the filter's 3 kohm, the reference at rest through 50 ohm, the band bits, and the
inputs and outputs of the pump's own copies, which sit apart from the loop. The VCO's core and tail
devices are read in replica decks, each device held at its bias points.

Not counted: the sharpening stages after the buffer's first stage, the tail's noise near twice the
carrier, the varactor and bank bias resistors, the pump's output conductance, and the VCO's load on
VTUNE in the filter noise.

Estimates at the lock point of each committed model set (`signoff sim benches/noise.toml noise
--corner C --samples 0`, schematic, the tree of the commit that gave ks_vco its lock amplifier). Shares
are rms and add in power.

| Corner | Lock point | Jitter | Filter resistors | Tail gate | VCO core | Pump | Coil | Sampler | Tail device | Ref. buffer |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | band 6, 0.558 V, 3.940 GHz | 0.115 ps | 87 fs | 26 fs | 44 fs | 34 fs | 28 fs | 23 fs | 16 fs | 11 fs |
| ss | band 2, 0.542 V, 3.942 GHz | 0.145 ps | 111 fs | 25 fs | 59 fs | 43 fs | 39 fs | 27 fs | 15 fs | 14 fs |
| ff | band 11, 0.686 V, 3.939 GHz | 0.104 ps | 74 fs | 37 fs | 40 fs | 30 fs | 24 fs | 22 fs | 19 fs | 8 fs |

The row itself comes from the model bench, which fits its own model at the corner and runs the same
sources: 0.144 ps at ss (`signoff sim signoff/kettle.toml model --corner tt,ss --samples 0` on the tree
of 4f05281), against 1.5 ps (1.2 ps stretch).

The estimate against textbook figures, from the noise bench's runs:

| Corner | Free-running VCO, L(1 MHz) | Its core devices alone | Tail gate alone | Leeson, Q = 10 | Amplitude, tail current | Sampler's output L(100 kHz) | Sampler's kT/C estimate |
|---|---|---|---|---|---|---|---|
| tt | -118.3 dBc/Hz | -121.3 dBc/Hz | -125.0 dBc/Hz | -123.0 dBc/Hz | 0.920 V, 2.17 mA | -134.8 dBc/Hz | -136.5 dBc/Hz |
| ss | -117.6 dBc/Hz | -119.8 dBc/Hz | -128.6 dBc/Hz | -121.4 dBc/Hz | 0.872 V, 2.10 mA | -132.5 dBc/Hz | -135.1 dBc/Hz |
| ff | -116.8 dBc/Hz | -121.6 dBc/Hz | -120.2 dBc/Hz | -124.5 dBc/Hz | 0.976 V, 2.27 mA | -135.9 dBc/Hz | -138.0 dBc/Hz |

Leeson's estimate takes the tank's power as 2AI/pi (a current-limited complementary pair, A the
differential peak amplitude, I the tail current) and a noise factor of 2. The kT/C estimate is
2kT/C of the hold over the square of the sampler input's differential amplitude, sampled at fref.
The free-running VCO, every source at its phase, comes within 3.7-4.7 dB of Leeson at tt and ss and 7.8 dB
at ff, where the tail gate's source (the lock amplifier's own noise at nanoamperes, through the gate's
charge with the loop's correction left out) still leads; the sampler comes within 1.7-2.6 dB of its kT/C
estimate.

The held-node check holds one more node beside the tail gate, each node that the former bench held,
one at a time:

| Also held | tt | ss | ff |
|---|---|---|---|
| detector output | -0.0 % | -0.0 % | -0.0 % |
| detector gate | +0.0 % | +0.0 % | +0.1 % |
| replica | -0.0 % | -0.0 % | -0.0 % |
| lock amplifier's mirror node | -0.5 % | -0.3 % | -1.1 % |

In lock the amplitude loop's reference and detector no longer reach the band; what is left at the tail
gate is the lock amplifier's own noise, and its mirror node carries at most 1.1 % of the jitter, against
the 10 % aimed at.

The second estimate holds no node of the loop, and the noise bench's row jitter_referred (in
`benches/noise.toml`, at ss) bounds the jitter with it. The loop's noise is referred to its lock
amplifier's input: a source in series with that amplifier's replica input in the rest deck, and the held gate's
current over the gain from that source. The frequency's sensitivity to the loop's reference comes from
current steps of +/-0.5 uA into the replica node with the loop closed, on transistors with every tank
load: the phase of one run against the other over 100 ns is fitted by a first-order response, and the
replica node's move is read at the end. The product passes through that first-order response and the
loop model like every other source. In lock the steps show only the replica input's feed-through onto
the tail gate (0.68, 0.43 and 0.99 MHz/V at tt, ss and ff, no delay); the loop's own answer, at most its
2 nA tail into the gate, moves the phase by well under a femtosecond in the run. The amplifier's input
reads 1.26, 1.88 and 0.78 uV/rtHz at 10 kHz and 102, 113 and 108 nV/rtHz at 10 MHz at tt, ss and ff;
the loop's share is 13, 13 and 15 fs, and the jitter 0.113, 0.143 and 0.099 ps.

`make phase-noise-plot` redraws `doc/phase_noise_ss.png` from the noise bench at ss.

![phase noise by source at ss](doc/phase_noise_ss.png)

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `doc/logic.md`: the control logic, its sequence, band search, lock detection, registers, constraints and layout.
- `doc/model.md`: the z-domain loop model, its parameters and how each is fitted.
- `doc/crossings.md`: each block's bench at the crossings of the specification's ranges, failures too.
- `doc/design-notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet.
