# Aperture measurement: t_ap depends on where the ramps cross

## Cause
kettle/aperture.py interpolates the held value to zero between two ramps a direction, crossing 0.6
and 1.0 ns after the reference source edge. At ss the sampling instant lies about 1.28 ns after that
edge, past the end of the first ramp, so the interpolation extrapolates from a flat input and the sspd
bench printed t_ap = -8468.6 ps there. Moving the crossings to 0.85 and 1.15 ns put both ramps over
the instant at every corner, but moved t_ap at tt from 772.3 to 757.9 ps (run by hand on the tt loop
bench's netlist): the held value also depends on the input at switch-on, the same charge step that sets
the static error, so the result follows the ramps' placement.

## Fix
Not fixed. The crossings stay at 0.6 and 1.0 ns, on which the tt trim and the tt lock figures rest, and
the ss figures that use t_ap are listed as not valid in signoff/pending (row aperture_ramps). The fix
belongs with the switch-on charge step: once the held value no longer depends on the input at switch-on,
the ramps can be placed per corner around a first estimate of t_ap.

Later fixed in kettle/aperture.py: the ramps are placed from the switch-off edge measured at each
corner, and two placements 0.3 ns apart agree within 0.5 ps at tt, ss and ff (see the SSPD aperture
placement note).
