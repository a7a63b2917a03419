# Model bench: the warm start is lost at ff

## What failed
The model bench at ff (`signoff sim signoff/kettle.toml model --corner ff --samples 0`, commit
1512018) fitted the filter, the preset (0.630 V) and the VCO (bands 9-13 in use, amplitude held at
0.977 V after the band change, 639 s), and stopped in its first K_ss open run: "open tank at band
11, 0.471 V: 3.78054 GHz, then 3.80643 GHz; the warm start has not settled".

## Cause
In that open run the tank swung 1.81 V at 1 ns and 1.49 V at 23 ns, and the amplitude loop's
nodes did not start at their held values: the tail gate (pbias) read 0.14 V at 0 against 1.16 V
held, the peak detector 0.75 V against 1.07 V. The log shows Newton, gmin and source stepping all
failing on that deck, and the bounded transient operating point (`optran`) giving the start; the
`.ic` values did not survive it, so the tank started from rest as before the warm start. At tt
and ss the same deck's operating point converged by Newton and the warm start held.

## Fix
Open; no figure of K_ss, bandwidth, margin, lock time or jitter at ff. To try: start the ff tank
deck from the DC solution of the vco bench's band change deck (`sim.dc_guess`), as the sspd bench's
later tank decks do, so that Newton converges and the `.ic` values hold; or run the open run and
the walk longer, measuring after the amplitude loop has settled (about 60 ns from rest).
