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
| after the fix, ss (reference as two repeating sources and a switch, as now) | +106.8 ps | 0 | 3.4 ps | 0 | 3.943307, 3.944074 GHz |

After the fix the error runs smoothly from the preset to its settled value (tt: -104 ps to +11 ps within 40
cycles, then down to 0.6 ps); before it the error wrapped and the PFD fired. The frequency after the
hand-over is the loop's own correction (VTUNE leaves the preset). The preset errors are not the 50 ps
aimed at: the closed run's tank does not repeat the open run's phase exactly. The bench's count of tank
crossings between samples read 6 misses in each fixed run at tt and ff, and 2 at ss, where the error
never wrapped: a sampler's kick near a settled zero crossing crosses twice, so the bench now counts wraps.
At ss the closed run with the reference as one PWL source stopped on a time step too small at a corner of
that source, on both cells; the reference is now two repeating sources and a switch (the ss row above),
and the cells before the fix were not run again at ss in that form (a first form of the bench there
slipped 8 cycles).

On the tree of 08eccc1 (these cells merged with the power-up mends: an lvt XM8 in ks_refbuf, XMRBD in
ks_bootsw; `make handover`, schematic, the three corners side by side, nothing else beside them), at 5 ps
steps the bench met its rows at tt (preset error -106.6 ps, 0 slips, 0.40 ps over the last 10 cycles, PFD
silent), and its closed runs at ss and ff stopped on "timestep too small" at a reference edge after the
hand-over (1.41 and 1.01 us; ngspice names the internal source nodes of ks_bias's XM7 and ks_vco's XMBM).
Copies of the ss deck with xmu 0.45, reltol 5e-4 or trtol 3 each stopped at the same instant. The bench
now steps 4 ps: tt 0 slips, 0.49 ps, PFD silent; ff (preset error -61.8 ps) 0 slips, 2.98 ps, PFD
silent; ss stopped at 1.09 us, so its rows are not measured on that tree (signoff/pending). The cause of
the stop at ss is not traced.

Noise bench on these cells: jitter 0.115, 0.145 and 0.104 ps at tt, ss and ff; 0.113, 0.143 and 0.099 ps
by the referred estimate; the held-node check 0.5, 0.3 and 1.1 % (4.5, 5.1 and 10.9 % before). The vco
bench's band_settle at ss is 64.5 ns in the whole run of 4f05281 against 48.5 ns in that of 7ae1754
(limit 100 ns); the search amplifier now drives the tail gate through XMSO, and whether that is the
cause was not run.

## Not run
The lock loop's own settling after the hand-over (hundreds of microseconds) is not simulated; its end
point is the offset above.
