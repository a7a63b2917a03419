# SSPD: static phase error set by the track length

## Cause
On the real tank the sspd bench measured a static error of -19.5 ps at tt, and the whole loop
settled to -20 ps, against a 10 ps limit. The sampler takes charge from each input at switch-on in
proportion to that input's voltage, so the held difference carries a step that depends on the
tank's phase at the start of the track. With the track fixed by delay stages, that phase is set by
the track length. Runs of `signoff sim signoff/kettle.toml sspd --corner tt --samples 0` with the
two track MIMs of ks_pulser at 3.75, 3.95, 4.2, 4.45 and 4.7 um gave t_ap of 734, 772, 824, 881 and
943 ps and static errors of +3.1, -2.4, -19.5, -41 and -65 ps (the last two read off the walk's
charge data by hand, because the bench's walk range did not reach their zero).

## Fix
The track MIMs are 3.95 um (-2.4 ps on the sspd bench, and the whole loop settles to -2.6 ps). This is a trim at tt only: the
track moves with the inverters over corners, and so does the error. Removing the cause, by switching
on at the tank's zero crossing or by taking the bootstrap's charge from elsewhere, is still open.
