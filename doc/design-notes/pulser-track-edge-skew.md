# Pulser: the track edge late against the sampling edge

## What failed
With the track path tapered 1.5, 4 and 12 um PMOS, TRK fell 60 ps after SMP rose at tt and 79 ps
at ss (the limit is about 50 ps).

## Cause
The second track inverter (4 um PMOS) drove the 20 um gate of the output stage, so its rise, which
sets TRK's fall, was the slow stage.

## Fix
Output stage 8/8 um (TRK's fall is the NMOS, its rise is not timed), second stage 6/2 um, first
stage 2/1.5 um. TRK now falls 31 ps (tt), 42 ps (ss) and 23 ps (ff) after SMP rises.
