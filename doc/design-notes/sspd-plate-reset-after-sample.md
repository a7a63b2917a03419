# SSPD sampler: the plate follows the input after the sample and forward-biases the switch

## What failed
The sspd bench at ss (commit 3d0e627) read junction_fwd_v = 0.506 V against 0.3 V, on the sampling
switch XMSW's source (the held node HP, n+ in the plate's p-well BOT), in the open-tank settle deck
of band 4 at 59.6 ns. The same deck type read 0.40 V in band 3 and the lock run 0.32 V; the phase walk
0.235 V and the closed loop 0.197 V.

## Cause
After the switch-off edge the plate BOT floats until the reset XMBOT turns on, and XMBOT's gate GLOW
is lifted by the nmos XMGP to at most VDD - vt. At ss (1.71 V) GLOW rose from 0.38 to 0.82 V over
150 ps after the gate had fallen, so XMBOT stayed weak while the input rose from 0.30 to 1.10 V and
pulled BOT up through the plate reservoir XCX to 0.754 V, with HP held at 0.248 V. In the open-tank
decks the reference meets the tank at any phase, so a low held value meets a rising input; near lock
the held value and the input after the sample are close, hence the smaller figures of the walk and
the closed loop. The frequency loop acquires with the sampler running unlocked, so this is a real
operating state: the well's forward current moves the held value inside the pump window.

## Fix
Not done in the time given. The reset must be strong right after the switch-off edge at ss, without
the full-VDD GLOW that put XMBOT and the plate sense over the gate limit at switch-on (design note on
the plate sense stress): a stronger or earlier GLOW pull-up for the hold phase only, or a second,
CKB-driven reset device, checked at ss in an unlocked deck.
