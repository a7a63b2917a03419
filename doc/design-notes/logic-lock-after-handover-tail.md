# Logic: lock rose while the hand-over's tail was still 11 ps

## Cause
HANDOVER declared lock after four quiet windows (64 clk, about 1.07 us). The sub-sampling loop takes the
phase from wherever the narrow-zone FLL left it, up to the narrow dead zone (172 ps at ss), and its slow
tail at the filter's zero had not died away by then. At ss the phase error when lock rose moved with the
hand-over's starting phase: 2.9 to 8.7 ps over the four divider offsets at 120 MHz on the committed ss
model, and 4.1 to 11.1 ps on the ss model that the whole run of 5268026 fitted after the dividers changed
(K_ss at the band's low end 5 % higher, the window 0.8 % shorter). The model bench's cold start at 120 MHz
with the 195 ps offset then failed its 10 ps check, and the lock_time row failed at ss.

## Fix
HANDOVER now waits for seven quiet windows (LOCK_QUIET = 7, and the count saturates at 7). On the fitted
models of that whole run the phase error at lock is 4.9 to 6.4 ps at ss (its static offset is 5.5 ps),
-2.5 ps at ff and -0.5 to -0.8 ps at tt, at 120, 122.5 and 125 MHz and four divider offsets each. The lock
time grows by about 0.8 us, to 12.5-15.2 us at ss, 11.9-15.0 us at tt and 11.7-14.7 us at ff.
