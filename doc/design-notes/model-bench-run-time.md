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

Measured on the runs of this version (load average 8.6-9.7 on 8 cores throughout), seconds from
the start as the bench prints them:

| | tt (37eccd9) | ss (8b578c9) |
|---|---|---|
| VCO fit done | 616 | 597 |
| both K_ss walks done (aperture and open runs included) | 1541 | 1903 (one walk ran twice) |
| PFD fit done | 1953 | 2235 |
| cold start done | 1991 | 2267 |
| noise sources and jitter done (whole run) | 3048 | 2900 |

So the bench takes 48-51 minutes a corner on the loaded machine; the 20-minute target is not met.
What remains is bound by the reference period (each walk is 14 reference periods of the whole tank
with the sampler at 5 ps steps, 5-6 minutes loaded), the PFD fit (benches/pfd.py, 7 minutes, its
zone sweep alone 5.5) and the noise runs (three transients of 66-126 ns at 2.5 ps steps, 10-17
minutes loaded). The bench's `minutes` is 155, three times the tt run.
