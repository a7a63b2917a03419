# VCO: the amplitude loop's noise in lock

## What failed
With the tail gate's noise taken from the running amplitude loop (design note "Noise estimate: the
nodes held for the tail gate's .noise"), the loop's noise was 96-98 % of the jitter estimate: 534 of
545 fs at tt, 785 of 798 fs at ss and 527 of 536 fs at ff (noise bench, tree of 5cdc81c). The
free-running VCO read -98.7 dBc/Hz at 1 MHz at tt, where its core devices alone read -121.3 dBc/Hz and
Leeson's estimate from Q = 10, the measured 0.925 V and 2.17 mA gives -123.0 dBc/Hz. Holding one more
node of the loop moved the jitter by 18-22 %, so the figure depended on the held set.

A second estimate that holds no node of the loop (issue 29, row jitter_referred in
`benches/noise.toml`) agreed with the held gate at ss on that circuit: the loop's noise referred to its
amplifier's input (vrep against vpk) read 334 nV/rtHz at 10 kHz and 53.5 nV/rtHz at 10 MHz; current
steps of +/-0.5 uA into vrep, loop closed on transistors with every tank load, moved vrep 20.8 mV apart
and the frequency 5.9 MHz apart, -284 MHz/V with a first-order time constant of 7.6 ns; the loop's share
came to 773 fs and the jitter to 0.786 ps, beside 0.803 ps (790 fs) by the held gate in the same run
(commit f4c784a). Both were inside 1.5 ps. The issue's own estimate of this kind, 2.04 ps, read -659 MHz/V
and 8.1 ns at band 2 with VTUNE 0.58 V on a loop model of its own (Kvco 169 MHz/V); the bench reads at the
cold start's lock point (band 2, 0.494 V) on the committed ss model. The first version of the steps ran
30 ns past the step against the unstepped run and read -394 MHz/V and 15.8 ns (1.05 ps): the response has
a few ns of delay. A hand run of that deck to 160 ns read -284 MHz/V and 7.9 ns, so the steps run 100 ns.

## Cause
The loop settles a band change in about 45 ns, so its crossover was high: a charge kick on the tail gate
moves the frequency by about 1.0e20 Hz/C where the loop is too slow to answer, against 5.0e11 Hz/A at
low offsets with the loop closed, a crossover near 32 MHz at tt. Inside it the tail current followed the
noise of the loop's reference (detector and replica followers with their current sinks, the amplifier's
pair and mirror, the ladder), about 32 pA/rtHz into the held gate at 1 MHz, and the tank's pushing
turned it into frequency noise over the whole of 10 kHz-30 MHz.

## Fix
ks_vco has an SSEN port, the logic's SSEN (ks_pll). While SSEN is low (search and acquisition) the
amplifier runs on its 60 uA tail and the loop is as fast as before. Once SSEN is high (hand-over and lock)
a transmission gate parts the 60 uA tail's gate from nbias and a pull-down turns it off; a lock tail of
1.8-3.4 nA (ss, tt, ff in a DC deck) stays on: 1/380 of the 100 uA bias in a PMOS of 0.42/8 um into a
5/1 um diode, mirrored into two 0.42/8 um devices in series. The crossover falls by the amplifier's
transconductance, about four decades, and what reaches the tail gate in lock is the amplifier's own
shot noise at nanoamperes. The logic leaves SSEN low for at least two quiet windows of ACQUIRE after the
last band change, so the fast loop has settled the amplitude before SSEN rises.

The decks follow the logic: the vco bench's (kettle/tank.py) and the sspd and model benches' tank
decks (kettle/pll.py) run the VCO with SSEN low, because they start the tank from held or interpolated
states that the fast loop brings where it runs, and a transient carries no noise. The loop bench's
closed decks give the VCO the PLL's SSEN (high), and its open-loop decks, the lean PLL with both pumps
off, give the VCO SSEN high as well: the check run's preset error is read against the open-loop run's
crossings, so the tank must grow from its kick the same way in both. The noise decks (kettle/noise.py) run it in lock with SSEN
high from the operating point, started from a 40 ns run with SSEN low at the lock band and VTUNE, so
that the lock-mode tail gate sits where the search left it (the band change's states interpolated over
the band code were 16 mV off at ss). kettle.noise.kick_response carries a frequency step that holds
steady at the end of a kick run on beyond the run, since in lock the loop answers only after it; that
bounds the held gate's source from above below the loop's crossover.

## Runs (schematic)

