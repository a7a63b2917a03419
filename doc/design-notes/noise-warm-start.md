# Noise estimate: the VCO measured during its start-up

## What failed
The model bench stopped in the noise sources at tt and ss (signoff run of c0cafa4): "kick response:
the frequency deviation has not died away by 3.76e-08 s", after the tail gate kick.

## Cause
The noise decks started the tank from its operating point with a 0.2 pC kick and took 4-8 ns as
the settled window, checking only that the swing moved less than 2 % across it. The amplitude loop
takes about 60 ns to settle from the operating point: in that run's ISF deck at tt (band 7,
0.655 V) the tank swung 1.60 V at 1 ns, 1.56 V at 9 ns, 1.12 V at 37 ns and 0.92-0.96 V from 50 ns
on, and its frequency rose from 3.846 to 3.933 GHz. So the ISF, the devices' bias points over the
cycle, the pushing and the rest clamps were all taken on a tank swinging 1.6 V instead of 0.93 V,
and the gate kick was read against an unkicked run still in the same collapse, whose difference
had not died away 30 ns later. The design notes "Noise estimate: the VCO's amplitude loop" and
"Noise estimate: VCO sensitivities measured while the tank was still starting" read their figures
from this start-up.

## Fix
- The noise decks start the tank where it runs, as the vco bench's tuning points do: the amplitude
  loop, tail, varactor gates, bank bias and sampler inputs at the values held in the vco bench's
  band change run (which the model bench runs anyway), the coil carrying the current of the held
  swing. The swing then stays within 0.92-0.99 V from the first nanosecond; a transient of about
  7 % from the held values' interpolation over the band code dies by 28 ns.
- The settled window is 28-36 ns. The tail gate and the tail node are kicked at 36 ns in two runs
  and read against the unkicked ISF run up to 66 ns; the ISF kicks follow from 66 ns.
- The tail devices' noise goes through the measured transfer from a current into the tail node
  with the amplitude loop closed (the same kick method as the gate), instead of a static pushing
  read with 50 uA more tail current: the loop corrects slow tail current, so the pushing is
  frequency dependent (15 MHz/mA at 1 kHz and 44 MHz/mA at 100 MHz at tt).

Development run at tt (`noise.sources` on the cells of c0cafa4, unchanged since, band 7 at 0.655 V,
about 10 minutes): the tank at 0.929 V, 3.932 GHz; both kick responses died away by 66 ns; the ISF
fit residual 3.7 % (15 % before); one node held at rest (the peak detector output). With the tt fit
of that run and K_ss 3.58 uA/rad the estimate was 413 fs, of which the tail gate's noise through the
amplitude loop is 397 fs. That share still rests on the rest state of the amplitude loop's
amplifier (the open point of the note on the amplitude loop); it is an estimate, and says so.

Bench runs (model bench, filter of b926771): jitter_ps 0.407 at tt (commit 37eccd9, band 7 at
0.655 V, tail gate 391 fs) and 0.653 at ss (commit 8b578c9, band 3 at 0.682 V, tail gate 632 fs);
at ff the bench stops before the noise (design note on the warm start at ff).
