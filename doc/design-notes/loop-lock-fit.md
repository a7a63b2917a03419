# Loop bench: the model at the lock point, not the whole model fit

## What failed
The loop bench took its start and its model from the model bench's whole fit (filter, PFD, all 16
bands at five VTUNE points, the sspd walk at both VTUNE ends of the lock band). That fit took 38
minutes at tt on a loaded machine before the loop's own runs began, and it stopped at tt in the sspd
walk at a VTUNE end ("the charge never rises through zero"). Any stop in the fit stopped the loop bench,
so the rows once met at tt (lock_typical, power, output_swing) would have been lost with it.

## Fix
The loop bench finds the lock band and VTUNE with its open-loop search, then fits only what the
settling in lock needs: the lock band's tuning law from those open-loop runs, K_ss, the static offset,
t_ap and the pump window from one sspd walk at the lock point, and the filter from its AC run. The FLL
takes no part in the model's settling, because from a 50 ps error the phase stays far inside the wide
zone, which the transistor runs show with the PFD silent. If that fit stops, the bench runs with a fixed
length and prints neither tail_ps nor model_error_pct.

## Still open
In the signoff run of commit c0cafa4 the walk at the loop's lock point (band 7, 0.626 V at tt) gave
K_ss 0.79 uA/rad and a static offset of 29.5 ps, while the sspd bench at its own lock point (band 6,
1.005 V) read 3.08 uA/rad and 7.4 ps. The model then settles about five times slower than the settling
run (model_error_pct 93 % at tt, 79 % at ss). Which walk is right at which VTUNE is not found.
