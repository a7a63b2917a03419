# SSPD bench: its lock point was one band away from the loop's at tt and ss

## What failed
The sspd bench and its mismatch samples worked at band 8 and 0.889 V at tt, and at band 4 and 0.930 V
at ss. The loop locks one band lower at both corners:
- the loop bench's open-loop search ends at band 7 and 0.632 V at tt, and at band 3 and 0.625 V at ss;
- the model's band search, which is the logic's, picks band 7 at tt and band 3 at ss.

At ff all three agree on band 13. So the static error, K_ss, the input mean and the spur that the
sspd bench printed at tt and ss were read at a point where the loop does not run.

## Cause
The sspd bench's band search picks the band nearest N fref at VTUNE 0.9 V (`PRESET_VTUNE`). That was
the filter's preset before the filter was re-sized. The preset is now 0.60 V at tt and 0.58 V at ss
(model bench, preset_v), and there the band below reaches N fref. The samples' table point
(`SAMPLE_POINT`) and the search's first band (`FIRST_BAND`) had been copied from that search.

## Fix
- `FIRST_BAND` and the band of `SAMPLE_POINT` are now the loop's lock bands (`benches.loop.LOCK_TABLE`):
  7, 3 and 13 at tt, ss and ff.
- The nominal run's lock search starts in that band. The band search runs only when that band misses
  N fref by more than half a band step.
- The samples' VTUNE and amplitude state were entered from a nominal run in these bands. The nominal run
  still fails when its own point or state leaves the table.
- The loop bench's decks hold the amplitude loop at the same table state. That state now comes from the
  loop's own band.

## Runs (schematic, `signoff sim` of the sspd bench at tt and ss on the circuits of 826e65e, 2026-12-21)

| Corner | Band, VTUNE | Static error | K_ss | Input mean error | Spur |
|---|---|---|---|---|---|
| tt, before | 8, 0.8887 V | 5.159 ps | 2.902 uA/rad | 0.092 V | -44.3 dBc |
| tt, now | 7, 0.6497 V | 7.340 ps | 3.647 uA/rad | 0.091 V | -44.6 dBc |
| ss, before | 4, 0.9299 V | 2.870 ps | 2.003 uA/rad | 0.116 V | -43.1 dBc |
| ss, now | 3, 0.6252 V | 2.481 ps | 2.394 uA/rad | 0.114 V | -43.1 dBc |

For comparison, the model bench's walks in the same bands, at the ends of the VTUNE range in use, read
3.77-3.90 uA/rad at tt and 1.97-2.13 at ss. The tank deck at tt runs
2.5 MHz below the loop bench's lean PLL at 0.632 V, so the secant took one more lock run, to 0.6497 V.
