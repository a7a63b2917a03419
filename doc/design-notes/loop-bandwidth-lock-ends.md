# Loop: bandwidth at the lock ends, where the varactor is flat

## What failed
At ss the sampled loop's bandwidth at the lowest lock VTUNE was 1.83-1.91 MHz against 2 MHz: band 3
at 3.851 GHz locked at 0.389 V, where the steady VCO's Kvco is 110 MHz/V (model bench at ss, signoff
sim, schematic, tree of 8697e0c, rows bandwidth_lock_ends and phase_margin_lock_ends).

## Cause
- The preset level, VDD/3, sat low on the varactor's curve. The search counts at the preset and the
  FLL locks within about 0.2 V of it, so the lowest lock points reached 0.39 V. The steady slope
  peaks at 0.68-0.75 V over the corners and falls to about half at 0.35-0.4 V and past 1 V.
- The model's tuning law was read 11 ns after a warm start. From that start a point still moves by
  up to 15 MHz: at ss in band 3, +4.2 MHz at 0.6 V, -2.3 at 0.85, -10.8 at 1.1 and -14.9 at 1.35,
  and by up to 4.6 MHz after 40 ns (experiment deck on `kettle.tank`, ss). The law's Kvco was
  therefore high at the bottom of each band (165 against 110 MHz/V steady) and low at the top
  (117 against 161 at 0.88 V), and the rows that take it (bandwidth_min, bandwidth_max) read
  wrongly at both ends.

## Fix: the preset at 0.36 VDD, and the steady law on close levels (second attempt)
- ks_lpf's preset divider sits at 0.36 VDD (1.44 and 0.81 kOhm; 0.3614 measured at ss), so the lock
  points lie at 0.42-0.79 V at ss (0.38-0.77 V before). R stays 3.34 kOhm, so K_ss x R at a given
  VCTRL does not move.
- The model bench reads the lowest and highest band in use once the VCO is steady at each VTUNE, as in
  the first attempt, but at 0.35-0.55 V in 0.05 V steps, the preset, 0.65-0.95 V in 0.1 V steps, 1.1
  and 1.35 V. The first attempt's levels, 0.25 V apart, read the slope at 0.39 V 24 % high at ss and
  40 % high at ff, and 7 % high at the peak (0.7 V, ff) against steady curves on 0.05 V steps (bands
  3, 6 and 9 at ss, tt and ff, experiment decks on `kettle.tank`, cells of 6f49308), which is why that
  attempt's fast corner read 5.01 MHz with R at 3.34 kOhm. On the close levels the slope reads within
  1 % at 0.42-0.7 V and 5 % low at 0.85 V.
- Other ways tried on those experiment decks, not kept: the varactor gates at 0.60 or 0.55 VDD
  instead of 0.65 (the curve moves down by 0.07 and 0.13 V), or half the varactor on 0.5 VDD or on a
  0.575 VDD tap. Each raises the slope at the foot of the lock range (ss, 0.39 V: 135-157 MHz/V
  against 109), and the split on 0.5 VDD also lowers the peak by 10 % at ff, but each also cuts the
  steady span of a band over 0.35-1.35 V by 5-13 %. The band_span row (80 MHz, 83.1 MHz at ss's band
  15 now) has no room for that.

