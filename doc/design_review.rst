Design review
=============

The plan (architecture rev B) was reviewed before any circuit existed, and a second reading of the plan
and the specification added four cases (R2-1 to R2-4). Each row names the failing case, how severe it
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
       cleared by DIVRST and the filter held at its level through the operating point. stress_loop open.
   * - DR-9
     - Unbiased bank switches: 2.45 V across the gate at ff, or junctions conducting.
     - High
     - Off nodes at VDD/2 through res_high_po, on nodes at 0.12 VDD.
     - ``vco`` bench, stress_vco and band_settle_ns (68 ns at tt). stress_vco is open: the worst device is
       in the blocks around the tank, not in the bank.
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
     - Not fixed yet: the VCO tail is still mirrored from the constant-gm bias. An amplitude loop on the
       tail is the planned fix.
     - Still open, listed in ``signoff/pending`` with the crossing runs.
   * - R2-2
     - Bandwidth printed at three points two band steps apart sits at the same place in every band, so a
       lock point 20 MHz off centre with 40 % less gain is never evaluated.
     - Medium
     - Rule for the model: evaluate every band in use at both VTUNE extremes the search can leave, and judge
       the lowest and highest bandwidth and the lowest margin.
     - Not built yet (model); the rule stands in the pending row of the model.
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
   * - R3-4
     - The tt lock figure was read at 0.6 us, on the loop's slow tail.
     - Medium
     - The settling run lasts until the model's own transient is below 2 ps over 10 cycles and prints it
       as tail_ps beside residual_ps.
     - ``loop`` bench. Not yet run with the model; without it the settling run lasts 0.85 us.
   * - R3-5
     - The loop's start was searched on the same deck and landed at -76 ps at ff.
     - Medium
     - Band and VTUNE from ``model.loop.lock_state``, the PFD cleared by DIVRST, the preset error printed.
     - ``loop`` bench, rows loop_preset_error and loop_check_preset_error: 49.4-49.9 ps at tt and ff.
   * - R3-6
     - The ff loop never acquired; the VCO ran 29 MHz away from the preset from the first cycle.
     - High
     - The filter started at half its .ic value after source stepping. It is now held at its level
       through the operating point, and every run checks its start.
     - Design note on the ff start. ``loop`` bench at ff: residual 3.2 ps, PFD silent.
   * - RC-4
     - A run until the transient is below 1 ps does not fit the time budget.
     - Medium
     - 2 ps limit, the two-run fallback at every corner.
     - Design note on the loop run time.
