# Reference buffer: kit flip-flop as the REFCK/2 toggle

## Cause
The first CKLOG toggle was a sky130_fd_sc_hd__dfxbp_1 clocked by REFCK. Internal stack nodes of
the kit cell rose to 2.27 V and fell to -0.32 V on each clock edge, giving 2.05 V |Vgd| at tt and
2.18 V at ff, over the 1.98 V limit even at the typical corner.

## Fix
The toggle is now a hand-written transmission-gate master-slave stage, and the CKLOG driver is two
hand-written inverters. Its own stress is covered in the note on the toggle clock.
