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

Run on the circuits of af08369 (the SSPD of the final commit: sampling edge of two sized inverters,
dummy samplers, the input follower at 480 uA, the window of two VCO periods from the CK2 clock, the pump
sized for headroom at 1.71 V and 125 C, the NCKB parker of ZG at 0.42 um; the filter R at 3.34 kOhm),
with the sspd bench's own command line from `make crossings` (`signoff sim benches/crossings.toml sspd
--corner C --samples 0 --out build/crossings/C-sspd`), the four crossings side by side at nice 19 on
2026-12-22 from 11:47, beside the model bench at tt, ss and ff. Schematic. The vco and pfd benches were
not run at the crossings in this work.

| Crossing | lock band, VTUNE | t_ap (ps) | t_ap spread (ps) | static error (ps) | K_ss x R (mV/rad) | window (VCO periods) | plateaus apart (%) | switch-on step (mV) | ron spread (%) | spur (dBc) | junction fwd (V) | stress (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | - | - | - | - | - | - | - | - | - | - | - | - |
| ff_hot | 9, 0.806 V | 84.6 | 0.04 | -0.35 | 8.43 * | 1.97 | 1.4 | 36.1 * | 10.4 | -63.4 | 0.612 * | 1.868 |
| ss_rc_low | 11, 0.843 V | 101.7 | 0.03 | 5.35 | 8.32 * | 2.02 | 16.5 * | 28.5 * | 17.9 | -62.5 | 0.578 * | 1.821 |
| ff_rc_high | - | - | - | - | - | - | - | - | - | - | - | - |

At ss_cold the bench stops in its aperture measurement, before any other figure, as on the circuits of
9e23d24: the instant it finds, 104.4 ps after REFCK, lies within 10 ps of the time at which it reads the
held values (the CKB edge plus 40 ps, 112.6 ps), so it refuses the figure. The bench's read time, not
the circuit, is what stops there; it is not changed here because t_ap at the sign-off corners is in the
samples' tables and the corner models.

At ff_rc_high the bench stops in the lock search's operating point (search_b4_dc: gmin and source
stepping and the transient operating point all fail, "timestep too small" at the p-well diode of the
SP sampler's switch, xsspd.xswp.xdpws), with the 1 Tohm shunts in the deck. On the circuits of 9e23d24 it
ran there (K_ss x R 13.63 mV/rad, plateaus 10.3 % apart, switch-on step 55.1 mV, stress 2.015 V). Since
then the NCKB parker of ZG went to 0.42 um, the change after which the noise bench's rest deck at ff
also stalled in its operating point (design note on the noise bench's operating point at ff); that it is the
cause here was not tried.

Against the runs on 9e23d24, K_ss x R fell from 9.17 to 8.43 mV/rad at ff_hot and from 9.05 to 8.32 at
ss_rc_low, the factor of 0.92 by which the filter R was re-sized (design note on the filter's R for the
two-period window); at ff_hot and ss_rc_low the static error moved by at most 0.02 ps, the spur by
0.2 dB and every other figure by at most 0.1 of its unit. K_ss x R at 1.71 V and 125 C sits 18 % under the row's floor: the tank's amplitude follows
VDD, and the bias's current follows the resistors. At ss_rc_low the up plateau is 16 % under the down
one: VCTRL is 0.84 V there and the pump's p-side output has less room than at the sign-off corners.

## What stops working, and where it stands
- The aperture measurement at ss_cold (its read time, see above).
- The lock search's operating point at ff_rc_high (see above).
- K_ss x R at ff_hot and ss_rc_low: 8.4 and 8.3 mV/rad against 10.2-13.8.
- The plateaus at ss_rc_low: 16.5 % apart against 10 %.
- The switch-on step (28-36 mV) and the junction forward bias (0.58-0.61 V) at the crossings run, as at
  the sign-off corners (signoff/pending).
- The vco and pfd benches were not run again at the crossings in this work; their figures above are
  those of 171c75d.

None of these is a row of signoff/kettle.toml at the crossings. They stand under the `crossings` key of
signoff/pending.
