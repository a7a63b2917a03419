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

Run again on the new SSPD, at the circuits of 9e23d24 (the cells of the final commit: sampling edge of two
sized inverters, dummy samplers, the input follower at 480 uA, the window of two VCO periods from the
restored CK2 clock, the pump sized for headroom at 1.71 V and 125 C), with the sspd bench's own command line
from `make crossings` (`signoff sim benches/crossings.toml sspd --corner C --samples 0`), the four crossings
side by side on 2026-12-22 beside other runs of this work. Schematic.

| Crossing | lock band, VTUNE | t_ap (ps) | t_ap spread (ps) | static error (ps) | K_ss x R (mV/rad) | window (VCO periods) | plateaus apart (%) | switch-on step (mV) | ron spread (%) | spur (dBc) | junction fwd (V) | stress (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | - | - | - | - | - | - | - | - | - | - | - | - |
| ff_hot | 9, 0.806 V | 84.6 | 0.04 | -0.37 | 9.17 * | 1.97 | 1.4 | 36.1 * | 10.4 | -63.6 | 0.614 * | 1.868 |
| ss_rc_low | 11, 0.843 V | 101.8 | 0.03 | 5.33 | 9.05 * | 2.02 | 16.5 * | 28.5 * | 18.0 | -62.4 | 0.579 * | 1.821 |
| ff_rc_high | 4, 0.788 V | 70.8 | 0.18 | -2.90 | 13.63 | 1.98 | 10.3 * | 55.1 * | 5.0 | -40.2 | 0.856 * | 2.015 * |

At ss_cold the bench stops in its aperture measurement, before any other figure: the instant it finds,
104.4 ps after REFCK, lies within 10 ps of the time at which it reads the held values (the CKB edge plus
40 ps, 112.6 ps), so it refuses the figure. At ss_cold the switch takes 31.8 ps from its CKB edge to the
instant, against 22.5-29.3 ps at the sign-off corners (29.3 ps at ss, 0.7 ps inside the same check).
The bench's read time, not the circuit, is what stops there; it is not changed here because t_ap at
the sign-off corners is in the samples' tables and the corner models.

Against the first crossing runs of the new SSPD (commit 659ed47, before the pump's sizes for headroom,
the restored CK2 clock and the larger follower), K_ss x R rose from 5.61 to 9.17 mV/rad at ff_hot and
from 5.40 to 9.05 at ss_rc_low, the plateaus came from 24.6 % and 44.4 % apart to 1.4 % and 16.5 %, and
the static error at ss_rc_low from 12.2 to 5.3 ps (design note on the pump's headroom at 1.71 V and
125 C). K_ss x R at 1.71 V and 125 C still sits 11 % under the row's floor: the tank's amplitude follows
VDD, and the bias's current follows the resistors. At ss_rc_low the up plateau is 16 % under the down one:
VCTRL is 0.84 V there and the pump's p-side output has less room than at the sign-off corners.

## What stops working, and where it stands
- The aperture measurement at ss_cold (its read time, see above).
- K_ss x R at ff_hot and ss_rc_low: 9.2 and 9.0 mV/rad against 10.2-13.8.
- The plateaus at ss_rc_low and ff_rc_high: 16.5 % and 10.3 % apart against 10 %.
- Gate stress at ff_rc_high: 2.015 V on a main sampler's switch, gate to drain (xsspd.xswn.xmsw, 41.5 ns
  into a run), with the tank's larger swing where the resistors are high: 1.979 V at ff.
- The switch-on step (28-55 mV) and the junction forward bias (0.58-0.61 V) at every crossing, as at the
  sign-off corners (signoff/pending).
- The vco and pfd benches were not run again at the crossings in this work; their figures above are
  those of 171c75d.

None of these is a row of signoff/kettle.toml at the crossings. They stand under the `crossings` key of
signoff/pending.
