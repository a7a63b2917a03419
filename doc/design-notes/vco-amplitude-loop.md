# VCO: amplitude followed the constant-gm bias

## Cause
The tail was a 40:1 mirror of the constant-gm current, which goes as 1/(mobility R^2). At the
sign-off corners the two terms partly cancel, at the crossings (cold with high R, hot with low R)
they add. The vco bench's runs at band 7 read a differential peak amplitude of 1.24 V at tt, 0.98 V
at ss and 1.37 V at ff (-21 %/+10 %), and the sampled amplitude sets the SSPD gain, so the loop
gain moved with it. At tt and ff the tank's low side reached 0.01-0.06 V: the tank touched ground.

## Fix
A loop on the tail inside ks_vco:
- a peak detector: two lvt source followers on the tank through 100 fF, biased at 0.70 VDD, into a
  50 fF hold;
- a replica follower on a ladder tap 0.22 VDD higher, at the current density of one conducting
  follower, so that its Vgs follows the detector's drop over the corners;
- an NMOS-input OTA (60 uA) driving the PMOS tail gate, with 2.5 pF on that gate.
The amplitude follows the ladder ratio (res_high_po against res_high_po) and VDD, no longer the
bias current. The NMOS pair of the core is standard Vt, which lifts the tank's common mode by about
55 mV (see the note on the tank common mode).

Measured on the schematic with the vco bench (`signoff sim signoff/kettle.toml vco`), the held
amplitude and its settling are in the README's VCO table; the loop settles with the band change
(band_settle_ns) in about 40 ns at tt.

## Left open
The amplitude follows VDD (the reference is a ladder ratio), so the corners at 1.71 V and 1.89 V
sit about -5 %/+5 % from tt by supply alone. A reference that does not follow VDD needs a bandgap,
which this IP does not have.
