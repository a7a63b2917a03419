# Logic cases: the band-edge targets missed the edges

## What was seen
Review R4-9: the cases meant to put the target half a step between two bands, and at 0.2 and 0.8 of
a step, reached 0.31-0.37, 0.07 and 0.62 of a step where the search counts (0.604 V at tt), so no case
tested the boundary between two bands, nor the walk's choice of the nearer band. Checked again on the
committed tt model (`model/corners/tt.json`): the half-step targets 124.033 and 121.183 MHz lie 0.35
and 0.37 of a step from band 5 to 6 and from 7 to 8 at the preset VTUNE, the 0.2 target 124.449 MHz
0.07 of a step from band 5 to 6, and the 0.8 target 120.804 MHz 0.63 from band 7 to 8, each between
two bands other than the pair it was planned on.

## Cause
`band_targets` in `tests/logic/logic_cases.py` placed the targets on the tuning curves at VTUNE =
VDD/2 (0.9 V). The search counts with the filter preset, at the model's `v_preset` (preset_ratio x
VDD, 0.3357 x 1.8 V at tt), where the bands sit at other frequencies and other spacings.

## Fix
The targets are placed at `params.v_preset`, and each case carries the pair of bands it lies between.
Each band-edge case reads the share again at the VTUNE of the search's last count, prints it in its
outcome and the bench's listing, and misses if it lies more than 0.05 from its plan. A pytest
(`tests/test_logic_bench.py`) checks that the targets sit at their share at `v_preset` and not at
VDD/2 on the committed tt model.

## Result
In `signoff sim signoff/kettle.toml logic --corner tt --out build/logic_work/logic` on the working
tree of this change over 9ba0d2d: 0.500 of the step from band 7 to 8 (120.988 MHz, band 7 chosen) and
from 5 to 6 (123.806 MHz, band 5), 0.200 from 8 to 9 (120.005 MHz, band 8) and 0.800 from 4 to 5
(124.838 MHz, band 5), all at 0.6043 V and all passing. The planted neighbour slip now fails the 0.2
and 0.8 cases too: 17 failures of 39 on a patched copy of the same tree (`build/logic_work/faulted`).
