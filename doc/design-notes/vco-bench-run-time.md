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

Run time with `signoff sim signoff/kettle.toml vco --corner C --samples 0` on commit 0a52df3, with
the 8 cores loaded by other runs (load average near 8): 11.1 min at tt, 10.8 min at ss and 14.1 min at ff (about
10.5 CPU-minutes each), against 22 minutes alone and 28 loaded before. The 5-minute target is not
met: each point is bound by the reference period (8.2 ns) and the SSPD's cost, and the long run,
saving every vector for the stress check, takes about 2.5 minutes. The bench's `minutes` is 45,
three times the longest loaded run (14.1 min at ff). fit() (48 points) takes about 3 minutes more.

## Left open
A warm-started point still carries some of the amplitude loop's transient, so its frequency reads
low against a 60 ns run of the same point (warm_start_error_mhz: 1.5 MHz at tt, 7.4 MHz at ss). The overlap and
range rows have wide margins against that; the model's Kvco takes differences between points of one
band, in which most of it cancels.
