# SSPD sampler: gate stress on the plate reset

## Cause
When the kick connects the precharged top plate to the switch gate, the boost capacitor pulls the
plate BOT about 0.2 V below VSS while the reset device XMBOT holds it, with its gate GLOW at or
slightly above VDD: |Vgd| 2.06 V at tt. Removing the plate reservoir (which also couples IN onto
the released plate, the cause of the 2.08 V on XMCH in the switch bench) is not an option: it
keeps the gate following the input at 12 V/ns.

## Fix
GLOW's pull-up is an nmos gated by CKB: off while tracking, so the gate sense still pulls GLOW
fully low, and after turn-off it lifts GLOW fast but only to VDD - vt; XMBOT is 6 um wide so that
BOT stays within about 0.1 V of VSS. A weak always-on nmos pull-up was tried first: GLOW then
rose so slowly that BOT followed IN after the sample and the recharge pmos XMCH reached 2.10 V
(tt) and 2.23 V (ff). The reset is no longer the worst device, but the limit is still missed:
the block walk at tt reaches 1.99 V on the kick device XMKICK (SAMP against BOT below VSS at
switch-on), and the pulser's kit input inverter sees REFCK's overshoot (2.05 V at ff). Open.
