# The amplitude loop at the hand-over: SSEN's rise moved the VCO

## What failed
With the amplitude loop's lock mode (SSEN high: the amplifier's 60 uA tail cut, about 2 nA left), the
whole loop on transistors no longer settled after the hand-over. The handover bench (`benches/handover.py`,
`make handover`, schematic) runs the whole ks_pll from a steady VCO in search mode with PRESET high, puts
the reference at 1/32 of the tank's frequency, and at one reference edge lets PRESET fall and SSEN, FLLEN
and DZSEL rise, as the sequencer's HANDOVER does. On the cells of the commit before this change, a first
form of that bench at ss (its preset error came out at 103 ps) slipped 8 cycles in 150 and ended 28 ps
off: the tank ran at 3.943269 GHz over the 100 ns before the hand-over and at 3.946467 GHz over the 80 ns
after it.

The VCO with every tank load and VTUNE held by a source (the vco bench's tank deck with SSEN raised 200 ns
after a kick start, band 2 at 0.478 V at ss, a hand run): within 20 ns of SSEN's rise the tank ran 1.85 MHz
higher, and 2.63 MHz higher 250 ns after it, still rising. The tail gate rose 5.6 mV within 20 ns and 7.8
mV by 250 ns.

## Cause
Two faults of one amplifier serving both modes.
- The memory of the mirror. Cutting the tail from 60 uA to nanoamperes moved the amplifier's mirror diode
  node from 0.94 V to 1.51 V within 20 ns and 1.65 V by 250 ns (the deck above). The charge that lifts it
  flows through the diode, and the mirror's output put the same charge on the tail gate (about 4.3 pF with
  the tail device): the tank's amplitude fell 3 % and its frequency rose. The pair's tail node moves too,
  but its charge comes through both inputs alike and cancels at the output.
- The lock mode had no equilibrium at ss. At 1 nA the lvt mirror sat 0.1 V or less from VDD, where the
  diode's small drain voltage and the devices' leakage left the output sourcing 6-11 nA into the tail gate
  at any input over +/-80 mV (`benches/blocks/vco_amp_offset_tb.sp` with the lvt mirror, ss, 125 C). At tt
  and ff it balanced with the detector 41 and 27 mV below the replica, against 1.1 and 0.8 mV for the
  search amplifier: in lock the loop would have walked the amplitude down over hundreds of microseconds,
  too slowly for any transient run to show.

## Fix
Two amplifiers on the tail gate. The lock amplifier (the same pair, a standard-Vt mirror 4/2 um) runs on
its 2 nA at all times, so none of its nodes moves at the hand-over. The search amplifier (as before, lvt,
60 uA) drives the tail gate through a PMOS switch while SSEN is low; as SSEN rises its tail is cut and the
switch opens, and its output is parked at VSS so that the switch's gate sits 0.5 V or more above its source and
does not leak. Its mirror's charge stays on its own output.

