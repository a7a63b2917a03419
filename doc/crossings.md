# Crossings of the specification's ranges

`make crossings` runs each block's shortest bench once at four crossings that the sign-off corners leave
out (`benches/crossings.toml`):
- slow and cold: ss, 1.71 V, -40 C, res and cap high;
- fast and hot at the low supply: ff, 1.71 V, 125 C, res and cap low;
- passives against the transistors: ss with res and cap low at 1.71 V and 125 C, and ff with res and cap
  high at 1.89 V and -40 C.

The figures below are for the circuits of 171c75d. The SSPD has since changed (a sampling edge of two
sized inverters, dummy samplers, an input follower, a window of two VCO periods, the pump's enable), so
its rows at the crossings are no longer shown by these runs, and the crossings have not been run again
on the new SSPD yet. The vco and pfd benches load their blocks with the SSPD's pulser or inputs, so
their figures may have moved slightly as well.

All runs are on the schematic, made on 2026-12-21. The circuits are those of 171c75d (`cells/` has not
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

| Crossing | lock band, VTUNE | t_ap (ps) | t_ap spread (ps) | static error (ps) | K_ss (uA/rad) | input mean error (V) | input min (V) | ron spread (%) | spur (dBc) | junction fwd (V) | stress (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 6, 0.744 V | 1118.7 | 0.61 | -0.14 | 4.06 | 0.093 | 0.209 | 15.1 | -39.1 * | 0.608 * | 1.855 |
| ff_hot | 10, 0.941 V | 673.3 | 4.65 * | 0.41 | 0.60 | 0.064 | 0.106 | 17.2 | -49.2 | 0.415 * | 1.824 |
| ss_rc_low | 12, 0.983 V | 980.8 | 4.99 * | -10.22 * | 1.40 | 0.064 | 0.189 | 21.7 | -48.7 | 0.480 * | 1.849 |
| ff_rc_high | - | 642.1 | 1.27 * | - | - | - | - | - | - | - | - |

At ff_hot and ss_rc_low the bench stops at its end, because the aperture from two ramp placements
0.3 ns apart differs by 4.65 and 4.99 ps, against the 1 ps allowed (R3-2). The sign-off tool then takes
none of that run's figures. The table gives what the run printed before it stopped. So at those two
crossings the reference of every phase figure, t_ap, is not stable. K_ss at ff_hot is 0.60 uA/rad, a
quarter of its figure at ff (2.32).

At ff_rc_high the search's first run, band 7 at 0.9 V, pointed it to band 4. There the search run ran past
ngspice's 30-minute time-out, and the bench stopped with no lock point: only t_ap (642.1 ps) and its
spread (1.27 ps, against 1 ps) were printed. Why that run stalls was not examined. It started from a
DC start found for band 4, as the runs at ff do.

## What stops working, and where it stands
- Spur at ss_cold: -39.1 dBc against -40. The sspd bench reads the spur while its closed loop still
  settles (spur_stretch in signoff/pending).
- Aperture placement at ff_hot (4.65 ps), ss_rc_low (4.99 ps) and ff_rc_high (1.27 ps) against 1 ps:
  not mended.
- The sspd bench at ff_rc_high: its band-4 search run stalls past 30 minutes.
- Static error at ss_rc_low: -10.2 ps against 10 ps, read against that unstable t_ap.
- Junction forward bias 0.42-0.61 V at each crossing where the sspd bench ran through its walk, as at the
  sign-off corners (sspd_junction_forward).
- Gate stress at ff_rc_high: 1.992 V, as at ff (stress_vco).

None of these is mended yet, and none is a row of signoff/kettle.toml at the crossings. They stand under
the `crossings` key of signoff/pending.
