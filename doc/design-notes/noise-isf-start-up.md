# Noise estimate: VCO sensitivities measured while the tank was still starting

## Cause
The first ISF run started the tank with the 10 fC kick that the vco bench uses and read the
frequency, the pushing and the devices' bias points from 8 ns on. The tank only left its balanced
point at about 8 ns and reached its 1.25 V amplitude near 10 ns, so the reference window held a
0.32 V swing: the run read 3.876 GHz instead of 3.925 GHz, a pushing of +1.0 MHz/uA with the wrong
sign, and a tank-device L(1 MHz) that was not the settled oscillator's.

## Fix
The deck starts the tank with a 0.2 pC kick (10 mA for 20 ps at 0.5 ns), which reaches full swing
by 2 ns, and the bench now fails unless the amplitude at the start and at the end of the
reference window agree within 2 %. On the noise bench at tt (`signoff sim signoff/kettle.toml noise
--corner tt`) the window then reads 1.244 V, 3.925 GHz, and both halves of each device pair give
the same noise weight within 0.1 %.
