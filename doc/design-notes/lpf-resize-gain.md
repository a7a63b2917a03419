# Loop filter: re-sized for the measured loop gain

## What failed
With K_ss measured where the loop runs (design note "Model bench: K_ss read a quarter low at the
lock band's VTUNE ends"), the drawn filter (R 5.9 kOhm, C1 75 pF, C2 2.5 pF, R3 6.6 kOhm, C3
0.5 pF) gave 6.22-7.10 MHz and 48.0-51.2 deg over every band the search can pick (5-9), both VTUNE
ends and 120/125 MHz at tt (model bench, `signoff sim signoff/kettle.toml model --corner tt
--samples 0`, commit 37eccd9, model with the schematic's block fits): bandwidth_max and
phase_margin missed. The earlier version of this note found no re-size inside the plan's 0.04 mm2.

## Cause
K_ss is 3.70-3.78 uA/rad at the lock band's VTUNE ends at tt and Kvco 175-203 MHz/V there, so
K_ss Kvco is about 1.5 times the first loop's 3.5 uA/rad x 128 MHz/V, for which the drawn filter
was already too fast (architecture rev C, section 1). At this gain a 3.1 MHz bandwidth needs R near
2.5 kOhm, and the zero R C1 then sits too near the crossover for 57 deg unless C1 grows: with the
plan's total capacitance (78 pF) the best split reaches 52 deg.

## Fix
`python3 -m model.sizing --fits FIT.json --ratio 30 45 --pole 12 --total-pf 78 120 160 200` on the
tt fit of that run (model only, from the bench's fit):

| C1 + C2 + C3 | C1/C2 | R | centre (band 7, 0.655 V) | sweep at tt | area |
|---|---|---|---|---|---|
| 78 pF | 45 | 2.42 kOhm | 3.10 MHz, 53.5 deg | 2.69-3.09 MHz, >= 52.0 deg | 0.039 mm2 |
| 120 pF | 45 | 2.59 kOhm | 3.10 MHz, 60.7 deg | 2.63-3.09 MHz, >= 60.3 deg | 0.060 mm2 |
| 160 pF | 45 | 2.62 kOhm | 3.10 MHz, 62.9 deg | 2.60-3.09 MHz, >= 63.0 deg | 0.080 mm2 |
| 200 pF | 45 | 2.62 kOhm | 3.10 MHz, 63.7 deg | 2.58-3.09 MHz, >= 63.7 deg | 0.100 mm2 |

A filter sized at tt alone does not hold at ss: K_ss there is 2.08-2.11 uA/rad at the lock band's
VTUNE ends (model bench at ss, commit 8b578c9), 0.56 times tt's, and the 160 pF row above gives
1.52-1.83 MHz at ss (model, from the tt fit of that run and the ss tuning curves of the signoff run
of c0cafa4 with the ss K_ss, window and pump centre of that run). The bandwidth moves 1.75x from
ss to tt, so the filter is sized over both corners, tt's centre raised until ss's lowest end
clears 2 MHz (`model.sizing.design` with C1/C2 = 45 and the pole at 12x; model only):

| tt centre | C1 + C2 + C3 | R | tt sweep | ss sweep | area |
|---|---|---|---|---|---|
| 4.30 MHz | 120 pF | 3.52 kOhm | 3.57-4.28 MHz, >= 62.2 deg | 2.06-2.48 MHz, >= 64.7 deg | 0.060 mm2 |
| 4.45 MHz | 120 pF | 3.62 kOhm | 3.69-4.43 MHz, >= 62.0 deg | 2.12-2.56 MHz, >= 64.8 deg | 0.060 mm2 |
| 4.60 MHz | 120 pF | 3.73 kOhm | 3.81-4.58 MHz, >= 61.8 deg | 2.19-2.64 MHz, >= 64.8 deg | 0.060 mm2 |
| 4.45 MHz | 160 pF | 3.59 kOhm | 3.69-4.43 MHz, >= 61.5 deg | 2.11-2.56 MHz, >= 65.0 deg | 0.080 mm2 |

With the ss bench's own fit (model bench at ss, commit 8b578c9: bands 1-4, K_ss 2.08-2.11 uA/rad,
Kvco 158-184 MHz/V at the lock ends) the drawn filter of b926771 gives 3.77-4.34 MHz and 54.2-56.6
deg there, the bench's own figures, and the re-sized cell 2.13-2.51 MHz and 64.9-65.3 deg (model, from
that fit); at tt the re-sized cell gives 3.69-4.43 MHz and 62.0-63.3 deg from the tt fit.

ks_lpf is drawn at the 4.45 MHz, 120 pF row: R 3.62 kOhm, C1 117 pF in ten squares, C2 2.6 pF, R3
6.6 kOhm and C3 0.5 pF, 0.060 mm2, 1.5 times the plan's area. It meets the specification's 2-5 MHz
and 55 deg at tt and ss, but not the window of architecture rev C, section 1 (2.2-4.6 MHz): ss's
lowest end is 2.12 MHz. With C1 larger than drawn before, the preset divider is halved (1.5 and
0.75 kOhm, VDD/3 kept) and its C1 switches doubled, so the preset's time constant stays under
0.1 us: from 0 V, C1 settles within 1 mV of the preset (0.578 V) 0.61 us after PRESET rises at ss
(1.71 V, 125 C, R and C high; a 2.2 us transient of ks_lpf alone on the ss netlist of the run above
with the re-sized cell, run by hand), inside the 1 us budget. No model bench run has yet been made
on the re-sized cell: the bandwidths and margins above are the model's, from the bench fits named.

ff: see the model documentation's table. The spread that the filter cannot absorb comes from the
blocks: K_ss moves 1.8x between tt and ss although the pump window is longer at ss (621 against
391 ps), so the pump's gm and the sampled slope set it, which are the levers that architecture rev
C, section 1 puts before the filter (window held, SSCP mirror).
