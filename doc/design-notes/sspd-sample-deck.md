# SSPD bench: a mismatch sample simulated cells that do not touch the static error

## What failed
The whole run of commit 7c0695f was still running its mismatch samples at 64 minutes, and the
hand-in of that work was cut off while it was checked, so none of it landed. Each of the 30 samples took 8-10 minutes in the
whole run and about 5 minutes alone, the largest share of the run. A sample's decks (its lock run and
its walk) are the sspd bench's tank deck, 409 transistors, of which the PFD holds 94 and the
divide-by-16 88.

## Cause
In a tank deck no pump follows the PFD (the walk holds VCTRL with an ammeter and the frequency
loop's pump is not there), so the PFD and the divide-by-16 only load REFCK and the first divider's
output. Their 182 transistors cost 44 % of the deck's device evaluations at every 5 ps step, and
nothing of the static error passes through them.

## Fix
A sample's decks put the two cells as their input charge (`STAND_INS` in `benches/sspd.py`):
- the PFD's clock input: 7.1 fC a rising edge at tt, 4.0 fF;
- the divide-by-16's input: 10.8 fC rising and 12.3 fC falling at tt, 6.4 fF.

Both were measured by a hand deck at tt (each input driven by a 50 ps edge, the charge integrated over
the edge). Both decks now list the two cells, or the capacitors standing for them, last. Every device
before them then draws the same mismatch at the same seed in both decks.

The nominal run holds the samples' deck to the whole deck: beside its spur run, it walks the samples'
deck at the nominal walk's placement with mismatch off, and prints the difference of the static
errors as `sample_deck_offset_ps` (project row `sspd_sample_deck`, at most 0.5 ps). The model bench's
K_ss walks use the same deck.

The closed-loop spur run keeps the whole deck. The divide-by-16's input load changes with its state,
once per reference period, which is a reference spur on the tank that a fixed capacitor would hide.

## Runs (schematic, tt)
All runs were made by hand on this branch on 2026-12-21, at a load average of 4-6 on 8 cores.

| Run | Deck | Static error | K_ss | ngspice |
|---|---|---|---|---|
| nominal walk (sspd bench, `signoff sim` of 826e65e) | whole | 5.159 ps | 2.902 uA/rad | 258 s |
| same deck, the two cells replaced | samples' | 5.104 ps | | 88 s |
| seed 1, cells last | whole | 12.711 ps | 2.967 uA/rad | lock 122 s, walk 304 s; 437 s in all |
| seed 1 | samples' | 12.645 ps | 2.965 uA/rad | lock 54 s, walk 126 s; 186 s in all |

The walk's charges per cycle agree within 0.03 fC between the decks. The nominal runs' own
comparison (`signoff sim` of 5f47c3f's code, band 8, 4 and 13): sample_deck_offset_ps 0.055 at tt,
0.066 at ss (2.804 against 2.870 ps) and 0.065 at ff (-7.797 against -7.732 ps). Samples there, seeds 1
and 2, load 7-10 on 8 cores: 3.1-5.2 minutes each (lock run 33-109 s, walk 88-209 s).

## The seeds draw anew
With the PFD listed last, the devices after its old place draw different numbers at the same seed.
So a seed's static error now is not the one of earlier runs: at tt, seed 1 read 19.1 ps in the
whole run of 7c0695f and reads 12.7 ps now. The samples are new draws of the same distribution.
`static_error_mismatch` is judged on them and stays in signoff/pending until every sample holds.
