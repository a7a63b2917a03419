# Model check: the filter slip was caught only by the committed model's drift

## What was seen
The planted fault lpf_c1_one_square (C1 drawn as one square of its ten) was caught by `make
model-check` only because the committed corner models (model/corners) no longer fitted the filter as
drawn: "no longer fits the filter as drawn". A slip that came with a refitted corner model (`make
model-fit` after the model bench) would have passed, although the loop it draws has 15.7-21 degrees
of margin.

## Cause
The model-check bench compared the committed filter values with an AC fit of the drawn filter and
printed the bandwidth and margin at one point, the lock band at 122.5 MHz, without judging them. The
specification's bandwidth and margin rows are judged on model.bw_mhz and model.pm_deg, which only the
model bench's sign-off run makes.

## Fix
benches/model_check.py puts the drawn filter into each corner's committed model and sweeps both
VTUNE ends of every band the search can pick at 120 and 125 MHz, as the model bench does for its
rows. It prints the least and greatest bandwidth and the least margin, and fails on a point outside
the specification's rows on model.bw_mhz and model.pm_deg, which it reads from
signoff/kettle.limits.toml (a missing or unreadable file, or a missing row, fails too). `signoff sim`
judges a row only through the bench the row names, so the bench compares them itself; this stands in
for signoff's own row check in `make model-check` and is listed in signoff/pending under a 'tool:'
reason. The fault's `says` is now the margin's message.

## Test
`make model-check` on the clean tree: 3.15-4.18 MHz and 64.9 degrees at tt, 2.41-3.15 MHz and 65.7 at
ss, 3.41-4.47 MHz and 63.6 at ff, passing. On a copy with the fault's patch: 19.8 degrees and 5.6 MHz
at tt, 21 degrees at ss, 15.7 degrees and 6.36 MHz at ff, failing on each; on a copy with the patch and
the corner models refitted to the slipped filter it still fails, on margin and bandwidth alone
(helper runs in build/house_h/faultcopy and faultcopy_refit; the fault in the whole CI run).