The lock amplifier's offset against the search amplifier's, the distance the lock loop moves the peak
detector over its slow settling after the hand-over, is -4.1, -1.0 and +1.6 mV at ss, tt and ff
(`benches/blocks/vco_amp_offset_tb.sp`, each corner's supply, temperature and levels): about 0.3 MHz a
millivolt on the tank (the deck above at ss), reached over the lock loop's settling of hundreds of
microseconds, a drift that the sub-sampling loop follows.

## Figures after the fix
VCO with every tank load, VTUNE held, SSEN raised 200 ns after a kick start (the deck above), frequency
over one reference period against the 5 ns before the rise:

| Corner, band, VTUNE | 20 ns after | 80 ns after | 250 ns after | 600 ns after |
|---|---|---|---|---|
| ss, band 2, 0.478 V | -0.014 MHz | -0.009 | +0.005 | +0.004 |
| tt, band 6, 0.498 V | +0.066 | +0.037 | +0.077 | +0.101 |
| ff, band 11, 0.682 V | +0.094 | +0.100 | +0.127 | +0.179 |

The same measure moves by 0.04-0.1 MHz between reference periods before the rise (the samplers' kicks).
Before the fix the ss row read +1.85, +2.23 and +2.63 MHz at 20, 80 and 250 ns.

The handover bench (the closed run's reference then written as one PWL source, the same edges as now;
`signoff sim benches/handover.toml handover`, schematic, each corner beside up to 17 other ngspice runs).
A slip is the phase error wrapping past half a VCO period, counted from each run's printed phase errors:

| Cells, corner | Preset error | Slips in 150 cycles | Last 10 cycles, largest error | PFD pulses after the hand-over | Tank over 100 ns before, 80 ns after the hand-over |
|---|---|---|---|---|---|
| before the fix, tt | -107.7 ps | 4 | 126.1 ps | 11 | 3.945807, 3.948684 GHz |
| before the fix, ff | -65.2 ps | 2 | 11.1 ps | 13 | 3.923600, 3.926559 GHz |
| after the fix, tt | -104.4 ps | 0 | 0.6 ps | 0 | 3.945856, 3.944782 GHz |
| after the fix, ff | -60.4 ps | 0 | 3.0 ps | 0 | 3.923673, 3.922536 GHz |
| after the fix, ss (reference as two repeating sources and a switch) | +106.8 ps | 0 | 3.4 ps | 0 | 3.943307, 3.944074 GHz |

After the fix the error runs smoothly from the preset to its settled value (tt: -104 ps to +11 ps within 40
cycles, then down to 0.6 ps); before it the error wrapped and the PFD fired. The frequency after the
hand-over is the loop's own correction (VTUNE leaves the preset). The preset errors are not the 50 ps
aimed at: the closed run's tank does not repeat the open run's phase exactly. The bench's count of tank
crossings between samples read 6 misses in each fixed run at tt and ff, and 2 at ss, where the error
never wrapped: a sampler's kick near a settled zero crossing crosses twice, so the bench now counts wraps.
At ss the closed run with the reference as one PWL source stopped on a time step too small at a corner of
that source, on both cells; the reference then became two repeating sources and a switch (the ss row above),
and the cells before the fix were not run again at ss in that form (a first form of the bench there
slipped 8 cycles).

On the tree of 08eccc1 (these cells merged with the power-up mends: an lvt XM8 in ks_refbuf, XMRBD in
ks_bootsw; `make handover`, schematic), at 5 ps steps the bench met its rows at tt, and its closed runs at
ss and ff stopped on "timestep too small" (1.41 and 1.01 us; ngspice named the internal source nodes of
ks_bias's XM7 and ks_vco's XMBM). Copies of the ss deck with xmu 0.45, reltol 5e-4 or trtol 3 stopped at
the same instant, and at 4 ps steps ss stopped at 1.09 us.

## The stops in ngspice
Each of those stops fell on a breakpoint of a reference source (read from the kept logs and decks, times
as ngspice prints them): at ss, at 5 and at 4 ps, 1.41179 and 1.09342 us, on the start of a fall of the
repeated nominal source, which no longer drove anything after the switch (its corners at 20.05 ns + k
8.16327 ns + 3.98163 ns); at ff at 5 ps, 1.0142 us, on the start of a rise of the new repeated source; and
in a scratch copy of the ss deck with the nominal edges written out, 429.87 ns, on the start of the new
source's first fall. The one-PWL form above stopped at a corner of its source too. At a breakpoint ngspice
cuts the order to one and the step to a tenth; here the step then fell to 5e-24 s (6.25e-24 s at 5 ps)
with a node named as not converging. Why that happens at those breakpoints and not at the earlier ones
was not traced.

Fix, in the bench: the nominal edges are written out up to the switch, and the edges after it come from a
behavioural source (a clipped ramp of the time since the last rise, the same 100 ps edges and levels), so
that no source sets a breakpoint after the controls change. pytest runs that source alone in ngspice and
checks its edges against the nominal and the new period. With it, on the tree of b6ab2aa (the cells of
08eccc1; `make handover`, schematic, the three corners side by side with one scratch run beside them, 5
ps steps):

| Corner | Preset error | Slips in 150 cycles | Last 10 cycles, largest error | PFD pulses after the hand-over | Tank over 100 ns before, 80 ns after the hand-over |
|---|---|---|---|---|---|
| tt | -106.5 ps | 0 | 0.36 ps | 0 | 3.945832, 3.944801 GHz |
| ss | +107.1 ps | 0 | 3.36 ps | 0 | 3.943307, 3.944044 GHz |
| ff | -61.8 ps | 0 | 2.72 ps | 0 | 3.923668, 3.922531 GHz |

The scratch run beside them was a copy of the bench at 4 ps steps at ss: preset error +106.9 ps, 0 slips,
3.14 ps, PFD silent. Its open run read 3.945102 GHz against 3.943277 GHz at 5 ps: the trapezoidal rule's
frequency error depends on the step, so frequencies are compared between runs at one step only.

Noise bench on these cells: jitter 0.115, 0.145 and 0.104 ps at tt, ss and ff; 0.113, 0.143 and 0.099 ps
by the referred estimate; the held-node check 0.5, 0.3 and 1.1 % (4.5, 5.1 and 10.9 % before). The vco
bench's band_settle at ss is 64.5 ns in the whole run of 4f05281 against 48.5 ns in that of 7ae1754
(limit 100 ns); the search amplifier now drives the tail gate through XMSO, and whether that is the
cause was not run.

## Not run
The lock loop's own settling after the hand-over (hundreds of microseconds) is not simulated; its end
point is the offset above.
