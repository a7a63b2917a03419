# SSPD: the ff samples' mean against the nominal run

## What was seen
In the whole run of 171c75d the ten ff mismatch samples averaged -6.1 ps of static error against the
nominal run's +7.7 ps, 6.5 standard errors apart, while mismatch should spread the samples about the
nominal value. At that time the static error followed each sample's REFCK-to-CKB delay with a slope
of 1.03-1.12 ps/ps.

## What was run
The landed pulser's chain (ks_refbuf, ks_pulser of 4d089e7 and its CKB inverter, with their loads) in
plain decks at ff outside the repository, REFCK to CKB at VDD/2:

| Models | REFCK to CKB |
|---|---|
| ff, no mismatch | 543.96 ps |
| ff_mm with mismatch switched off | 543.96 ps |
| ff_mm, seeds 1-10 | 539.2-567.1 ps, mean 546.1 ps, sigma 8.0 ps |

So the mismatch sections do not shift the chain's mean: the ten draws sit 2.1 ps above the nominal
delay, one standard error. A shift of the chain's mean does not explain a 13.8 ps shift of the
static error. A mismatch sample of the old bench with mismatch switched off, which would separate
the sample's start point and deck from the mismatch itself, was started and stopped unfinished (the
tool runs the nominal run with it, 30 minutes).

## Status
Cause not found. The new sampling edge is two inverters of 47-76 ps, so a systematic shift of the
same share would now be 0.2-0.3 ps; the new samples' mean against the nominal value is given in the
README from the whole run.
