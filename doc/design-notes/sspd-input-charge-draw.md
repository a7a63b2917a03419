# SSPD: the bootstrap draws charge from the AC-coupled input

## Cause
At each switch-on the plate BOT, the p-well and the boosted gate are lifted from VSS through the
plate follower, so the charge comes from the sampler input node, which is fed only through the
100 fF coupling capacitor and the 50 kohm bias. About 25 fF times (V(IN) + 1.3 V) leaves it every
reference cycle and is dumped to VSS at the plate reset: about 3 uA, which pulled the input mean
0.2-0.35 V below VDD/2 and the tank troughs below VSS. The part proportional to V(IN) at
switch-on also differs between the P and N inputs (the track starts at an arbitrary VCO phase),
which left a differential offset of 4-11 ps on the held values.

## Fix
- A 25 fF MIM from IN to BOT (the plate reservoir) now supplies the switch-on charge; the plate
  reset takes it back at the sampling instant, where both inputs sit at the zero crossing in lock.
  The input-pair offset from this source fell from about 8 ps to 1-5 ps.
- A divider raised to 0.61 VDD and, later, a 4.5 uA DC make-up current into each input both
  restored the mean but lifted the inputs to 2.2 V at power-up, before the sampler runs, and were
  removed. The mean stays 0.15-0.3 V below VDD/2, and at ff the troughs reach -0.15 V; this is
  open (a make-up charge clocked by the sampler itself would follow the draw).
