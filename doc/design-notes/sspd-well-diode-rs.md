# SSPD sampler: pw2nd well diode stalls the transient

## Cause
sky130_fd_pr__diode_pw2nd_05v5 has a series resistance of 981e-12 ohm (before area scaling) on an
internal node. With the scale option of the kit this leaves a conductance near 1e10 S in the
matrix: a DC sweep of the bare diode returns currents quantised in steps of 2^-18 A, and every
transient with the diode stopped with "timestep too small" in the first femtoseconds.

## Fix
The instances pass rs_int=0, as the kit's own sky130_fd_pr__diode_pw2nd_05v5_esd does. The
junction capacitance and the forward law are unchanged.
