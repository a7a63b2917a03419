Design review
=============

The plan (architecture rev B) was reviewed before any circuit existed, and a second reading of the plan
and the specification added four cases (R2-1 to R2-4). The first transistor loop was then reviewed
from its netlists and runs (R3-1 to R3-11), and the plan that answered it (rev C) once more (RC-1 to
RC-4). The corners landing's circuits were reviewed in the same way (R4-1 to R4-10), and the plan that
answered them (rev D) once more (RD-1 to RD-5). The SSPD redesign was reviewed (R5-1 to R5-4), and
the plan that answered it (rev E) once more (RE-1 to RE-5). Each row names the failing case, how severe it
is, the fix or the reason for none, the test or run that covers it, and where that stands now.
"Planned" means the part that would show the fix is not built yet; such parts are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, status
   * - DR-1
     - With the FLL and the SSPD on together the phase parks at the dead zone's edge, a PFD pulse each
       cycle balances the SSPD, and lock never rises.
     - High
     - Two-step hand-over: FLL alone with the narrow zone, then the wide zone with the SSPD on. ks_pfd
       has DZSEL and both zones.
     - PFD block bench shows both zones (``benches/blocks/pfd_tb.sp``). ``logic`` bench: cold starts of
       the RTL around the model at tt, ss and ff, and the divider offset over one VCO period at each,
       all locking with the PFD silent for 2 us (model's hand-entered corner sets, not yet fits).
   * - DR-2
     - Rev A filter gave 53.7 deg and 5.2 MHz; the plan's spreads moved the loop gain about 6x.
     - High
     - Crossover near 1.9 MHz with pole/zero 31, gain held within a window by bias tracking.
     - Planned: model rows at 3.84, 3.92 and 4.00 GHz and a gain sweep (model not built).
   * - DR-3
     - Band overlap had no margin, and a binary search could end on a band that cannot reach.
     - High
     - About 40 MHz step, at least 80 MHz span over 0.35-1.35 V, search then neighbour band.
     - ``vco`` bench rows range_low, range_high, band_overlap at every corner. ``logic`` bench: 120,
       122.5 and 125 MHz at every corner and targets at 0.2, 0.5 and 0.8 of a step, each on a band no
       more than two counts farther than the nearest.
   * - DR-4
     - Lock-time budget left out counter resolution, FLL margin and lock-detect windows.
     - Medium
     - Counter on TAP16, windows of 16 to 128 clk, FLL on the rev B filter, 4 x 16 clk detect.
     - ``logic`` bench records each cold start's time in search, acquisition and hand-over; worst 15.6
       us (ff, 125 MHz). The search exceeds its 7 us share when the walk takes two bands (design note
       on the search time). The model bench's lock_time_us row is planned.
   * - DR-5
     - A spur bench with a driven tank cannot see the sampler's load on the tank or its kickback.
     - High
     - ``sspd`` bench uses the real tank and a closed sub-sampling loop; spur is the larger of the output
       spectrum's and VTUNE ripple times Kvco.
     - ``sspd`` bench, spur_dbc at every corner.
   * - DR-6
     - Sampling instant and phase error had no measurable reference.
     - High
     - t_ap measured per corner with slow ramps through a real source, mismatch off, rising and falling
       averaged; phase error = tank zero crossing - (REFCK + t_ap).
     - ``kettle/aperture.py`` in the ``sspd`` and ``loop`` benches; tests of the measurement in
       ``tests/test_measure.py``.
   * - DR-7
     - Boosted-gate NMOS on the substrate see about 3.1 V gate-to-bulk.
     - High
     - Every boosted NMOS in its own isolated p-well with its diodes; boost below VDD.
     - stress_sspd at every corner: open, 2.03 V at tt on the kick and plate-reset devices.
   * - DR-8
     - A preset start with .ic on the tank, a reference starting at a peak, or free-running dividers
       breaks the transistor run.
     - High
     - Tank at common mode with a small kick, reference from its mean, dividers reset and released so that
       DIVCK lands on a REFCK edge, 50 ps preset error.
     - ``loop`` bench: preset_error_ps and check_preset_error_ps within 45-55 ps at tt and ff, with the PFD
       cleared by DIVRST and the filter held at its level through the operating point. stress_loop met at every corner (1.888, 1.813 and 1.973 V, whole run of 0ace1ff).
   * - DR-9
     - Unbiased bank switches: 2.45 V across the gate at ff, or junctions conducting.
     - High
     - Off nodes at VDD/2 through res_high_po, on nodes at 0.12 VDD.
     - ``vco`` bench, stress_vco and band_settle_ns (68 ns at tt). stress_vco in the whole run of 0ace1ff:
       1.889, 1.805 and 1.975 V at tt, ss and ff, the worst device a sampler's top switch, not the bank. Fixed.
   * - DR-10
     - The whole-loop transient and mismatch sweeps overrun a 30 minute CI.
     - Medium
     - CPU budget per bench, lean open-loop runs inside the loop bench, short mismatch walks.
     - Bench times in the README. The whole closed run would take about 33 minutes at tt under CI's load,
       so the loop bench makes the two-run fallback at every corner (39 minutes at tt, 42 at ff).
   * - R2-1
     - A constant-gm tail goes as 1/(mobility R^2): at cold with high R the tail falls to about half and
       the amplitude, K_ss and bandwidth fall with it, while the three sign-off corners hide it.
     - High
     - An amplitude loop on the tail (``ks_vco``: peak detector against a replica follower on a VDD
       ladder tap, OTA on the PMOS tail gate); the tail no longer follows the constant-gm current.
     - ``vco`` bench at tt, ss, ff and at both crossings: 0.843-0.978 V, +/-7.4 % against the +/-5 % aimed
       at (the reference is a ratio of VDD). Open, in ``signoff/pending``.
   * - R2-2
     - Bandwidth printed at three points two band steps apart sits at the same place in every band, so a
       lock point 20 MHz off centre with 40 % less gain is never evaluated.
     - Medium
     - Rule for the model: evaluate every band in use at both VTUNE extremes the search can leave, and judge
       the lowest and highest bandwidth and the lowest margin.
     - ``model`` bench prints bw_mhz and pm_deg for every band the search can pick at both VTUNE ends and
       at 120 and 125 MHz (``model.loop.bands_in_use``). The bench does not reach those prints yet (its
       K_ss walk fails at a VTUNE end), so the rows stay open.
   * - R2-3
     - static_error_ps was signed against a row with only a maximum, so a sample 40 ps early passed.
     - High
     - static_error_ps is printed as the magnitude; the signed value is printed as static_error_signed_ps.
     - ``sspd`` bench; ``tests/test_measure.py`` checks equal positive and negative offsets.
   * - R2-4
     - Measuring t_ap on each mismatch sample moves it with the sampler's own mismatch and hides that
       mismatch from the static error.
     - High
     - t_ap is measured with mismatch switched off in every run of a corner, and each sample uses it.
     - ``kettle/aperture.py`` (nominal run); ``sspd`` bench samples.
   * - R3-1
     - The static error was nulled at tt by the track length: 52 ps more track moved it by -17 ps, and
       the corners move the track by -25/+35 %.
     - High
     - Plate reset to the input's common mode was tried three times and dropped (design note on the
       plate rest level); the inputs are held by a divider at each input. The error still follows the
       track, so the cause is not removed.
     - ``sspd`` bench with the track scaled 0.73 and 1.35 at tt (commit ca1d448): +6.1, -1.9 and -5.8 ps,
       a move of 8.0 and 11.9 ps against 3 ps. Since R4-1 the input follower supplies the plate and the
       track is the reference's low half; ``make track-dependence``'s runs on the final cells
       (``signoff sim`` of ba83cdd): -1.67, -1.28 and -1.05 ps at 0.73x, 1x and 1.35x, a move of 0.39 and
       0.23 ps. Fixed.
   * - R3-2
     - t_ap moved by 14 ps with where the ramps sat, and the ramps missed the instant at ss.
     - High
     - Ramps placed from the measured switch-off edge at each corner, two placements 0.3 ns apart, bias
       from ``ks_bias``; the bench fails on a spread above 1 ps.
     - ``sspd`` bench row sspd_aperture_placement: 0.39, 0.10 and 0.39 ps at tt, ss and ff in the signoff
       run of aadf21d; ``tests/test_aperture.py``. Fixed.
   * - R3-3
     - The filter was not re-sized for the measured gains; +15 % gain fails both bandwidth and margin.
     - High
     - The filter is re-sized from the model bench's fits at tt and ss (R 3.62 kohm, C1 117 pF, C2 2.6 pF,
       C3 0.5 pF, 0.060 mm2; design note on the filter re-size), once K_ss was measured on a settled tank;
       with the final SSPD, R at 0.92 of that, 3.34 kohm (design note on the filter's R for the
       two-period window).
     - ``model`` bench, sampled loop (R4-6), the filter as drawn with the final SSPD: on R 3.62 kohm
       (whole run of e9744ff) 3.47-4.62, 2.65-3.49 and 3.72-4.91 MHz at tt, ss and ff; on R 3.34 kohm
       (whole run of af08369) 3.15-4.18, 2.41-3.15 and 3.41-4.47 MHz, margins at least 64.9, 65.7 and
       63.6 deg, inside 2.2-4.6 MHz and 57 deg. Fixed.
   * - R3-7
     - The sspd bench worked at band 7 and 0.9 V at every corner, away from the loop's lock point.
     - Medium
     - The bench finds the band and VTUNE at which the loaded VCO runs at 32 x 122.5 MHz at that corner
       and works there; ``fit()`` gives K_ss at any band and VTUNE.
     - ``sspd`` bench prints lock_band and lock_vtune_v. In the signoff run of aadf21d it worked at band 8
       (0.889 V), band 4 (0.930 V) and band 13 (0.993 V) at tt, ss and ff, one band above the loop's own
       lock band at tt and ss (design note on the sspd bench's lock band). It now searches from the loop's
       band: band 7 at 0.650 V and band 3 at 0.625 V at tt and ss (``signoff sim`` on the circuits of
       826e65e), band 13 at 0.993 V at ff. Fixed.
   * - R3-8
     - ron_spread_pct was measured before the spur loop but printed after it, so an ff failure lost it.
     - Medium
     - Every bench prints each figure as it is measured.
     - ``sspd`` bench at ff prints ron_spread_pct (18.4 %) before its closed loop stops. Fixed.
   * - R3-9
     - The boosted n-well had no diode in the netlist, and substrate NMOS on the bootstrap's bottom plate
       were driven below VSS.
     - High
     - The boosted n-well's diode to substrate is in ``ks_bootsw`` with a 100 fF boost capacitor; the
       bench prints the worst forward bias of any junction.
     - ``sspd`` bench row sspd_junction_forward in the whole run of 0ace1ff: 0.76, 0.63 and 0.84 V at tt,
       ss and ff, the switch's held side against its well on IN in the hold; the recharge device's
       junction at power-up (0.86-1.01 V before) is lower (0.29-0.43 V in copies of the settle and walk
       decks). Three attempts to take the well off IN in the hold are recorded, none kept (design notes
       on the recharge junction at start-up and on the switch well's junction in the hold). Open.
   * - R3-10
     - Thirty mismatch samples of 8 minutes and a loop started last put CI past an hour.
     - Medium
     - A sample runs only the aperture, the lock search and the walk; the locked rows start the loop first.
     - CI wall time in the README: the ff stalls are removed at their cause (design note on the ff
       operating-point stall); a sample starts at the corner's nominal lock point, amplitude state and t_ap,
       which the nominal run checks, and runs on the samples' deck, which the nominal run holds to the
       whole deck (design note on the sample deck): 3.9-6.0 minutes each in the whole run of 171c75d,
       against 8-10 in that of 7c0695f; the loop, model and sspd benches lost their duplicate runs and run
       their parts side by side. Open: the whole run of 171c75d took 81.5 minutes (``ci_time`` in
       signoff/pending).
   * - R3-11
     - The sampler inputs averaged 0.55 V and dipped to -0.23 V.
     - High
     - A 20k/20k divider at each input returns the sampler's draw.
     - ``sspd`` bench rows sspd_input_mean and sspd_input_min in the whole run of e9744ff: the mean within
       1.0, 0.3 and 0.5 mV of VDD/2 at tt, ss and ff, the minimum 0.55, 0.52 and 0.58 V, since the
       samplers' follower (R4-1) supplies every switched charge. Fixed.
   * - RC-1
     - A centre at 0.7x sits on the floor of the gain window once amplitude, window and Kvco spreads add.
     - High
     - Amplitude and pump window each held to +/-5 %, the model's sweep over every band, VTUNE end and
       reference end, judged inside 2.2-4.6 MHz.
     - Amplitude +/-7.4 % (``vco`` bench, commit 0a52df3); the pump window is two VCO periods, 1.98, 2.03
       and 1.98 in the whole run of e9744ff (R4-3); the model's sweep over every band, VTUNE end and
       reference end, on the sampled loop: 3.15-4.18, 2.41-3.15 and 3.41-4.47 MHz at tt, ss and ff in
       the whole run of af08369, with the filter R at 3.34 kohm (R3-3). Open for the amplitude's
       +/-7.4 % (``vco_amplitude_control``); the sweep is inside 2.2-4.6 MHz.
   * - RC-2
     - Kvco of 80 MHz/V at lock cannot keep an 80 MHz span.
     - Medium
     - The lever is span >= 80 MHz; the rest of the gain cut from the SSCP mirror.
     - ``vco`` bench row band_span: 100.0, 84.3 and 119.7 MHz at tt, ss and ff (met); Kvco at lock 185,
       168 and 183 MHz/V, so the loop gain is still high.
   * - RC-3
     - A boost of 0.8 VDD leaves no room for the switch's own voltage at switch-on at ff.
     - High
     - Plate and well rest levels reworked in ``ks_bootsw``; stress_sspd judged at every corner.
     - The boost is VDD on the follower's output, 0.04-0.3 V below the input. The switch's worst came at
       the input's troughs in the track, not at switch-on (design note on the sampler's gate at the input's
       troughs); with the follower at 480 uA and the top switch's NCKB parker at 0.42 um (design note on
       the top switch's gate lifted at the track's start) the samplers' worst in the whole run of 0ace1ff
       is a top switch at ff: 1.975 V (vco bench), 1.973 V (loop) and 1.975 V (sspd); the model bench's
       worst is the FLL pump's XG7 at 1.979 V. Fixed.
   * - R3-4
     - The tt lock figure was read at 0.6 us, on the loop's slow tail.
     - Medium
     - The settling run lasts until the model's own transient is below 2 ps over 10 cycles and prints it
       as tail_ps beside residual_ps.
     - ``loop`` bench in the whole run of 171c75d: tail_ps 1.97, 1.99 and 1.87 ps at tt, ss and ff (74, 136
       and 118 cycles) from the corner's fitted model (model/corners), which now holds the pump to its
       measured plateau (design note on the pump's plateau); model_error_pct: see the README. Fixed.
   * - R3-5
     - The loop's start was searched on the same deck and landed at -76 ps at ff.
     - Medium
     - Band and VTUNE from an open-loop search of the lean PLL from the corner's tabled lock point, the
       corner's fitted model with that run's tuning law and filter, the PFD cleared by DIVRST, the preset
       error printed; the open-loop and check decks start with the amplitude loop held at its settled state.
     - ``loop`` bench, rows loop_preset_error and loop_check_preset_error: check run 49.44, 49.38 and 49.54 ps
       at tt, ss and ff in the whole run of 171c75d; the check run holds 32 VCO cycles in each of its ten
       reference cycles at every corner (the ss slip came from the tank's start at full tail current). Fixed.
   * - R3-6
     - The ff loop never acquired; the VCO ran 29 MHz away from the preset from the first cycle.
     - High
     - The filter started at half its .ic value after source stepping. It is now held at its level
       through the operating point, and every run checks its start.
     - Design note on the ff start. With the VCO's amplitude loop merged the ff tank decks stalled in their
       operating point; the DC start by Gear's method removes that (design note on the ff operating-point
       stall). ``loop`` bench at ff: see the README's results table for the figures of c2dfd3a.
   * - RC-4
     - A run until the transient is below 1 ps does not fit the time budget.
     - Medium
     - 2 ps limit, the two-run fallback at every corner.
     - Design note on the loop run time.
   * - R4-1
     - Each sampler drew about 70 fC a cycle of plate, well and gate charge from the 100 fF coupling
       node: a 0.5 V step at switch-on, an input mean 0.09-0.11 V low, and a static error that followed
       the track length.
     - High
     - A native source follower in each ``ks_bootsw`` (nfet_03v3_nvt 5/0.5, 120 uA from the pump's bias
       diode) lifts the boost plate through two plate switches (one from VDD that closes first, one on
       the boosted gate); the switch's well stays on IN as a fixed load. Design notes on the follower's
       headroom, the switch well and the switch-on step.
     - ``sspd`` bench: switch_on_step_mv, input_mean_error_v, input_min_v, junction_fwd_v at every
       corner; ``make track-dependence`` (track at 0.73x and 1.35x). On the final cells (``signoff sim``
       of ba83cdd): input mean within 1.0 mV of VDD/2, minimum 0.52-0.58 V (met); the switch-on step
       31-48 mV, the hold's own charge (open, design note); junction forward 0.64-0.84 V, now the
       switch's held side against its well on IN in every hold (open, design note on the switch well's
       junction in the hold). ``make track-dependence`` at tt: -1.67, -1.28 and -1.05 ps for the track
       at 0.73x, 1x and 1.35x, a move of 0.39 and 0.23 ps against 3 ps (met). Partly fixed.
   * - R4-2
     - The sampling instant sat at the end of a 0.55-1.15 ns chain of kit cells; its mismatch spread
       was the static error's (correlation 0.98-0.99).
     - High
     - CKB is REFCK through two sized inverters in ``ks_pulser`` (4/4 um, then 16/6 um), sized from
       A_vt of 7.7 mV.um (nfet) and 4.9 mV.um (pfet) measured on tt_mm runs: 0.37 ps sigma estimated,
       0.39 ps over 10 seeds in the block deck. The track starts from REFCK's fall through a separate
       three-inverter path.
     - ``sspd`` bench: t_ap_ps (project row sspd_aperture, at most 300 ps) and refck_to_ckb_ps of every
       mismatch sample beside its static error. On the final cells (``signoff sim`` of 0d9f145, the 30
       samples): t_ap 87, 105 and 69 ps; the REFCK-to-CKB delay spreads 0.2-0.5 ps sigma over the samples (static error 1.0-1.4 ps sigma);
       all 30 samples within 10 ps (tt -2.7 to 0.4, ss 5.1 to 9.0, ff -4.0 to -1.0 ps). Fixed.
   * - R4-3
     - The pump window was a chain of kit delays (391, 607 and 258 ps), so K_ss spread 1.8x; the pump
       saturated at about 14 fC with a one-sided plateau at ss.
     - High
     - The window is one period of the divide-by-2 output (two VCO periods), from two static flops
       behind a synchronising flop in ``ks_pulser``, clocked through a light low-threshold first stage
       that switches on CK2's low peaks at ss (design note on the pulser's CK2 runt at ss). A degenerated
       pump that tracks R met its block targets but lost most of its gain on floating holds (design note
       on the degenerated pair); a constant-gm reference of the pair's own device tracked worse (design
       note); the landed pump's mirrors and tail were re-sized for headroom at 1.71 V and 125 C, which
       flattened its gm x R over the corners (design note on the pump's headroom).
     - ``sspd`` bench: window_vco_cycles (project row sspd_pump_window, 1.8-2.2), kss_r_mv_per_rad,
       plateau_up_fc, plateau_down_fc and plateau_asymmetry_pct (row sspd_plateau_symmetry). On the
       final cells (``signoff sim`` of ba83cdd): window 1.98, 2.03 and 1.98 VCO periods; plateaus within
       2.4, 3.9 and 0.3 %; K_ss x R 12.13, 11.30 and 13.45 mV/rad against 10.2-13.8; with the filter R
       at 3.34 kohm (whole run of af08369) 11.16, 10.39 and 12.37 mV/rad. Fixed at tt, ss and ff; at the
       crossings at 1.71 V and 125 C K_ss x R is 8.3-8.4 mV/rad (doc/crossings.md).
   * - R4-4
     - The ff loop ran at band 13, 0.97 V, where the logic never locks.
     - High
     - Every bench that runs the loop takes its band and VTUNE from the logic's cold start on that
       corner's model, computed in its own run (``kettle/lockpoint.py``), and the loop bench walks K_ss,
       the plateau, the window and the static offset there (R4-10).
     - Each bench prints the cold start's band beside its own: tt band 6, ss band 2, ff band 11 in every
       run. ``lock_every_corner``, ``pfd_silent`` and ``model_agreement`` at tt, ss and ff: see the README's
       results (whole run of d0d5c38). Fixed.
   * - R4-5
     - Gate stress at ff came from a kit NOR's series pull-up on the sampling edge and from an ideal
       30 ps edge in the on-resistance deck.
     - High
     - No kit cell is left in ``ks_pulser``; the window logic runs from a local supply clamped about
       0.1 V below VDD at ff; the on-resistance deck clocks the switch through ``ks_refbuf`` and
       ``ks_pulser``.
     - stress_vco, stress_sspd, stress_blocks, stress_loop at ff. The samplers' worst gate voltage came
       at the input's troughs in the track, where the follower's 120 uA could not pull the plate down as
       fast as the tank falls (design note on the sampler's gate at the input's troughs); the follower
       now runs at 480 uA, and the top switch's NCKB parker is 0.42 um; the PFD's flop stack and L0 are
       held against the free-running clocks (design notes on the top switch's gate and on kicks in the
       PFD's flops). Whole run of 0ace1ff: vco 1.889, 1.805 and 1.975 V; sspd 1.894, 1.811 and 1.975 V;
       model 1.890, 1.811 and 1.979 V; loop 1.888, 1.813 and 1.973 V at tt, ss and ff. Fixed.
   * - R4-6
     - Bandwidth and margin came from an s-domain form with a half-period delay, 5-9 % above the
       sampled loop's bandwidth.
     - Medium
     - ``model/loop.py`` takes bw_mhz, pm_deg, the crossover and the noise transfers from L(z) on the
       unit circle; the s-domain form is kept as a named cross-check.
     - ``tests/test_model_sampled.py``: the linear closed-loop step equals the model's own step at
       fc/fref of 1/45.8 to 1e-5, and the same comparison catches a doubled K_ss (0.39) and a swapped
       sign; a first-order loop with a hand-written answer. Model rows from the whole run: those of e9744ff at tt, ss and ff (README). Fixed.
   * - R4-7
     - The jitter figure depended on which nodes the noise bench held: the tail bias source read
       1.24 ps at tt with one held set and 0.18 ps with one node more.
     - High
     - The tail gate alone is held, at its running mean, as the Norton node of the amplitude loop and
       its bias; the rest deck reaches the running operating point through a cycle-averaged peak
       detector (the followers' gates lifted by a noiseless source, set by a DC sweep so that the
       detector's output equals its running mean), and every other node of the loop sits within 12 mV
       of its running mean. The measuring code is ``kettle/noise.py``; the model bench and the noise
       bench run the same sources (design note on the nodes held for the tail gate's .noise). At the
       cause, the amplitude loop is slow in lock (RX-3).
     - Noise bench (``signoff sim benches/noise.toml noise --corner C``) with the loop slow in lock:
       one more node held beside the gate moves the jitter by at most 4.5, 5.1 and 10.9 % at tt, ss
       and ff against the 10 % aimed at. Open at ff (signoff/pending).
   * - R4-8
     - A disable during the band search left the old search running; its fail was taken after the new
       enable, and the logic ended in FAIL with calfail high on a reachable reference.
     - High
     - The sequencer drives ``search_run`` (searching and in SEARCH); the band search aborts to idle with
       its counter cleared whenever it falls, and a start restarts it from any phase, so only the
       search that the sequencer started can end it (design note on the stale search result).
     - Seven cocotb cases disable for 20 clocks at points spread over the search (clock 69 to 482 after
       reset): each ends locked on the undisturbed band with calfail low (logic bench, whole run of
       d0d5c38). On the old RTL the disables at clock 344 and 413 ended in FAIL. Fixed.
   * - R4-9
     - The band-edge cases aimed at VDD/2 while the search counts at the preset VTUNE, so none landed on
       a band edge.
     - Medium
     - Targets at the model's preset VTUNE (0.604 V at tt); each case prints the share of a step it
       reached and misses when it is more than 0.05 off its plan.
     - Four band-edge cases reach 0.500, 0.500, 0.200 and 0.800 of a step (logic bench, whole run of
       d0d5c38); the planted neighbour slip is now caught by the 0.2 and 0.8 cases as well. Fixed.
   * - R4-10
     - The loop bench's stale-model check compared two committed constants.
     - High
     - The loop bench walks K_ss, the plateau on each side, the window and the static offset at its own
       lock point in the same run, on the samples' deck, and builds the model it compares with from
       them; each walked value is printed beside the committed corner file's.
     - ``loop`` bench: kss_ua_per_rad, static_offset_ps, window_ps, plateau_up_ua and plateau_down_ua
       beside committed_*; model_error_pct in the README's results (whole run of d0d5c38). Fixed.
   * - RD-1
     - A track from the other half-cycle loads the tank half of every cycle: about -33 dBc.
     - High
     - A matched dummy sampler (the same ``ks_bootsw``, clocks swapped, its own hold) on each input.
     - Block deck ``sspd_bootsw_tb.sp``: the load seen through the coupling capacitor differs by less
       than 2 aF between the halves at tt, ss and ff. spur at every corner. Whole run of e9744ff: spur -45.8, -44.5 and -48.3 dBc (met).
   * - RD-2
     - A pump linear to +/-50 ps cannot be built at 1.71 V.
     - Medium
     - The targets of rev D (linear over +/-25 ps, monotonic with symmetric plateaus to T_vco/4).
     - The plateau walk of the ``sspd`` bench. On the final cells (``signoff sim`` of ba83cdd): plateaus
       16.3/15.9, 13.2/13.7 and 17.7/17.7 fC at tt, ss and ff (met within 10 %); the pair and tail stay in
       saturation over +/-0.25 V of held difference at ss (pump deck, design note on the pump's headroom);
       linearity over +/-25 ps is not printed yet.
   * - RD-3
     - K_ss within +/-20 % does not bound the loop gain; K_ss x R must stay within +/-15 %.
     - High
     - The degenerated pump (design note) held Gm x R within 2 % on its block bench but not on floating
       holds; the landed pump's gain follows the constant-gm bias.
     - kss_r_mv_per_rad at tt, ss and ff. On the final cells (``signoff sim`` of ba83cdd): 12.13, 11.30
       and 13.45 mV/rad; with the filter R at 3.34 kohm (whole run of af08369) 11.16, 10.39 and 12.37
       mV/rad (met, row sspd_kss_r). Fixed at the sign-off corners; 8.3-8.4 mV/rad at 1.71 V and 125 C
       (crossings).
   * - RD-4
     - 1.5 ps sigma of t_ap breaks the static-error budget; 1 ps each for t_ap and the pump.
     - High
     - Two sized inverters for the sampling edge (0.39 ps sigma); the pump unchanged.
     - static_error_mismatch on 30 samples. On the final cells (``signoff sim`` of 0d9f145): all 30 within
       10 ps, the largest 9.03 ps (ss sample 5); nominal -1.28, 6.78 and -2.61 ps at tt, ss and ff. Fixed;
       ss sits 6.8 ps off nominal, against the 3 ps aimed at, for a cause not found.
   * - RD-5
     - The plan's bench budgets exceed 240 CPU-minutes.
     - Medium
     - A mismatch sample as a bare walk, the noise bench's held-node check as a make target, the ss
       chain of the loop under 30 minutes.
     - The README's wall times of the whole run: 28.8 minutes for the whole run of e9744ff, against 72 in
       the landed run (the stalled ff sample walk is mended). The per-bench budget is not written yet
       (``ci_time`` in signoff/pending). Partly fixed.
   * - R5-1
     - The ss samples pass although the mean's size plus 3 sigma of their static error (11.3 ps) does not.
     - High
     - The nominal static error held within +/-4 ps at both VTUNE ends of the lock band: the model bench
       prints the offset at each end (static_offset_low_ps, static_offset_high_ps) and the project row
       ``sspd_static_nominal`` judges the larger. The terms at ss are taken apart in the design note on
       the static error's terms: the t_ap read (+3.4 ps: the ramp is read 40 ps after CKB, before the
       switch opens at ss) and the steering (+3.4 ps).
     - README: the mean's size plus 3 sigma of each corner's samples beside the largest (whole run of d0d5c38).
       ``sspd_static_nominal`` missed at ss (signoff/pending); t_ap read from the held zero that the
       pump window sees (proposed in the note) is not built. Open.
   * - R5-2
     - PEN lags PENB by 46-82 ps; the zero-input charge is 0.8-1.3 fC off the coincident-edge pump.
     - High
     - Both nodes damped alike (12 fF each), PEN's inverter stronger: the 50 % crossings within 13 ps
       (sspd bench's steer_skew_rise_ps and steer_skew_fall_ps: -5.6 and +3.6 ps at ss, +4.7 and -0.3
       ps at ff, ``signoff sim`` of the committed cell).
     - The pump bench's zero_charge_diff_fc (row ``pump_steering``): 1.40, 1.51 and 1.35 fC at tt, ss and
       ff against 0.1 fC; ten attempts in the design note on the steering's zero-input charge. Open.
   * - R5-3
     - K_ss x R falls 14-22 % at 125 C with the fast or low-resistance corners, from the pump.
     - High
     - Headroom, then a replica servo against res_high_po (RE-1, RE-2): six attempts, none kept
       (design note on the pump's gain at every temperature and supply); the servo is not built.
     - The pump bench's kss_r_dev_pct (row ``pump_kss_r_tracking``): 10.3, 7.3 and 23.0 % at tt, ss and
       ff (their process at -40/125 C, 1.71/1.89 V) against 5 %. Open.
   * - R5-4
     - The ff rows and the ss loop bench sat on bands the logic never picks.
     - High
     - As R4-4: the band and VTUNE of the logic's cold start on the corner's model, in every bench that
       locks the loop; the model bench walks both VTUNE ends of that band on the samples' deck.
     - tt band 6, ss band 2, ff band 11 printed by the loop, sspd and noise benches (cold_start_band
       beside band). Fixed.
   * - RE-1
     - No tail current gives the landed pump its gain at ff_hot, ss_rc_low or 125 C with 1.89 V.
     - High
     - Headroom first: a wider pair, n mirrors at lower Vgs, wider down switches reached 1.2-1.3x tt's
       figure at ff_hot on the pump's deck, but moved the sspd bench's K_ss x R 17-28 % and parted its
       plateaus past 10 %, because the deck's +/-20 mV slope does not see the held curve's shape.
     - Tail swept on ``benches/blocks/sspd_sscp_tail_tb.sp``: peak 0.79-0.82 of tt at ff_hot on the cell
       as committed. Open.
   * - RE-2
     - A constant-gm core cannot take out the pump's supply term.
     - Medium
     - No core: the replica servo sized on paper (a quarter-scale replica, about 60 dB of loop gain
       needed); not built.
     - The pump bench at the ss and ff processes at 1.71 and 1.89 V. Open.
   * - RE-3
     - A DC gm figure passes while the pump's charge misses.
     - Medium
     - The pump bench measures the charge per held volt x R on a transient deck that steps the holds
       1.3 ns before a 510 ps window.
     - ``benches/pump.py`` and ``benches/blocks/sspd_sscp_charge_tb.sp`` (237.8 and 240.4 ps at tt, VCTRL
       0.38 and 0.78 V); it does not yet predict the sspd bench for resizes of the pair and mirrors
       (design note on the pump's gain). Built; its row is open.
   * - RE-4
     - Equal PEN and PENB delays do not remove the steering charge.
     - High
     - Judged by the zero-input charge against the ideal-edge deck (row ``pump_steering``). PEN and PENB
       from their own inverters came within 0.13-0.28 fC on the pump bench at every corner and crossing,
       but parted the sspd bench's plateaus 12.0 % at ss: not kept.
     - As R5-2. Open.
   * - RE-5
     - Walking both VTUNE ends in the sspd bench does not fit CI.
     - Medium
     - The model bench prints the static offset at both ends of the lock band (it already walked them);
       the sspd bench keeps one whole-deck walk at the cold start's point, tied to the samples' deck by
       ``sspd_sample_deck``.
     - Model bench: static_offset_low_ps and static_offset_high_ps at tt, ss and ff (whole run of d0d5c38).
       Fixed.
   * - RX-1
     - CKLOG never toggles at ss, 1.71 V, -40 C: the toggle's writes lose to unclocked keepers.
     - High
     - Clocked feedback gates, shut while their latch is written.
     - Row ``refbuf_cklog_period`` (refbuf bench, ss at -40 C). Fixed.
   * - RX-2
     - At ss, 1.71 V, -40 C the dividers lose or stop edges at the VCO's amplitude.
     - High
     - lvt input, a gain stage before the restore, wider precharge and Q2 buffer, lvt first divide-by-16 stage.
     - Rows ``divider_*_ratio`` (divider bench, ss at -40 C). Fixed.
   * - RX-3
     - ss lock points on the varactor's flat bottom gave under 2 MHz; an 11 ns tuning law hid it.
     - High
     - Preset at 0.36 VDD keeps lock points above 0.42 V; the model reads the steady VCO on 0.05-0.1 V levels.
     - Rows ``bandwidth_lock_ends``, ``phase_margin_lock_ends`` (model bench): 2.17-4.78 MHz. Fixed.
   * - RX-4
     - Power-up passed 1.98 V: untailed sampler followers, unbiased buffer input, REFCK overshoot, RCGC kick, VCO tail overshoot.
     - Medium
     - Start-up tails, input bias switch, keeper MIM, lvt XM8, XMRBD, VCO soft start.
     - Powerup bench: 1.9651 and 1.9758 V. Fixed.
   * - RX-5
     - Amplitude-loop noise reached the tail gate in band while locked: 96-98 % of jitter.
     - Medium
     - SSEN takes the 60 uA search amplifier off the tail gate; a 2 nA lock amplifier holds it.
     - Noise bench, ss: 0.145 and 0.143 ps by both estimates. Fixed.
   * - RX-6
     - SSEN's rise dumped mirror charge on the tail gate; VCO jumped 2-5 MHz.
     - High
     - Always-on lock amplifier; SSEN switches the search amplifier off the gate.
     - Handover bench: 0 slips, PFD silent at tt, ss, ff. Fixed.
   * - RX-7
     - First reference edge within 1 ns of supply settling: unreset sampler plate, 2.010 V.
     - Medium
     - NCK4's capacitor to VDD; 5 fF on the pulser's A1.
     - Powerup edge decks: 1.9766 V. Running-reference phase decks still 2.408 V (pending).
