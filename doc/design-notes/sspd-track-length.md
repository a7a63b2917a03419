# SSPD: static phase error set by the track length

## Cause
The sampler takes charge from each input at switch-on, and part of it depends on that input's voltage
there: in the walk at tt the plate reset XMBOT still held the plate at -0.1 V while the gate rose
through 0.5-1.2 V and the plate follower XMIN already conducted, so for about 100 ps the input fed VSS.
The tank's phase at switch-on is set by the track length, so the static error followed it. On the
first loop the track MIMs of ks_pulser at 3.75, 3.95, 4.2, 4.45 and 4.7 um gave static errors of +3.1,
-2.4, -19.5, -41 and -65 ps, and 3.95 um was kept as a trim at tt.

## What was tried
- Plate reset to a level above VSS (see the plate rest level note): it removes the overlap, but the
  bootstrap no longer tracked, and the cell went back to the reset at VSS.
- The input bias was lowered to 10 kohm at each input to return the sampler's mean draw (see the
  input charge note). This also lets more of the switch-on step leak away during the track.

## Runs with the track length moved
The sspd bench at tt on commit ca1d448 (schematic), with both track MIMs of ks_pulser changed in a copy
and the Ron and closed-loop steps left out:

| Track MIMs | track_ps | t_ap_ps | static_error_signed_ps |
|---|---|---|---|
| 3.95 um (as drawn) | 393.8 | 783.5 | +6.1 |
| 3.25 um | 288.5 (x0.73) | 675.8 | -1.9 |
| 4.75 um | TRACK135 | TAP135 | SE135 |

## Status
RESULT
