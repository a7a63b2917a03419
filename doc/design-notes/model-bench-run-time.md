# Model bench: run time

## What failed
The model bench took 50-60 minutes a corner (signoff run of c0cafa4: 38 minutes at tt up to its
stop in the noise sources), against 8 minutes planned in architecture rev C, section 6, and CI must
finish in about 30 minutes on 8 cores. Its VCO fit alone took 17.5 minutes at tt (80 tuning points:
16 bands at five VTUNEs), the sspd bench's band search and lock point 3 minutes, and two walks 7.5
minutes.

## Cause
The bench simulated what no figure reads: the tuning curves of the bands that the search never
picks (11 of 16), and a lock point from the sspd bench that the model does not use (the model finds
its own lock state from the tuning curves, and that lock point was wrong; see the note on K_ss).

## Fix
- VCO: the band change run (1.5 minutes, also the held state for the warm starts), then the 16
  bands at the preset VTUNE (2.1 minutes), then only the bands the search can pick at four more
  VTUNEs (20 points at tt, 3.2 minutes): 7 minutes in all at tt with the machine loaded (load
  average about 9.5 on 8 cores), against 17.5.
- No sspd band search: the lock band and VTUNE come from the model's lock state.
- The cold start with the logic runs before the noise sources.

Measured on the first run of this version at tt (load average about 9.5): filter and preset 1 s,
VCO 7 minutes, aperture 2.5 minutes, each K_ss walk 6-7 minutes with its open run; the PFD fit
about 7 minutes and the noise sources about 10. The whole run takes about 40 minutes at tt, so
the 20-minute target is not met; what remains is bound by the reference period (each walk is 14
reference periods of the whole tank with the sampler at 5 ps steps), the PFD fit (benches/pfd.py,
whose zone sweep alone takes 5.5 minutes) and the noise runs (three transients of 66-126 ns at
2.5 ps steps).
