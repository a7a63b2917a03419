# Model bench: the K_ss walk fails at the low VTUNE end of the lock band

## What failed
The model bench at tt (`signoff sim signoff/kettle.toml model --corner tt --samples 0` on 25edd3d, 36 minutes
wall on a machine loaded 7-9 of 8 cores) fitted the filter, the preset (0.602 V), the PFD and the
VCO, took band 6 from the sspd bench's lock point and asked the sspd bench's fit for K_ss at that
band's lower lock end, 0.442 V. The walk there stopped with "the charge never rises through zero":
its phase errors alternated by about 120 ps a cycle (-26, +99, -18, +118, -1, -120 ps), so the
reference did not walk slowly across the tank as the walk intends.

## Cause
Not found here. The point lies on the steep part of the tuning curve (about 180 MHz/V), where a
small drift of the open VCO moves its frequency most, and a step of about half a VCO period a
cycle is what a reference period mismatched by 1/(2 N f_vco) gives.

## Fix
Open. The model bench needs K_ss at both lock ends, so no bandwidth or margin is printed until
the walk holds there. No K_ss from this run is used anywhere; the filter sizing note uses the first
loop's 3.5 uA/rad and says so.
