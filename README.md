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

RESULTS_TABLE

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

BENCH_TIMES

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the run that covers it.
- `docs/design-notes/`: one short note for each design failure met, with its cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet.
