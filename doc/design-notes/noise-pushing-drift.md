# Noise estimate: tail pushing mixed with the tank's start-up drift

## Cause
The pushing (frequency per ampere of tail current), which turns the tail and bias noise into
frequency noise, was first read from a 50 uA step of tail current inside the ISF run, comparing
the frequency 2 ns before and after the step. The open tank's frequency still falls by about
0.3 MHz/ns at 10-15 ns after start-up (the bias ladder and varactor gates settling, see the VCO
drift note), so the step read -51 MHz/mA at tt, about half of it drift.

## Fix
The pushing now comes from a second run of the same deck up to the first kick, with the extra tail
current present from the operating point on. Both runs drift alike, so the difference of their
mean frequencies over the window before the first kick is the pushing alone.
