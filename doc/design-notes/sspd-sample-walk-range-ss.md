# SSPD bench: an ss sample's walk ends before its zero

## What failed
The ss sample of seed 1 failed with "walk: the charge never rises through zero" (hand run of the sample
path of commit c05d793 with the sign-off tool's sample header at ss). Its walk read -9.4 fC at -24.0 ps
and still -7.6 fC at +22.5 ps, its last cycle; the charge had turned upward from about 0 ps on, so its zero
lies further on, well beyond the 10 ps of the row.

## Cause
At ss the walk moves 3.4 to 6.0 ps a cycle (tt: 4.6 to 9.7 ps), so its 11 counted cycles from -24 ps
end at +22.5 ps (sample) and +27.2 ps (nominal run of aadf21d) where at tt they reach +56 ps. The
sample's lock run read 3.92023 GHz at the table point, so the walk's own pace is right; the range is
short.

## Fix
Not fixed. More counted cycles for a sample would reach the zero (the first 11 cycles stay as they are,
so no zero found today moves), at about 8 ns of tank, 4-5 % of a sample, for each cycle added; the row
fails at this sample either way, and the sample's figure would say by how much. Left for the work on
the static error, with the walk's length and the run time weighed together.
