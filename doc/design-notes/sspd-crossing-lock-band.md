# sspd bench: the cold start's band at a crossing

## What failed
With every bench locking in the band of the logic's cold start (kettle/lockpoint.py), the sspd bench at the
crossings took the cold start on its process's committed model, since a crossing has none of its own
(`signoff sim benches/crossings.toml sspd --corner C --samples 0`, d0d5c38's circuits): at ff_hot band 11
runs at 3.825 GHz at 0.673 V and its secant pointed at 1.451 V; at ff_rc_high band 11 pointed at 3.560 V; at
ss_rc_low band 2 ran at 4.235 GHz and pointed at -1.339 V. Each stopped with "cannot reach 3.9200 GHz inside
VTUNE 0.35-1.35 V".

## Cause
The cold start's band belongs to the model it ran on. At a crossing the tank runs tens of MHz away from its
process's sign-off corner (ff_hot is hot and at 1.71 V, ss_rc_low has low R and C), so the band that locks
at ff or ss is not the one that locks there.

## Fix
At a corner without a committed model of its own, the sspd bench searches the band on the real tank, from
the process model's cold-start band, picking the band whose tank runs nearest 32 x 122.5 MHz at the filter's
preset level of that model, where the logic's search counts (benches/sspd.py band_search). A first version
counted at 0.9 V, the bench's older search level, and put ss_rc_low on band 12 at 1.256 V (Kvco 47 MHz/V,
plateaus 48 % apart); counting at the preset level it locks on band 10 at 0.647 V. The sign-off corners are
unchanged: they keep the cold start's band.

## Result
ff_hot band 8 at 0.608 V, ss_rc_low band 10 at 0.647 V, ff_rc_high band 3 with its secant clipped at 0.35 V
(doc/crossings.md). Whole run of ef6601a: the sign-off corners' figures the same as d0d5c38's.
