# SSPD pump: the window's enable at ss

## Cause
With the window set to two VCO periods, the sspd bench read K_ss 1.16 uA/rad at ss against 3.10 at
tt (K_ss x R 5.0 against 11.2 mV/rad), and the model bench's bandwidth at ss fell to 1.55-1.94 MHz,
under the specification's 2 MHz. In the walk at ss, PUMP rose in 25 ps, but the pump's enable PEN,
the kit's and2_1 behind a 2x2 um damping MIM, took from 100 to 500 ps to rise and as long to fall.
The steering switches conducted only while PEN was above VCTRL plus a threshold and PENB below VCTRL
less one, so the current flowed for about 250 ps of the 440 ps window, and after it the slow edges
left both sides half on.

## Fix
PEN and PENB now come from a sized NAND (2/0.15 devices) and an inverter, without damping MIMs.
On a deck with the pump's inputs on floating holds (an ideal switch through 450 ohm opening at the
sampling instant, the window 500 ps later) the charge per volt of held difference is 62, 48 and
76 fC/V at tt, ss and ff (Gm x R within +/-8 %), and the zero moved from +50/+92/+34 mV to
-7/-9/-2 mV. The sspd bench then read K_ss 3.78 uA/rad at tt and 2.25 at ss (K_ss x R 13.7 and 9.7
mV/rad), and the output mirrors went from 1.1x to 0.95x to bring the loop gain back to the middle of
its window (see the README for the figures of the final run).

## Second step
In the whole run of 2cc8bc2 the static error at ss was +8.2 ps, where the kit enable had given -5.4 ps,
and the model bench's cold start at ss locked with 10.1 ps of phase error, past the 10 ps that ends
the lock time. PEN came one inverter after PENB, so at each edge of the window one steering branch of
each side was briefly open to VCTRL and the other shut; with the kit enable the order had been the
other way round and the error the other sign. PENB now comes from the NAND through a pass gate, as late
as PEN through its inverter. In the whole run of 1618255 (stopped after the sspd bench's nominal runs)
that moved the static error by less than 0.1 ps (0.89, 8.14 and -1.04 ps at tt, ss and ff), so the
skew is not what sets it at ss.

## Third step
The model's locked error at ss is the SSPD's offset at its lock point (6.2 ps) and the FLL pump's
0.19 nA of leakage at 125 C (pfd bench), which the sub-sampling pump must cancel: at K_ss 2.2 uA/rad
that is 1.55 fC a cycle and another 3.5 ps. Both shrink as K_ss grows. The output mirrors went from
0.95x to 1x, with each output device equal to its diode, which also keeps the ratio clear of sky130's
narrow-width threshold shift:
K_ss 5 % up at every corner.
