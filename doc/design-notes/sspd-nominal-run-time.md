# SSPD bench: the nominal run took 35-39 minutes a corner

## What failed
In the whole run of commit aadf21d the nominal sspd run took 35-39 minutes a corner on the loaded
machine, against about 20. At tt its ngspice runs took (s): switch-off 46, aperture 292, settle at
0.900 V 219, search 88, settle at 0.931 V 252, three lock runs 225, 232 and 212, walk 382, ron 1,
closed loop 322; 2271 s in all.

## Cause
The lock search began at the first band and the preset VTUNE (0.900 V), far from where it ends:
- a settle run at the preset, then a search run that reads the frequency in the first two reference
  periods after the 6 ns hold, where the tank still runs 2-5 MHz slow (frequency of each period
  after the hold at tt: 3.91515, 3.91773, 3.92014, 3.92031, 3.91987 GHz);
- a second settle run at the VTUNE that those readings predict (0.931 V at tt), and three lock runs
  of the secant to come back to 0.889 V.
The lock band and VTUNE were already known: the samples' table (`SAMPLE_POINT`) holds the last
nominal run's, and the nominal run checks it. Besides, the aperture, which needs nothing from the
lock search, waited for it.

## Fix
The lock search starts at the table point: one settle run there, and one lock run that also steps
VTUNE to 1.25 V for one more reference period (Kvco). The secant runs only when that lock run misses
N fref by 2 MHz or more, and the band search only when the band misses it by more than half a band
step (20 MHz). The aperture runs beside the lock search, two ngspice runs at a time, as in the loop
bench. The nominal run also checks the samples' amplitude state (`SAMPLE_STATE`, within 3 mV).

Runs at tt (`signoff sim signoff/kettle.toml sspd --corner tt --samples 0`, schematic, beside one
other run of this branch and the benches of other branches, load average 5-6 on 8 cores; CPU time
1005 s for 40d6f6f and 1075 s for 728b7ae):

| Commit | ngspice runs (s) | Wall |
|---|---|---|
| aadf21d, whole run (load 8) | as above, 2271 s | 38 min |
| 40d6f6f, one after another | switch-off 29, aperture 188, settle 151, lock 129, walk 287, ron 1, loop 222 | 17.1 min |
| 728b7ae, aperture beside the lock search | settle 144, lock 134, switch-off 36 and aperture 174 beside them, walk 354, ron 1, loop 254 | 15.1 min |

Figures at tt, aadf21d against 40d6f6f and 728b7ae: t_ap 783.677 ps (same), spread 0.393 ps (same),
lock band 8 at 0.8887 V against 0.8887 V, static error 5.170 against 5.172 ps, K_ss 2.9023 against
2.9024 uA/rad, window 390.81 ps (same), input mean error 0.0916 V (same), input minimum 0.1355 V
(same), ron spread 13.75 % (same), spur -44.29 dBc (same), stress 1.9305 V (same), junction forward
0.4622 against 0.4612 V. Kvco reads 97.27 against 89.86 MHz/V: it is now measured on the settled
tank from 0.889 to 1.25 V, before on the unsettled tank from 0.900 to 1.25 V; it only sets the
ripple spur (-79.6 dBc, against the output's -44.3 dBc).

At ff (hand run of 728b7ae with the sign-off tool's ff header, beside the tt run above): 15.8 min
wall, 1160 s CPU (settle 184, lock 172, switch-off 37 and aperture 238 beside them, walk 276, ron 1,
loop 295 s); one lock run at the table point (3.91960 GHz at 0.9932 V), and every figure as in the
whole run of aadf21d within 0.002 ps, 0.03 dB and 2 mV (static error -7.7287 against -7.7297 ps, spur
-48.07 against -48.10 dBc, stress 2.0905 against 2.0904 V, junction forward 0.4854 against 0.4870 V);
Kvco 90.27 against 111.50 MHz/V, as above. Its settle run first stalled (design note on the settle
run's DC start).

At ss (hand run of dd94d0d, the same nominal path, beside one sample run): 13.9 min wall, 1028 s CPU
(settle 134, lock 102, switch-off 26 and aperture 181 beside them, walk 281, ron 1, loop 309 s); one
lock run at the table point (3.92059 GHz at 0.9299 V). Against the whole run of aadf21d: static error
2.883 against 2.800 ps, K_ss 2.003 against 2.010 uA/rad, input mean error 0.1158 against 0.1152 V,
spur -43.15 against -43.27 dBc, stress 1.8614 V (same), t_ap, window and ron spread the same. The
tank at the table point now runs 0.5 MHz above the lock run of aadf21d at the same VTUNE (3.92009 GHz),
as its amplitude state now comes from a settle run at 0.930 V instead of 0.961 V (tail gate 0.9861
against 0.9868 V); both are within the 2 MHz that ends the search. The junction forward bias reads
0.480 against 0.506 V, on the same device (the sampling switch XMSW's source); which of the old runs
held the 0.506 V is not recorded.

In a whole run, where eight runs share the machine, the same runs took about 1.5 times as long as here
(aperture 292 s in aadf21d against 174-188 s here), so a nominal run there is expected at about 23
minutes: the about 20 minutes asked is met here and not yet shown in a whole run.
