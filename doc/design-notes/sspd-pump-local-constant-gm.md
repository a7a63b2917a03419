# SSPD pump: a constant-gm reference of the pair's own device

## What was seen
K_ss x R in the whole run of ccea269: 12.43 mV/rad at tt, 8.95 at ss and 13.72 at ff (row 10.2-13.8).
Split into its factors from the same run's walk raw files and a pump deck (ks_bias, ks_sscp, the holds
at the walk's common mode, 0.72, 0.69 and 0.736 V, a 510 ps PUMP pulse, charge for +/-20 mV), each
against tt:

| factor | ss | ff |
|---|---|---|
| tank amplitude at VCOP (walk) | 0.936 | 1.049 |
| pump window (sspd bench) | 0.882 | 0.968 |
| pump charge per held volt x R (pump deck) | 0.899 | 1.018 |
| rest: hold transfer and walk (by division) | 0.96 | 1.07 |

The amplitude follows VDD (the amplitude loop's reference is a ladder ratio of VDD), the window is the
pulser's clock at ss (design note on the pulser's clock at ss), and the pump's charge x R falls 10 % at
ss although its DC gm x R, at VDD/2, is flat to 2-4 %.

## What was tried
A beta-multiplier (K = 4, res_high_po RS) inside ks_sscp made of the pair's own device
(pfet_01v8_lvt, l = 0.35, half a pair device at the pair's current density), feeding the tail in place
of ks_bias's IBSS mirror. RS was set (l = 70 um) for the landed charge at tt (76.0 against 73.7 fC/V).
Pump deck, charge per held volt x R against tt:

| pump | ss | ff |
|---|---|---|
| landed (IBSS from ks_bias) | 0.899 | 1.018 |
| local reference | 0.865 | 1.073 |

Worse at both ends. The reference's current fell at ss (10.1 against 11.2 uA at tt) where a square-law
reference would raise it: the unit device sits in moderate inversion, where a K = 4 reference sets gm
between 1/RS and ln(4)/RS depending on the inversion level, and the pair's devices have 0.5 V of
source-to-bulk bias that the unit device has not. Not kept; the landed bias stays.

## Status
Open. Equal windows alone would leave the spread at about 1.40 (ff over ss) against the 1.35 the row
allows, because the tank's amplitude follows VDD; an amplitude reference that does not follow VDD
(the vco_amplitude_control item) removes about 1.12 of it.
