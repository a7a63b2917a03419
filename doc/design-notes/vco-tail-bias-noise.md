# VCO: the tail bias noise sets the jitter

## What failed
The first jitter estimates came to 0.83 ps rms (10 kHz-30 MHz) at tt, 0.41 ps at ss and 1.48 ps
at ff, of which 0.83, 0.39 and 1.47 ps came from the noise on the VCO's tail gate. Every other
source together gave 0.10-0.13 ps, inside the plan's 0.21 ps budget. At ff the estimate is 1.6 %
inside the specification's 1.5 ps and over the 1.2 ps stretch row. The figures come from the noise
bench (`signoff sim signoff/kettle.toml noise --corner C`, commit da4079b, schematic) with the
hand-entered model set of each corner, so they are estimates from .noise and simulated
sensitivities.

## Cause
The tail PMOS copies the 100 uA bias input 36 times through a 46 kohm / 0.8 pF low-pass whose pole
sits near 1.4 MHz. At 1 MHz the tail gate carries 57 nV/rtHz. About 51 nV/rtHz of it is the
constant-gm block's flicker noise (with an ideal bias current in its place the gate reads
25 nV/rtHz), and the rest is mostly the 46 kohm resistor's own thermal noise. The tail's 15 mS
turns this into current noise, and the tank's pushing (-31 MHz/mA at tt, -19 at ss, -43 at ff)
turns that into frequency noise. Below the pole the noise passes unfiltered, and the loop, about
4 MHz wide, suppresses VCO-side noise only well inside its bandwidth, so the band from 0.5 to 5 MHz
dominates.

## Fix
The tail gate's noise must be filtered well below the loop bandwidth. With the same noise moved
behind a pole near 15 kHz (for example about 1 Mohm of res_high_po and 10 pF), the model puts
the bias share at about 52 fs and the total at about 0.12 ps at tt. The amplitude loop that is to
drive the tail gate (second review, case 1) counts the same way: its amplifier's noise on the
tail gate is pushed into frequency by the same -31 MHz/mA. The fix belongs to ks_vco and is not
in this branch.

The VCO has since gained its amplitude loop on the tail gate. The figures above are for the VCO
before it; for the loop see the design note "Noise estimate: the VCO's amplitude loop".
