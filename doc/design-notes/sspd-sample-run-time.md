# SSPD bench: a mismatch sample took 15-18 minutes

## What failed
In the whole run of commit aadf21d each mismatch sample of the sspd bench took 15-18 minutes on the
loaded machine (the tt samples 1 and 2), and 30 of them would have taken the run past the two hours CI
allows. A sample ran what the nominal run runs up to the walk: the aperture (with mismatch off, so the
same t_ap as the nominal run), a settle run at the first band, the band search, a second settle run at
the lock band, up to three lock runs and the walk.

## Cause
Everything before the walk only finds the reference against which the walk measures, and for a corner it
is the same in every sample: t_ap is measured with mismatch off (R2-4), and the walk sets its reference
period from the frequency that the sample's own tank runs at, so the lock point does not need to be
exact.

## Fix
A sample takes its corner's nominal t_ap, lock band and VTUNE, and the amplitude loop's settled state
(tail gate and peak detector) from tables in benches/sspd.py (`SAMPLE_T_AP`, `SAMPLE_POINT`,
`SAMPLE_STATE`, from the nominal runs of the signoff run of aadf21d), and runs one lock run and the walk.
The nominal run of each corner fails when its own t_ap moves by more than 0.5 ps from the table, or its
lock band or VTUNE (20 mV) from the table, so no sample uses a stale entry. One tt sample (seed 1) on
commit 8783f0a, still with its own aperture run, took 626 s beside three other runs (aperture 185 s,
lock run 133 s, walk 297 s) and read 27.2 ps. The sample path of commit f7eadfd (table t_ap
too), run at ss and ff with the nominal header and seed 1, took 283 and 300 s of ngspice (lock run and
walk) and read 2.80 and -7.72 ps, the nominal runs' 2.80 and -7.73 ps.
