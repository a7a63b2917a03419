# SSPD sampler: p-well tied to IN forward-biases the hold

## Cause
The first ks_bootsw had the switch's isolated p-well tied to IN for good. While holding, IN keeps
following the tank through the coupling capacitor, and whenever it rose more than about 0.5 V
above the held node, the OUT junction (n+ in a p-well at IN) conducted. In the switch bench a held
value of 0.76 V rose to 0.93 V within 0.15 ns of IN reaching 1.56 V, so the held value was lost
before the pump window.

## Fix
The switch now sits in the same isolated p-well as the plate follower, with its bulk on the plate
node BOT. BOT is at IN while tracking (bulk tied to the source, as the specification asks) and at
VSS while holding, so neither junction can conduct. The well diode (pw2nd) is on BOT.
