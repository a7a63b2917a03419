# Loop filter: R re-sized for the SSPD with the two-period window

## What failed
With the SSPD redesigned at its causes (the window of two VCO periods, the pump sized for headroom and
its tail from the constant-gm bias), the filter as drawn (R 3.62 kOhm, C1 117 pF, C2 2.6 pF, R3 6.6 kOhm,
C3 0.5 pF) put the bands that the search can pick at 3.47-4.62 MHz at tt, 2.65-3.49 MHz at ss and
3.72-4.91 MHz at ff on the sampled loop (model bench on the final cells: signoff sim of 0d9f145 at tt and
ss, e0abfd7 at ff; whole run of 0ace1ff), against the 2.2-4.6 MHz of architecture rev D, section 1. The
top of ff was 0.31 MHz over, the top of tt 0.02 MHz; a 2 % rise of K_ss at ff put band 9 at 5.02 MHz,
over the specification's 5 MHz.

## Cause
The filter was sized for the gains of the first SSPD, whose K_ss moved 1.8x between tt and ss. The new
SSPD holds K_ss x R at 12.1, 11.3 and 13.4 mV/rad at tt, ss and ff (sspd bench, whole run of 0ace1ff):
the whole set now sits higher than the window's centre, and ss's lowest band had 0.45 MHz to spare
while ff's highest had none.

## Fix
Only R moves: a filter R scaled by k moves K_ss x R and the crossover by about k, and leaves C1 and its
area. Inside both the row's 10.2-13.8 mV/rad (11.3k >= 10.2, 13.4k <= 13.8) and 2.2-4.6 MHz
(4.91k <= 4.6, 2.65k >= 2.2) k lies in 0.903-0.937. R is drawn at 0.92 of its first value, 3.34 kOhm
(res_high_po w=1.41, l=13.25 um), near the middle of that range. Sweep of every band the search can
pick, both VTUNE ends, 120 and 125 MHz, on the committed corner fits (model only, `model.sizing` on
model/corners of e53bac2 with R scaled):

| k | C1 | tt | ss | ff |
|---|---|---|---|---|
| 1.00 | 117 pF | 3.47-4.62 MHz, >= 64.0 deg | 2.65-3.49, >= 64.8 | 3.72-4.91, >= 63.3 |
| 0.90 | 117 pF | 3.08-4.07, >= 65.1 | 2.36-3.07, >= 65.8 | 3.34-4.36, >= 63.7 |
| 0.92 | 117 pF | 3.15-4.18, >= 64.9 | 2.42-3.16, >= 65.7 | 3.41-4.47, >= 63.6 |
| 0.94 | 117 pF | 3.23-4.29, >= 64.7 | 2.47-3.24, >= 65.5 | 3.48-4.58, >= 63.6 |
| 0.92 | 129 pF | 3.13-4.16, >= 65.7 | 2.39-3.14, >= 66.4 | 3.37-4.43, >= 64.6 |

In the sweep the margin rises slightly as R falls; the crossover moving down, away from C2's pole and
the ripple pole, is the likely reason, not separated here. C1 10 % larger buys about 1 deg, so it stays as drawn. The
preset divider and its switches are unchanged; R does not enter the preset's time constant, which is
C1's through the switches.

The margins on both sides are thin: K_ss x R at ss is expected at 10.4 mV/rad, 2 % over its floor,
and ff's top band at 4.47 MHz, 3 % under 4.6. The spread between them is the tank's amplitude, which
follows VDD (vco_amplitude_control), and Kvco over the bands; neither moves with the filter.

## Runs
- Model bench at tt, ss and ff with the re-sized cell (`signoff sim signoff/kettle.toml model --corner
  tt,ss,ff --samples 0` on e53bac2 with ks_lpf's R at 3.34 kOhm, 44 minutes beside the four sspd
  crossing runs), sampled loop: every band the search can pick at 3.15-4.18 MHz at tt, 2.41-3.15 MHz at
  ss and 3.41-4.47 MHz at ff, margins at least 64.9, 65.7 and 63.6 deg: the sweep above to 0.01 MHz.
  Jitter 0.434, 0.653 and 0.418 ps; lock time 11.7, 12.2 and 11.1 us; stress_blocks 1.979 V at ff.
  model/corners was refitted from that run (`make model-fit`), and `make model-check` then shows a
  filter drift of 0 at each corner.
- Whole run of af08369 (`bash .ci/run` on a clean clone): K_ss x R 11.16, 10.39 and 12.37 mV/rad at
  tt, ss and ff (sspd bench); the model bench's figures as above to the digit; the loop bench's
  settling run 3.60, 5.64 and 7.01 ps with the PFD silent, model error 12.6, 19.0 and 26.4 %.
