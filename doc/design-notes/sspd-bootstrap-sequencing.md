# SSPD sampler: gate stress in the bootstrap sequencing

## Cause
Three versions of ks_bootsw failed the 1.98 V limit at ff (1.89 V, -40 C):
- An NMOS kick from CK pulled the top-switch gate ZG onto the released plate BOT, which dips to
  -0.3 V while the boosted gate takes its first charge: |Vgs| 2.17 V on the kick device.
- A PMOS kick cannot pull ZG below about 0.9 V (standard PMOS |vt| is near 1 V), so the gate never
  boosted.
- The recharge PMOS had its gate on the switch gate. At turn-off the gate falls to VSS while the
  top plate still sits at IN + 1.4 V, so |Vgs| reaches 2.6 V at the top of the swing.

## Fix
- The plate reset is timed by the gate itself: a low-threshold sense inverter on the cascode
  node GATEC holds BOT at VSS until the gate passes about 0.5 V, so the kick lands on a clamped
  plate, and re-engages only once the gate is low again, after the sample is held.
- The recharge PMOS has its own gate node RCG, copied from the top plate while tracking and pulled
  down through a cascode only once a second sense inverter sees BOT back at VSS.
- The top-switch gate is parked at VDD from CK and pulled to BOT by an NMOS gated by CK.

The limit is still not met. In its own bench the sampler reaches 2.08 V at tt and 2.14 V at ff on
XMCH: after turn-off the plate reservoir couples IN's swing onto the released BOT, so the top
plate rises again after RCG has fallen. In the SSPD walk at ff the worst is 2.14 V on the kick
device (CK overshoot from the kit inverters against BOT below VSS). Resetting BOT before RCG
falls, independent of the sense thresholds, is the next step.
