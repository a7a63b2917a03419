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

ks_lpf is drawn at the 160 pF row: R 2.62 kOhm, C1 156 pF in ten squares, C2 3.46 pF, R3 6.6 kOhm
and C3 0.77 pF (R3 C3 at twelve times the crossover with the varactors' load), 0.080 mm2, twice the
plan's area; 63 deg leaves room for the corners' spread. The AC fit of the drawn cell reads R
2.617 kOhm, C1 155.8 pF, C2 3.47 pF, R3 6.61 kOhm and C3 1.01 pF with the varactors (tt), and the
preset 0.604 V. C1 doubled doubles the preset's time constant, so the preset divider is halved (1.5
and 0.75 kOhm, VDD/3 kept) and its C1 switches doubled: the time constant stays near 0.1 us. The
preset's settling transient with the new divider has not been run.

The corners: see the model documentation's table for the runs at ss and ff. The spread that the
filter cannot absorb comes from the blocks: K_ss moves with the pump window (391, 621 and 246 ps
at tt, ss and ff in the sspd bench) and the tank amplitude, which are the levers that architecture
rev C, section 1 puts before the filter.
