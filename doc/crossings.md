# Crossings of the specification's ranges

`make crossings` runs each block's shortest bench once at four crossings that the sign-off corners leave
out (`benches/crossings.toml`):
- slow and cold: ss, 1.71 V, -40 C, res and cap high;
- fast and hot at the low supply: ff, 1.71 V, 125 C, res and cap low;
- passives against the transistors: ss with res and cap low at 1.71 V and 125 C, and ff with res and cap
  high at 1.89 V and -40 C.

The vco and pfd figures below are for the circuits of 171c75d. The sspd bench's figures are from runs
on the new SSPD (its own section, with its commit). The vco and pfd benches load their blocks with the
SSPD's pulser or inputs, which have changed since, so their figures may have moved slightly.

The vco and pfd runs are on the schematic, made on 2026-12-21. The circuits are those of 171c75d (`cells/` has not
changed since 826e65e). The bench code is that of 826e65e, with the samples' deck, the loop's t_ap table
and the vco bench's parts of 5f47c3f-d81ae6d. The crossing corners are in none of the sspd bench's tables,
so its nominal run searches the band itself. The runs were made at nice 19 beside other work, some of them
beside the whole run of 171c75d. The vco and pfd runs at ss_rc_low were starved there: the vco's band
change ran past ngspice's 30 minutes, and the pfd passed its 22-minute time-out. Both were run again
on the free machine, and those second runs are the ones given here.

A figure outside a row's limit is marked with an asterisk. Rows that hold at one corner only (vco_power
and power at tt) are printed for information.

## vco bench

| Crossing | f_lo, f_hi (GHz) | overlap (%) | min span (MHz) | band settle (ns) | amplitude (V) | VCO power (mW) | stress (V) |
|---|---|---|---|---|---|---|---|
| ss_cold | 3.456, 4.303 | 52.2 | 86.3 | 44.4 | 0.840 | 4.83 | 1.847 |
| ff_hot | 3.661, 4.388 | 61.9 | 101.9 | 47.2 | 0.908 | 6.58 (row at tt only) | 1.801 |
| ss_rc_low | 3.717, 4.482 | 61.0 | 104.8 | 53.4 | 0.870 | 5.77 | 1.813 |
| ff_rc_high | 3.400, 4.207 | 58.5 | 94.0 | 38.8 | 0.966 | 6.24 | 1.992 * |

Every vco row holds at every crossing but stress_vco at ff_rc_high: 1.992 V on the pulser's sampling
path, the device that sets stress_vco at ff (signoff/pending).

## pfd bench

| Crossing | dz narrow (ns) | dz wide margin (ns) | held pulses | cp off (nA) | Icp up, down (uA) | stress (V) |
|---|---|---|---|---|---|---|
| ss_cold | 0.196 | 0.610 | 0 | 0.001 | 336, 346 | 1.829 |
| ff_hot | 0.132 | 0.190 | 0 | 0.190 | 817, 805 | 1.782 |
| ss_rc_low | 0.182 | 0.318 | 0 | 0.190 | 878, 862 | 1.788 |
| ff_rc_high | 0.111 | 0.278 | 0 | 0.003 | 334, 334 | 1.976 |

Every pfd row holds at every crossing run.

## sspd bench (nominal run)

