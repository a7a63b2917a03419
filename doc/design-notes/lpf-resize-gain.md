# Loop filter: no re-size inside 0.04 mm2 at the present loop gain

## What failed
The filter was to be re-sized from the model's fit so that the centre gives about 3.1 MHz and
60 deg, and every band in use, VTUNE end and reference end at every corner 2.2-4.6 MHz and 57 deg,
with the capacitors near 0.04 mm2. With the gain measured now, no R, C1, C2 in that area does it.

## What was run
The model bench at tt (`signoff sim signoff/kettle.toml model --corner tt --samples 0`, branch
model at 25edd3d, with the vco bench's amplitude loop and the VDD/3 preset) gave the tuning fit,
the PFD and the filter. Its sspd fit had not finished when this was written, so K_ss is the first
loop's 3.5 uA/rad (sspd bench, tt), moved between bands by the fitted tank amplitude. For ss and ff
only the filter's own corner moves (R +19.6 %, C +12 % at ss; R -17 %, C -11 % at ff, from the
model bench's AC fits of ks_lpf); K_ss and the tuning curves there were not fitted. Everything
below comes from the model (`python3 -m model.sizing --passives-only`), none from a transistor run.

Kvco at the lock ends over the bands in use (5-8) is 169-207 MHz/V, so K_ss Kvco is about
1.4 times the first loop's 3.5 uA/rad x 128 MHz/V.

| Filter | Centre (band 6, 0.50 V, 122.5 MHz) | Sweep, tt | Sweep with ss and ff passives |
|---|---|---|---|
| drawn (R 5.9k, C1 75 pF, C2 2.5 pF, R3 6.6k, C3 0.5 pF) | 6.11 MHz, 51.8 deg | | 4.30-7.39 MHz, >= 39.0 deg |
| R 2.94k, C1/C2 30, R3 C3 at 12x crossover | 3.10 MHz, 54.6 deg | | 2.37-4.42 MHz, >= 46.4 deg |
| R 3.00k, C1/C2 45, R3 C3 at 12x crossover | 3.10 MHz, 56.8 deg | 2.84-3.64 MHz, >= 56.3 deg | 2.38-4.45 MHz, >= 48.4 deg |
| drawn, K_ss halved | 2.94 MHz, 60.9 deg | | 2.06-4.22 MHz, >= 54.9 deg |

The sweep of the best re-size at tt (every band the search picks, both VTUNE ends, both
reference ends):

| band | VTUNE (V) | fref (MHz) | Kvco (MHz/V) | bw (MHz) | pm (deg) |
|---|---|---|---|---|---|
| 5 | 0.435 | 120 / 125 | 186 | 3.13 / 3.25 | 56.8 / 57.1 |
| 5 | 0.674 | 120 / 125 | 207 | 3.50 / 3.64 | 57.2 / 57.4 |
| 6 | 0.442 | 120 / 125 | 180 | 3.03 / 3.15 | 56.6 / 57.0 |
| 6 | 0.764 | 120 / 125 | 185 | 3.11 / 3.24 | 56.8 / 57.1 |
| 7 | 0.424 | 120 / 125 | 172 | 2.90 / 3.01 | 56.4 / 56.7 |
| 7 | 0.755 | 120 / 125 | 184 | 3.10 / 3.22 | 56.8 / 57.0 |
| 8 | 0.552 | 120 / 125 | 169 | 2.84 / 2.95 | 56.3 / 56.6 |
| 8 | 0.774 | 120 / 125 | 170 | 2.86 / 2.97 | 56.3 / 56.7 |

## Cause
For a given crossover the zero's distance below it grows with C1 / (K_ss Kvco). Bringing the
bandwidth from 6.1 to 3.1 MHz at this gain would need about twice C1 for 60 deg, about 0.08 mm2.
The spread over the corners adds to it: with the filter's R and C both low at ff, R C1 falls by a
quarter and the zero rises towards the crossover (48 deg at the ff end of the sweep above).

## Fix
Not made: the drawn filter stays as it is. The loop gain has to come down first, by the levers
in their order (VCO amplitude held, pump window held, varactor narrowed to keep a span of at least
80 MHz, then the SSCP mirror), to K_ss Kvco near 330 uA MHz/(rad V), about the rev B plan's. With
K_ss halved the drawn filter already gives 2.94 MHz and 60.9 deg at the centre. The filter is then
re-sized from the model bench's fit at all three corners with `python3 -m model.sizing`, with
K_ss and the curves fitted at ss and ff rather than the passives alone.
