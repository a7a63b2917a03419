# PFD: pulses just beyond the narrow zone come out short

The dead zone passes a qualified error pulse whole through an 18-stage buffer chain. Far from the
zone edge the output width equals the phase error within 15 ps at every corner. Within about
50 ps of the narrow zone's edge (errors of 100-200 ps), each buffer trims a little of a pulse that
is only a few stage delays wide, and the output is up to 60 ps (tt) or 68 ps (ss) shorter than the
error. The wide zone is far enough out that its edge pulses lose at most 23 ps.

We kept the chain of fast clkbuf_1 cells (delay cells with slow internal edges swallow such pulses
outright). The FLL sees a slightly softer gain just outside the narrow zone, and the model takes the
measured width against error rather than an ideal step.