Run on the circuits of d0d5c38 (the pump with PEN and PENB damped alike and its tail at w=14; `cells/` has
not changed since) with the bench code of ef6601a: a crossing has no committed model of its own, so the
bench searches the band on the real tank from the cold start's band of its process's model, counting at
the filter's preset level of that model (0.57-0.63 V), as the logic's search counts; ff's band 11, the
cold start's at ff, tops out at 3.82 GHz at ff_hot. `signoff sim benches/crossings.toml sspd --corner C
--samples 0 --out build/crossings/C-sspd`, three crossings side by side on 2026-12-23 from 00:49, beside the
start of a whole run. Schematic.

| Crossing | lock band, VTUNE | t_ap (ps) | t_ap spread (ps) | static error (ps) | K_ss x R (mV/rad) | window (VCO periods) | plateaus apart (%) | switch-on step (mV) | ron spread (%) | spur (dBc) | junction fwd (V) | stress (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | - | - | - | - | - | - | - | - | - | - | - | - |
| ff_hot | 8, 0.608 V | 84.7 | 0.04 | -2.12 | 8.50 * | 1.97 | 9.4 | 36.1 * | 10.4 | -61.0 | 0.641 * | 1.868 |
| ss_rc_low | 10, 0.647 V | 101.9 | 0.03 | 3.92 | 8.56 * | 1.99 | 11.6 * | 27.6 * | 17.9 | -61.0 | 0.629 * | 1.821 |
| ff_rc_high | 3, 0.350 V (range end) | 70.9 | 0.16 | -2.16 | 14.01 * | 2.02 | 4.4 | 54.4 * | 4.9 | -39.8 * | 0.878 * | 2.022 * |

At ss_cold the bench stops in its aperture measurement, before any other figure, as on every earlier
circuit: the instant it finds, 104.5 ps after REFCK, lies within 10 ps of the time at which it reads the
held values (the CKB edge plus 40 ps, 112.6 ps), so it refuses the figure. The design note on the terms of
the static error shows why: at the slow corners the switch opens 52-63 ps after CKB, after the read.

At ff_rc_high the search ends in band 3 with its secant clipped at the 0.35 V end of the range, so the walk
runs at a point where the tank is not exactly at 32 x 122.5 MHz; its figures are printed for what they
are. Its stress, 2.022 V on the SP sampler's switch (vgd) at 6.3 ns, comes in the settling start. The
lock search's operating point, which had failed there on af08369's circuits, ran.

K_ss x R at 1.71 V and 125 C sits 16-17 % under the row's floor, as on af08369 (8.43 and 8.32 mV/rad):
the pump's charge per held volt x R is 23 and 20 % under tt's there on the pump bench below, and the tank's
amplitude follows VDD. The plateaus at ss_rc_low are 11.6 % apart (16.5 % on af08369).

## pump bench

`signoff sim benches/crossings.toml pump --corner C --samples 0 --out build/crossings/C-pump`, the pump
of d0d5c38, 2026-12-23. Schematic. Charge per held volt x R against the design's tt value (237.75 and
240.37 ps at VCTRL 0.38 and 0.78 V), worst over both ends and the crossing's process at -40/125 C and
1.71/1.89 V; the zero-input charge against ideal complementary steering edges.

| Crossing | charge per volt x R (ps) | worst deviation (%) | zero-input charge (fC) | against ideal edges (fC) | skew at the switches' turn / at 50 % (ps) | stress (V) |
|---|---|---|---|---|---|---|
| ss_cold | 237.7 | 7.3 * | -1.41 | 1.51 * | 130 / 29.8 | 1.973 |
| ff_hot | 183.0 | 23.0 * | 2.08 | 1.35 * | 82 / 12.7 | 1.965 |
| ss_rc_low | 190.0 | 20.1 * | -1.94 | 1.77 * | 109 / 23.3 | 1.974 |
| ff_rc_high | 241.8 | 11.4 * | 1.63 | 1.14 * | 100 / 12.5 | 1.964 |

The deviation's worst condition is the process at 125 C and 1.71 V at every crossing (design note on the
pump's gain at every temperature and supply).

## model bench

`signoff sim benches/crossings.toml model --corner C --samples 0`, d0d5c38, 2026-12-23: neither run
gave a bandwidth or margin. At ff_hot the filter fit failed ("no filter fits the response: 112.1 % off at
worst", build/crossings/ff_hot-model); at ss_rc_low the open tank's warm start at band 10, 0.423 V, had not
settled (3.89449, then 3.88610 GHz). The model bench is built for the sign-off corners; neither stop was
looked into further. The bandwidth at ss_rc_low scaled from K_ss x R (8.6 against 11.5 mV/rad at ss) is
about 1.9 MHz against the 2 MHz row, as R5-3 estimated.

## What stops working, and where it stands
- The aperture measurement at ss_cold (its read time, see above).
- ff_rc_high's search clips at the 0.35 V end of the range in band 3, and its stress (2.022 V) and spur
  (-39.8 dBc) there are read at that point.
- K_ss x R at ff_hot and ss_rc_low: 8.5 and 8.6 mV/rad against 10.2-13.8, and 14.0 at ff_rc_high.
- The plateaus at ss_rc_low: 11.6 % apart against 10 %.
- The pump bench's gain and steering rows at every crossing.
- The model bench at ff_hot and ss_rc_low (see above).
- The switch-on step (28-54 mV) and the junction forward bias (0.63-0.88 V) at the crossings run, as at
  the sign-off corners (signoff/pending).
- The vco and pfd benches were not run again at the crossings in this work; their figures above are
  those of 171c75d.

None of these is a row of signoff/kettle.toml at the crossings. They stand under the `crossings` key of
signoff/pending.
