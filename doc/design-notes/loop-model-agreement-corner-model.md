# Loop bench: the corner model settles faster than the transistor loop

## What failed
With the corner's fitted model in the loop bench (design note on the lock fit that held the settling run
back), model_error_pct at tt is 32.8 % against 20 % (`signoff sim signoff/kettle.toml loop --corner tt
--samples 0` of commit f5615a8, schematic; the bench's own lock-point fit gave 19.7 % in the whole run
of aadf21d). The largest difference is at cycle 10, where the settling run reads 31.4 ps and the model
15.1 ps: the model settles faster. The settling run's other figures: residual 0.38 ps over 64 cycles,
pfd_pulses 0, preset 49.86 ps.

## Cause
Two parts, taken apart by running the model (model.loop.settle, this run's filter fit) on the settling
runs' phase errors:

| Tuning points of the lock band | Settling run | K_ss and static offset | model_error_pct |
|---|---|---|---|
| 0.588, 0.626, 0.632, 0.75, 1.05 V | aadf21d | lock fit, 3.66 uA/rad, 7.79 ps | 19.5 % |
| same | aadf21d | corner model, 3.83 uA/rad, 6.97 ps | 22.7 % |
| 0.576, 0.625, 0.676 V | f5615a8 | lock fit | 29.5 % |
| same | f5615a8 | corner model | 32.7 % |

- The larger part is the tuning law. The old search's five points, from 0.588 to 1.05 V, gave the
  settling deck a least-squares parabola with 217 MHz/V at lock, while the model's curve through the same
  points has 202 MHz/V there and runs 0.25 MHz slow at the deck's lock VTUNE. That offset slowed the
  model by about 0.5 ps a cycle and brought it near the transistor run by chance. The three points about
  the lock now give the deck and the model the same curve (within 30 kHz and 0.1 % in slope from 0.60 to
  0.68 V), so the figure shows the model's own error.
- The corner model's K_ss at the lock VTUNE (3.83 uA/rad, interpolated between the model bench's walks at
  0.432 and 0.751 V) is 4.5 % above the lock-point walk's 3.66, and adds 3 points.

The transistor loop moves off the preset more slowly than the model from its first cycles (49.9, 49.8,
49.0, 47.5, 45.6 ps against 49.9, 48.5, 45.5, 41.7, 37.4 ps). The model's pump and sampling timing
(model/loop.py) is not the loop bench's to change.

At ff (commit 740285d) the figure is 63.9 %: the transistor loop crosses zero at cycle 41 and turns at
-27.0 ps, the model at cycle 22 and -14.6 ps (design note on the ff settling run's slow tail).

## Fix
Not found. model_agreement stays open at tt and ff, with the figure of the project's own corner model; at ss the same bench reads 4.7 % (740285d).

Later: the model now holds the pump to the plateau that the model bench's walks measure (design note on
the pump's plateau). In the whole run of 7c0695f model_error_pct is 13.6 % at tt and 34.0 % at ff.