Model bench runs of this change (signoff sim, schematic, the tree of the commit that carries this
note; its corner models are those runs' fits), every band in use at both VTUNE ends at 120 and 125 MHz:

| | tt | ss | ff |
|---|---|---|---|
| lowest, highest lock VTUNE | 0.484 V (band 7), 0.797 V (band 8) | 0.421 V (band 3), 0.791 V (band 4) | 0.533 V (band 11), 0.807 V (band 12) |
| bandwidth (MHz) | 3.12-4.44 | 2.17-3.67 | 3.60-4.78 |
| bandwidth at the lock ends (MHz) | 3.12-3.55 | 2.17-2.95 | 3.60-4.06 |
| phase margin (deg) | >= 64.7 | >= 64.6 | >= 63.3 |
| lock time (us) | 14.98 | 12.97 | 10.14 |
| jitter estimate (ps) | 0.120 | 0.155 | 0.117 |

The sspd bench on the new corner models (signoff sim, schematic, same tree) locks the cold start's
band 6 at 0.498 V at tt, band 2 at 0.479 V at ss and band 11 at 0.657 V at ff, with K_ss x R 12.93,
11.22 and 11.97 mV/rad against 10.2-13.8 (12.19, 11.24 and 11.97 in 6f49308's whole run, at 0.509,
0.476 and 0.654 V). Its amplitude state and t_ap stay within the drift that kettle/pll.py's sample
tables allow. The switch-on step at tt reads 49.9 mV against 30.3 at nearly the same point: the walk,
paced from the committed model, steps about 8 ps a cycle near its zero instead of 11 ps and meets a worse
cycle within 12 ps of it (a listed miss in both).

## First attempt: preset, steady law and R (d591efd, reverted)
- ks_lpf's preset divider sits at 0.39 VDD (1.38 and 0.87 kOhm), so the lock points lie between
  0.47 and 0.87 V at tt, ss and ff.
- The model bench reads the lowest and highest band in use once the VCO is steady at each VTUNE:
  one run a band, VTUNE held at 0.35, 0.6, the preset, 0.85, 1.1 and 1.35 V in turn, 150 ns at the
  first level and 60 ns at each next, read over the last 16 ns. After a quarter-volt step from a
  steady level the frequency is within 0.9 MHz of its end 50 ns later and within 0.2 MHz 100 ns
  later, and every read lags by about the same. A band between them takes its own preset read plus
  the two curves' rise from their preset reads, weighted by the band code; at ss that is within
  0.3 MHz of each middle band's own steady curve (a run with all four bands steady).
- On the steady law the bandwidth spans 2.1x over tt, ss and ff (Kvco 143-245 MHz/V, K_ss 2.7-4.8
  uA/rad over the lock points), and the fast corner's peak read 5.01 MHz with R at 3.34 kOhm. R is
  now 3.20 kOhm (0.96 of it), which puts every lock point at 2.21-4.81 MHz.

Model bench runs of d591efd's tree (signoff sim, schematic; that commit's corner models were these runs'
fits), every band in use at both VTUNE
ends at 120 and 125 MHz:

| | tt | ss | ff |
|---|---|---|---|
| bands in use, read steady | 5-9; 5 and 9 | 1-4; 1 and 4 | 9-14; 9 and 14 |
| lowest, highest lock VTUNE | 0.537 V (band 7), 0.850 V (band 8) | 0.475 V (band 3), 0.841 V (band 4) | 0.590 V (band 11), 0.862 V (band 12) |
| Kvco there (MHz/V) | 166, 159 | 143, 154 | 175, 176 |
| bandwidth (MHz) | 2.58-4.23 | 2.21-3.53 | 3.07-4.81 |
| phase margin (deg) | >= 65.1 | >= 65.0 | >= 63.2 |
| lock time (us) | 16.0 | 29.2 | 12.2 |
| jitter estimate (ps) | 0.647 | 0.836 | 0.519 |

At ss and 122.5 MHz the target, 3.92 GHz, sits at the middle of bands 2 and 3 at the preset. With
one of the four divider offsets the first handover timed out and the logic searched again, which
makes the 29.2 us; the other three took 13.0-13.5 us.

## Why it was reverted
In the whole run of 870f151 (clean clone, empty HOME, stopped once the sspd bench had given its rows) the
cold start on those corner models locked band 7 at 0.726 V at tt, band 3 at 0.744 V at ss and band 11
at 0.657 V at ff, and the sspd bench's K_ss x R read 10.98, 9.72 and 11.50 mV/rad against 10.2-13.8
(12.19, 11.28 and 12.06 at the former points, band 2 at 0.466 V at ss). At ss both moves cut it: the
lock point sits higher in its band, where K_ss is lower (2.55 uA/rad), and R is 0.96 of its value.
With R back at 3.34 kOhm it would be about 10.1 mV/rad at ss and the fast corner's bandwidth 5.01 MHz,
so on this circuit the two rows leave no room for R, and the change was taken back whole; the steady
law alone would move bandwidth_min, which the 11 ns law meets, under 2 MHz at ss. The next attempt has
to hold the loop gain over the Kvco in use without moving K_ss x R at the cold start's point, for
example a lock point kept in the middle of its band, or a pump gain that follows Kvco.

## Other attempts
- The preset at 0.39 VDD with the 11 ns law: on the steady VCO the lock ends held (2.34-2.58 MHz at
  ss), but the law put band 2's Kvco at 117 MHz/V at 0.894 V, so bandwidth_min read 1.64 MHz at ss.
- Every band in use steady, 80 ns holds: the same figures within 2 %, at 20 CPU-minutes a corner
  against 7 for two bands.
- R kept at 3.34 kOhm on the steady law: 5.01 MHz at ff (band 9, 0.690 V, 125 MHz).
- R3 at 0.75 of its value instead of a smaller R leaves 4.90 MHz at ff and moves the ripple pole
  up 1.3x; a smaller R keeps the pole and moves K_ss x R down 4 %.

## Not done
The crossings of supply and temperature: the model bench stops at ff_hot and ss_rc_low (crossings'
pending entry), so no bandwidth is computed there.
