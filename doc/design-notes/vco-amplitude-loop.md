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

Held differential peak amplitude, vco bench on the schematic, commit 0a52df3 (bands 0 and 15 at
VTUNE = 0.85 V, each at the end of its part of the band-change run):

| Corner | VDD | Band 0 | Band 15 | Amplitude / VDD, band 0 |
|---|---|---|---|---|
| tt, 27 C | 1.80 V | 0.930 V | 0.920 V | 0.517 |
| ss, 125 C, R and C high | 1.71 V | 0.896 V | 0.858 V | 0.524 |
| ff, -40 C, R and C low | 1.89 V | 0.977 V | 0.978 V | 0.517 |
| ss, -40 C, R and C high (crossing) | 1.71 V | 0.851 V | 0.843 V | 0.498 |
| ff, 125 C, R and C low (crossing) | 1.71 V | 0.936 V | 0.902 V | 0.547 |

Over the five runs the amplitude spans 0.843-0.978 V, +/-7.4 % about its centre, against the +/-5 %
aimed at: +/-5 % of it is the supply, the rest is the detector against its replica at the two
crossings (-3.8 % and +5.8 % per volt of VDD against tt).

A change of every bank bit settles to 1 MHz in 45 ns (tt), 50 ns (ss) and 41 ns (ff). At ss the
oscillation stops for about 20 ns after the change from band 0 to band 15: band 15 needs about
twice band 0's tail current, and the tail gate slews at about 12 V/us. The search's windows
(16 clk and more) are longer than that.

## Left open
The amplitude follows VDD (the reference is a ladder ratio), so the corners at 1.71 V and 1.89 V
sit about -5 %/+5 % from tt by supply alone. A reference that does not follow VDD needs a bandgap,
which this IP does not have. The crossing runs were made with `signoff sim signoff/kettle.toml vco
--corner ss --at temp=-40` and `--corner ff --at temp=125 --at vdd=1.71`.