| Figure | Corner | Before (f4c784a) | ks_vco with SSEN |
|---|---|---|---|
| jitter, held gate (noise bench) | ss | 0.803 ps (loop 790 fs) | 0.158 ps (loop 64 fs) |
| jitter_referred (noise bench) | ss | 0.786 ps (loop 773 fs) | 0.146 ps (loop 22 fs) |
| held-node check, largest change | ss | 22.5 % | 5.1 % (the mirror node) |
| free-running VCO, L(1 MHz), against Leeson | ss | -96.9 against -121.5 dBc/Hz | -116.6 against -121.4 dBc/Hz |
| amplitude at the lock point, noise decks | ss | 0.888 V | 0.870 V |
| jitter, held gate (noise bench) | tt, ff | 0.545, 0.536 ps (5cdc81c) | 0.118, 0.118 ps |
| jitter_referred (noise bench) | tt, ff | | 0.110, 0.099 ps |
| held-node check, largest change | tt, ff | 20.4, 21.9 % (5cdc81c) | 4.5, 10.9 % (the mirror node) |
| model.jitter_ps (model bench) | ss | 0.789 ps (whole run of 9727812) | 0.155 ps |
| model.lock_time_us (model bench) | ss | 15.2 us (whole run of 9727812) | 27.1 us (one cold start of twelve; the others 12.7-14.9 us) |
| band_settle (vco bench) | tt, ss, ff | 43.4, 48.5, 40.0 ns (9727812) | 43.1, 48.5, 40.0 ns |
| vco_power (vco bench) | tt | 5.66 mW (9727812) | 5.66 mW |
| loop_check_preset_error, loop_check_count (loop bench) | tt | 49.3 ps, 0 (9727812) | 49.4 ps, 0 |

In lock the reference steps move the frequency by 0.44 MHz/V with no delay: the feed-through of the
replica input's capacitance onto the tail gate. The loop's own answer, at most the lock tail's 2 nA into
the gate's 4 pF, moves the phase by well under a femtosecond in 100 ns, below what the run resolves, so
the row's lock-mode figure rests on that feed-through and on the amplifier's input noise (2.41 uV/rtHz at
10 kHz, 163 nV/rtHz at 10 MHz at ss).

Runs: `signoff sim benches/noise.toml noise --corner C --samples 0` (tt, ss, ff), `signoff sim
signoff/kettle.toml vco --corner C` (tt, ss, ff), `... model --corner ss --samples 0` and `... loop
--corner tt --samples 0`, from copies of the working tree with the vco bench's tuning parts at two runs
side by side. Every other row of the vco bench at tt, ss and ff, and of the loop bench at tt, read as in
9727812's whole run; the model bench's other rows at ss read as before (sspd_static_nominal 5.98 ps and
bandwidth_lock_ends 1.82 MHz, both pending). Not run: the sspd bench, the model bench at tt and ff, the
loop bench at ss and ff, the crossings. Whether the one slow cold start at ss comes from this change
was not run (a model bench at ss on f4c784a).

## Attempts
1. A lock tail of 0.16 uA alone, on a private copy: 274 fs at tt, from the amplifier's own output noise
   of about 0.46 pA/rtHz into the gate.
2. A 2.6 nA lock tail from a single device of W/L 1/1900 and 10 Mohm of res_high_po between the
   amplifier's output and the gate, shorted by a transmission gate while SSEN is low, on private copies:
   the loop's share about 30 fs at tt and 48 fs at ff; at ss the band-change deck reached no operating
   point.
3. This fix's first lock tail, a 0.42/20 um nfet from a 2/1 um diode: at ss the band-change deck reached
   no operating point either. A DC deck reads 2.2 mA from that device at ss, 125 C, Vgs = 1 V, where a
   0.42/8 um one reads 0.82 uA: the model's bin for L of 20 um and more is wrong there. Two 0.42/8 um
   devices in series stand in for it. The filter resistor was left out: at nanoamperes the amplifier's
   shot noise is about that of 10 Mohm.
4. The loop bench with its open-loop decks in search mode and its check deck (ks_pll) in lock: at tt
   loop_check_preset_error read -3.4 ps and loop_check_count one slip, against 49.3 ps and none before.
   The check run's phase is read against the open-loop run's crossings, and with the tail gate frozen
   the tank grew from its kick more slowly than with the fast loop. Holding the open-loop run's own
   settled state in the check deck gave -1.1 ps and one slip, so the open-loop decks now run the VCO in
   lock as well.
