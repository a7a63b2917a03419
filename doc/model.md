# Loop model

The loop model is a sampled description of kettle-sampler with one step per reference cycle. It is
fitted to the transistor blocks at each corner by the `model` bench and gives the loop bandwidth,
the phase margin, the start of the whole-loop transistor run, the plant that the logic bench
closes its loops around, and the transfers that the jitter estimate integrates. Phase error is the
tank's rising differential zero crossing minus (REFCK + t_ap), in seconds, positive when the VCO is
late. VCO radians are 2 pi f_vco times seconds.

## One reference cycle

The state at each REFCK edge is the filter's three node voltages (VCTRL, the C1 node and VTUNE),
the VCO's excess phase psi and the PFD's two flops. One step does the following:

- The PFD compares the REFCK edge with the DIVCK edges that fall in the cycle. DIVCK rises when the
  VCO's cycle count reaches a multiple of N from the divider's start. UP is set by REFCK and DN by
  DIVCK, and both clear when both are set. A DN still set at the cycle's end is cleared by the next
  REFCK. A pulse not longer than the selected dead zone is removed, a longer one passes whole, and
  the FLL pump drives Icp (up or down, as fitted) into VCTRL for its width while FLLEN is high.
- At REFCK + t_ap the SSPD samples the tank. The held differential voltage follows the sine law, so
  the pump's charge in the cycle is

      Q = K_ss(VTUNE, band) / f_fit * sin(2 pi f_vco (e - e_static))

  where f_fit is the reference at which K_ss was measured and e_static the signed static offset.
  The pump's charge stops rising well before the sine's peak: the walks at tt level off at about
  14 fC a cycle some 30 ps from the zero, where the sine law would give 21 fC and 31 fC at its peak.
  Each side is held to the plateau that the model bench's walks reach there (none where a walk
  leaves that side while its charge still rises).
  The charge flows as a constant current over the pump window, which is centred t_pump after the
  sample. With the window fixed in time, the charge per cycle does not change with the reference,
  so the mean pump gain scales with f_ref. K_ss in another band moves with that band's tank
  amplitude.
- The filter is advanced exactly over each piece of the cycle in which the pump currents are
  constant, by the matrix exponential of its state equations with the integral of VTUNE appended:

      C2 dVCTRL/dt = I - (VCTRL - V1)/R - (VCTRL - VTUNE)/R3
      C1 dV1/dt    = (VCTRL - V1)/R
      C3 dVTUNE/dt = (VCTRL - VTUNE)/R3

  PRESET ties VCTRL and the C1 node to 0.36 VDD through the divider's 1 kOhm.
- The VCO's phase advances by 2 pi (f(band, mean VTUNE) - N f_ref) over each piece, with f from the
  band's fitted tuning curve (monotone cubic through the fitted points, the end slope beyond).

`model.loop.settle` runs this from a preset phase error with the loop as the sequencer leaves it at
hand-over (wide zone, SSEN and FLLEN high). `model.plant.Plant` gives the logic, cycle by cycle,
the TAP16 and DIVCK edges and the UP and DN widths that pass the zone.

## Linear loop

For bandwidth, margin and noise the loop is linearised around lock and taken exactly as it is
sampled. The pump is a short current pulse each reference cycle with no hold, so the loop is the
state model (A, B, C) of Z(s) 2 pi Kvco / s (the filter's state [VCTRL, C1 node, VTUNE] and the
VCO's phase in VCO radians, the matrices the cycle-by-cycle model steps with) between samples:

    x[k+1] = Phi x[k] + Gamma q[k],   psi[k] = C x[k],   q[k] = K_ss T_ref theta[k]
    Phi = exp(A T_ref),   Gamma = (1/w) int over the window of exp(A (T_ref - t)) B dt
    L(z) = K_ss T_ref C (zI - Phi)^-1 Gamma

with the window w centred t_pump after the sample; for a short window Gamma is
exp(A (T_ref - t_pump)) B, and L(z) = C exp(A (T_ref - t_pump)) (zI - exp(A T_ref))^-1 B K_ss T_ref.
exp(A T_ref) - I is formed as A int_0^T exp(A u) du, so L stays accurate at low frequency.
`model.loop.step_errors` is the step E(z) = e0 z / (z - 1) / (1 + L(z)) from it: it equals the
model's own cycle-by-cycle step (`settle`, static offset off, 0.2 ps, committed tt fit at its lock
point, fc/fref 1/46) to 1e-5 of the step, and a factor of 2 in K_ss, a swapped sign or the pump at
the sampling instant instead of t_pump leave it 0.4, 1e16 and 5e-3 apart (tests/test_model_sampled.py).

