# VCO bench: run time

## Cause
In a full CI run the vco bench's 32 tuning runs took about 28 minutes (22 alone) and were stopped
at the tool's 30-minute default, so range_low, range_high and band_overlap failed at every corner.
Each 20 ns run saved every vector, carried the whole divide-by-16, and started from the operating
point with a 10 fC kick, so most of it was start-up: the frequency was still moving by about
1 MHz every 4 ns at the end. With the amplitude loop the frequency also moves with the held
amplitude (about 150 MHz per volt of differential amplitude at tt), so a point is only as good as
its amplitude has settled.

## Fix
- One long run first (bands 0 and then 15 at VTUNE = 0.85 V, 120 ns, every vector saved): the
  band-change settling, the held amplitude, the gate stress of every device, and the settled values
  of the slow nodes (amplitude loop, tail, varactor gates, bias ladder, SSPD inputs, bank bias).
- Each tuning point then starts from those values (`.ic`, the bank's from the run with each bit in
  the same state, the rest interpolated over the band code) with the coil carrying the current of
  the held swing, released at t = 0: the tank starts at a zero crossing with its AC-coupled nodes at
  their means. A point runs 11 ns and is measured over the last reference period (one sampler kick),
  saving only the tank, the loop's nodes and the nodes of the tank's own devices.
- The divide-by-16 is replaced by its input stage as the load of the divide-by-2 (the divider's
  stress is covered by the loop bench). Output buffer with 100 fF a side, SSPD with a running
  reference and the bias stay.
- main() runs VTUNE 0.35 and 1.35 V for the 16 bands and the lock band's middle point; fit() runs
  the three VTUNEs that the model asks for.

Run time with `signoff sim signoff/kettle.toml vco --corner C --samples 0` while seven other helpers'
runs loaded the 8 cores: 8.4 min at tt and 8.5 min at ss (commit 136aa67 and before), against 22 alone
and 28 loaded. The 5-minute target is not met: the points are still bound by the reference period
(8.2 ns each) and the SSPD's cost. The bench's `minutes` is 27.

## Left open
The warm start leaves the amplitude loop ringing for about 10 ns, so a point's frequency reads a
few MHz low against a settled run (warm_start_error_mhz: 6-9 MHz at tt and ss). The overlap and
range rows have wide margins against that; the model's Kvco takes differences between points of one
band, in which most of it cancels.
