# VCO: the amplitude loop's noise in lock

## What failed
With the tail gate's noise taken from the running amplitude loop (design note "Noise estimate: the
nodes held for the tail gate's .noise"), the loop's noise is 96-98 % of the jitter estimate: 534 of
545 fs at tt, 785 of 798 fs at ss and 527 of 536 fs at ff. The free-running VCO reads -98.7 dBc/Hz
at 1 MHz at tt, where its core devices alone read -121.3 dBc/Hz and Leeson's estimate from Q = 10,
the measured 0.925 V and 2.17 mA gives -123.0 dBc/Hz. The figures come from the noise bench
(`signoff sim benches/noise.toml noise --corner C --samples 0`, schematic) and are estimates from
.noise and simulated sensitivities.

A second estimate that holds no node of the loop (issue 29) agrees with the held gate at ss. The loop's
noise referred to its amplifier's input (vrep against vpk) reads 334 nV/rtHz at 10 kHz and 53.5 nV/rtHz
at 10 MHz. Current steps of +/-0.5 uA into vrep, loop closed on transistors with every tank load, move
vrep 20.8 mV apart and the frequency 5.9 MHz apart: -284 MHz/V with a first-order time constant of
7.6 ns (fit residual 0.8 %). Through that response and the loop model the loop's share is 773 fs and the
jitter 0.786 ps, beside 0.803 ps (790 fs) by the held gate in the same run (`signoff sim
benches/noise.toml noise --corner ss --samples 0`, schematic, the tree of the commit that added the row
jitter_referred). Both are inside 1.5 ps. The issue's own estimate of the same kind, 2.04 ps at ss, read
-659 MHz/V and 8.1 ns at band 2 with VTUNE at 0.58 V on a loop model of its own (Kvco 169 MHz/V); the bench
reads at the cold start's lock point (band 2, VTUNE 0.494 V) on the committed ss model. The first version
of the steps ran 30 ns past the step against an unstepped run: the response has a few ns of delay, and the
first-order fit over that window read -394 MHz/V and 15.8 ns (1.05 ps); a hand run of the same deck to
160 ns read -284 MHz/V and 7.9 ns, so the steps now run 100 ns.

## Cause
The loop settles a band change in about 45 ns, so its crossover is high. A charge kick on the tail
gate moves the frequency by 1.0e20 Hz/C where the loop is too slow to answer within the run (the
first lock-mode copy below), against 5.0e11 Hz/A at low offsets with the loop as it is, which puts
the crossover near 1.0e20 / (2 pi x 5.0e11) = 32 MHz at tt. Inside it the tail current follows the
noise of the loop's reference (detector followers, replica, current sinks, the amplifier's pair and
mirror, the ladder), about 32 pA/rtHz into the held gate at 1 MHz, and the tank's pushing turns it
into frequency noise over the whole of 10 kHz-30 MHz.

## Fix (designed and estimated, not in ks_vco)
The loop keeps its speed while the band search and acquisition run and is slowed and filtered once
SSEN is high:
- the amplifier's 60 uA tail goes through a switch that SSEN opens, and a 2.6 nA lock tail (a
  W/L of 1/1900 against a weak-inversion diode) stays on, so the lock-mode crossover is about 2 kHz;
- 10 Mohm of res_high_po (0.35 x 10900 um) sits between the amplifier's output (1.0 pF) and the tail
  gate (1.5 pF beside the gate's own), shorted by a transmission gate while SSEN is low, so the
  amplifier's noise above about 20 kHz is filtered and the resistor's own 0.04 pA/rtHz is what
  reaches the gate.

The netlist is kept out of the project because it needs an SSEN port on ks_vco, which changes every
instance and every tank deck. The decks must also start with SSEN low until the amplitude has settled,
and the amplifier's output joins the nodes that the warm start holds (`kettle.tank.WARM`). It was run
on private copies with SSEN tied, through `kettle.tank.band_change` and the noise bench's parts on the
copy's netlist (schematic):

| Figure | Corner | ks_vco now | SSEN low (search) | SSEN high (lock) |
|---|---|---|---|---|
| band_settle, band 0 to 15 | tt | 43.1 ns | 43.7 ns | |
| | ff | 39.0 ns | 39.0 ns | |
| amplitude before and after the change | tt | | 0.929 and 0.917 V | |
| | ff | | 0.975 and 0.975 V | |
| VCO power | tt | 5.65 mW | 5.66 mW | |
| short-circuit noise into the held gate, 1 MHz | tt | 32 pA/rtHz | | 0.039 pA/rtHz |
| tail gate source, L(1 MHz) | tt | -98.8 dBc/Hz | | -125.0 dBc/Hz |
| | ff | -98.1 dBc/Hz | | -119.5 dBc/Hz |
| its share of the jitter | tt | 534 fs | | 30 fs |
| | ff | 527 fs | | 48 fs |
| jitter estimate | tt | 0.545 ps | | 0.113 ps |
| | ff | 0.536 ps | | 0.106 ps |

The "now" column is the noise bench's run and, for band_settle and power, the whole run of d0d5c38.
The lock-mode share is a bound: it takes the gate's charge to frequency (1.27e20 Hz/C at tt, 2.51e20
at ff) with the loop's correction below its crossover left out. What reaches the gate in lock is
the 10 Mohm's own thermal noise (0.04 pA/rtHz). A lock tail of 0.16 uA without the filter (the first
copy) gave 274 fs at tt, because the amplifier's own output noise, about 0.46 pA/rtHz, still reached
the gate. With the loop's share at 30-48 fs, a node that carries a third of the loop's noise power (as
the detector output does now) would move the jitter by about 2-4 % when held.

Not run: any copy at ss (the band-change deck of the SSEN-low copy reached no operating point there,
with and without the amplifier's output in the warm start), the hand-over from SSEN low to high in a
transient, the lock-mode loop's settling (about 0.1 ms), leakage on the filter's nodes at 125 C, and
the vco, sspd, loop and model benches with the port.