Z(s) is the transimpedance from the pump current at VCTRL to VTUNE, with C3 holding the varactors'
load as the filter's AC fit measures it. bw_mhz is the -3 dB frequency of H = L/(1 + L) on the unit
circle, z = exp(j 2 pi f T_ref), searched up to fref/2, and pm_deg is 180 deg plus the phase of L(z)
where |L(z)| = 1. The crossover is the s-domain form's within 0.1 %. The s-domain form

    L(s) = K_ss Z(s) 2 pi Kvco / s * exp(-s (T_ref/2 + t_pump))

counts half a period of lag that an unheld pulse into this filter does not have (C2 takes over from
R well below fref), so it reads the margin 2-4 deg low and the bandwidth 5-10 % high at the committed
corners. It stays as `s_domain_check`, a cross-check only: the rev B filter at the first loop's gains
gives there the 2.44 MHz crossover, 4.35 MHz and 57 deg that were computed for it, and sampled
2.44 MHz, 4.03 MHz and 60.9 deg. Both forms follow the type-II closed forms when the loop is far below
the reference. A first-order sampled loop, L(z) = g / (z - 1), has its crossover, margin
(90 deg - 180 deg fc/fref) and -3 dB frequency by hand, and the model's step (1 - g)^k.

The noise transfers to the output phase are L/(1 + L) from the input phase in VCO radians,
Z Kvco/s/(1 + L) from a current at VCTRL, Kvco/s/(1 + L) from a voltage at VTUNE, and 1/(1 + L)
from the VCO's own phase, with L = L(exp(j 2 pi f T_ref)), up to fref/2. L/(1 + L) is the transfer
to the phase at the sampling instants; the VCO's phase between them has
F = K_ss Z Kvco/s exp(-s t_pump) (times the window's sinc) in its place, and 1 - F/(1 + L) in place
of 1/(1 + L). F is within 0.6 % of L(z) up to 15 MHz and 5 % at 30 MHz at the committed tt and ss
lock points (a check, not used), and images that the sampler folds from above fref/2 are left out.

## Bands in use

The band search counts TAP16 at the preset VTUNE (0.36 VDD, measured by the bench) and keeps the band whose count is nearest
the target. A band can be picked for outputs up to half the distance to its neighbours at the
preset plus one count of the last window (8 f_ref / 128), and the loop then locks at the VTUNE
where that band meets the output. bw_mhz and pm_deg are printed for each band the search can pick
for 3.84-4.00 GHz, at both VTUNE ends of that reach and at 120 and 125 MHz.
bw_settled_mhz and pm_settled_deg repeat them at the lowest and highest of those VTUNE ends over
every band, where the varactor's slope is furthest from its peak.

## Fit

The `model` bench fits the parameters at its corner from the blocks' own runs through the corner's
netlist, in this order, printing each value as it is measured:

- the filter's R, C1, C2, R3 and C3 from an AC run of ks_lpf with the VCO on VTUNE, and the preset
  level from its operating point;
- the VCO (vco bench's decks): the band change run, which also gives the held state of the slow
  nodes, then all 16 bands at the preset VTUNE, where the search counts, read 11 ns after a warm
  start. The lowest and highest band that the search can pick then run once each with VTUNE held at
  0.35, 0.40, 0.45, 0.50, 0.55 V, the preset, 0.65, 0.75, 0.85, 0.95, 1.1 and 1.35 V in turn (150 ns at
  the first level, 60 ns at each next), read over the last 16 ns of each hold, once the VCO is steady
  (`kettle.tank.settled_curve`); from a warm start a point still moves by up to 15 MHz after 11 ns.
  The levels lie 0.05 V apart at the curve's foot, where its slope changes fastest: against steady
  curves on 0.05 V steps the spline's slope reads within 1 % at 0.42-0.7 V. A band between them takes
  its own preset read plus the two curves' rise from their preset reads, weighted by the band code. A
  band the search never picks takes the curve of the nearest band it can pick, scaled to its own
  frequency at the preset; the model reads it at the preset alone;
- K_ss, the static offset, the pump window and its centre at both VTUNE ends of the lock band, from
  a walk of the sspd bench's tank deck started where it runs (the VCO's slow nodes at their held
  values, the coil carrying the current of the held swing), with the reference N VCO periods less
  5 ps, so that the error walks 5 ps a cycle across the pump's linear range; t_ap from the sspd
  bench's aperture run (design note "Model bench: K_ss read a quarter low at the lock band's VTUNE
  ends");
- both dead zones and Icp (pfd bench).

It writes them to fit.json in its run folder, and `make model-fit` copies them into
`model/corners/`. Then it prints bw_mhz and pm_deg for every band in use, the gate stress of its
block runs, lock_time_us from the cold start with the logic, and last jitter_ps, the estimate from
the noise sources (benches/noise.py) at the lock point, which it also writes to
noise_sources.json for the plot of phase noise by source.

## Results

Model bench runs (`signoff sim signoff/kettle.toml model --corner C --samples 0`), model with the
schematic's block fits, with the filter drawn at b926771 (R 5.9 kOhm, C1 75 pF) unless said; the
machine was loaded by 8-10 other runs on 8 cores throughout.

| | tt | ss | ff |
|---|---|---|---|
| commit, wall time | 37eccd9, 51 min | 8b578c9, 48 min | 1512018 (R 2.62 kOhm, C1 156 pF), stopped at 17 min |
| bands in use | 5-9 | 1-4 | 9-13 |
| lock band, VTUNE (122.5 MHz) | 7, 0.655 V | 3, 0.682 V | none (stopped) |
| K_ss at the lock band's VTUNE ends | 3.78, 3.70 uA/rad (0.430, 0.748 V) | 2.08, 2.11 uA/rad (0.373, 0.757 V) | none: the warm start is lost (design note) |
| static offset, pump window | +7.5 ps, 391 ps | +0.9 ps, 621 ps | |
| Kvco at lock | 203 MHz/V | 184 MHz/V | |
| bw_mhz, filter of b926771 | 6.22-7.10 (fails 5) | 3.77-4.34 | |
| pm_deg, filter of b926771 | 48.0-51.2 (fails 55) | 54.2-56.6 (fails 55) | |
| bw_mhz, pm_deg, re-sized filter (model from the fit above, no bench run yet) | 3.69-4.43, 62.0-63.3 | 2.13-2.51, 64.9-65.3 | |
| lock_time_us | 11.9 | 13.0 | |
| jitter_ps (estimate) | 0.407 | 0.653 | |
| stress_v | 1.958 (ks_pulser XPO, gate to drain) | 1.903 (sampling switch XMBN, gate to drain) | |

bw_mhz and pm_deg in this table come from the s-domain form. The sampled loop (section Linear loop)
gives, for the committed corners, 3.52-4.20 MHz and >= 65.7 deg at tt, 1.96-2.29 MHz and >= 67.4 deg
at ss, and 2.66-3.22 MHz and >= 64.8 deg at ff, computed from model/corners, not from a bench run.

The jitter estimate at tt is 407 fs, of which the tail gate's noise through the amplitude loop is
391 fs, the filter's resistors 86 fs, the pump 45 fs and the VCO's core devices 43 fs; the tank
swings 0.929 V in the noise runs, the ISF fit leaves 3.7 %, and the peak detector's output is held
at rest for the .noise (design notes on the noise warm start and the amplitude loop). At ss it is
653 fs: the tail gate 632 fs, the resistors 120 fs, the pump 77 fs, the VCO's core devices 62 fs
(plot of phase noise by source at ss, made by `python3 doc/plot_phase_noise.py` from that run's
noise_sources.json and fit.json, with the filter of b926771).
