# SSPD: the bootstrap draws charge from the AC-coupled input

## Cause
At each switch-on the plate BOT, the p-well and the boosted gate are lifted from VSS through the
plate follower, so their charge comes from the sampler input node, which is fed only through the
100 fF coupling capacitor and its bias. The charge (about 70 fC a cycle, 8 uA at 122.5 MHz) is dumped
to VSS at the plate reset. With 50 kohm from a 20k/20k divider, the inputs' mean sat 0.2-0.35 V
below VDD/2 and the tank troughs reached below VSS at the inputs.

## Fix
The draw stays; it is returned from a lower impedance. A 25 fF reservoir from IN to BOT (XCX)
supplies the plate's fast charge, and each input now has its own divider (20 kohm to VDD and 20 kohm
to VSS, 10 kohm, 90 uA together). The sspd bench prints the inputs' mean and minimum:

| Bias at each input | input_mean_v | input_mean_error_v | input_min_v | run |
|---|---|---|---|---|
| 50 kohm from a 20k/20k divider | 0.55 | 0.35 | -0.23 | first transistor loop, tt |
| 14 kohm (28k/28k) | 0.784 | 0.116 | -0.011 | sspd bench, tt, commit 4f4be09 |
| 10 kohm (20k/20k) | 0.811 | 0.089 | 0.022 | sspd bench, tt, commit b6cfb8d |

A divider raised to 0.61 VDD and a 4.5 uA DC make-up current were tried earlier and removed: both
lifted the inputs to 2.2 V at power-up, before the sampler runs. The lower bias resistance bends the
aperture ramps more (a 1.3 ns high-pass), which the aperture method now tolerates (see the aperture
placement note), and it lets more of the switch-on step leak away during the track (see the track
length note).
