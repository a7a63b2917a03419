# SSPD pump: headroom at 1.71 V and 125 C

## What was seen
The sspd bench at the crossings on 659ed47 (`make crossings`' command for the sspd bench, run by hand
four at a time): K_ss x R 5.61 mV/rad at ff_hot and 5.40 at ss_rc_low against 10.2-13.8, the plateaus
24.6 % and 44.4 % apart, the static error 12.2 ps at ss_rc_low. At the sign-off corners the same pump
gave 12.43, 8.95 and 13.72 mV/rad at tt, ss and ff (whole run of ccea269).

## Cause
Headroom at 1.71 V and 125 C. The n mirror diodes (w=2, l=1) sat at 0.86-0.94 V, so the input pair
had 0.25 V across it against 0.34 V of Vdsat at ff_hot (triode), and the tail (w=8, l=1, 40 uA) had
0.35 V against 0.40 V of Vdsat at ss. The constant-gm bias gives more current where the resistors are
low (IBSS 32-35 uA at ff_hot and ss_rc_low against 20 at tt), which made it worse. Above VCTRL = 1 V
the p output (w=4, l=1, lvt) and its w=1 steering switch cut the up current: 22.5 against 34.9 uA of
down current at 1.15 V, ss_rc_low.

## Fix
The n mirrors at w=4, l=1, the p mirror at w=8, l=0.75, the tail at w=12 (30 uA) behind a w=8 diode.
The table and the figures below are for these sizes with the p steering switches at w=2. A pump deck (ks_bias, ks_sscp, holds at 0.70 V, a 510 ps PUMP pulse,
charge for +/-20 mV), pump charge per held volt times the filter's R, against tt:

| pump | ss | ff | ss_rc_low | ff_hot |
|---|---|---|---|---|
| landed | 0.899 | 1.018 | 0.631 | 0.486 |
| these sizes | 1.044 | 0.982 | 0.892 | 0.772 |

With the hold stepped 1.3 ns before the window (the sample-to-window time of the sspd bench) the
charge is 5.6 % (tt) and 9 % (ss) below the held-still case: with the p mirror at l=0.5 it was 2-4 %,
but the up and down currents then differed by 10 % at VCTRL = 0.7 V, and at l=1 the step lost 11-15 %.
The up and down currents at full steering are within 5.5 % at VCTRL = 0.7 V, and within 9 % at
1.15 V at ss_rc_low (36 % before). The DC offset at zero held difference is 0.10, -0.24 and 0.58 fC
at tt, ss and ff (-0.51, -0.77 and -0.18 before).

## The steering switches
With the p steering switches at w=2 the sspd bench at tt (signoff sim on 6fe581f) put the plateaus
9.73 % apart (13.19 against 11.91 fC). The bench's plateau deck with other sizes, same run otherwise:
switches back at w=1, 7.9 %; the p mirror at l=1, 8.4 %; the n switches at w=1, 10.9 %. The switches
are back at w=1: in the pump deck the up current at VCTRL = 1.15 V, ss_rc_low, is then 30.5 against
39.4 uA of down current (23 %, against 9 % with w=2 and 36 % as landed).

## The tail current
On the whole SSPD with the sampler's larger follower and the pulser's restored clock (signoff sim of the
sspd bench at tt, ss and ff, commit 8f1ec48 and the same with the tail at 36 uA), K_ss x R read
10.50, 9.58 and 11.04 mV/rad with the tail at 30 uA and 11.61, 10.58 and 12.44 at 36 uA. The tail is
set at 38 uA (w=15.2), which centres the three in the row's 10.2-13.8 (about 11.9, 10.9 and 12.8
expected); the spread over the corners is the tank amplitude's, which follows VDD.

## Status
Fixed at the sign-off corners: in the whole run of e9744ff K_ss x R is 12.13, 11.30 and 13.45 mV/rad at
tt, ss and ff, the plateaus within 2.4, 3.9 and 0.3 %. At the crossings at 1.71 V and 125 C it is 9.0-9.2
mV/rad and the plateaus 1.4 and 16.5 % apart (doc/crossings.md): open. The pump's own deck (benches/pump.py) puts its
charge per held volt x R 22-26 % under tt's at ff_hot and 16-24 % under at ss_rc_low; six attempts at
the headroom and the supply term are in the design note on the pump's gain at every temperature.
