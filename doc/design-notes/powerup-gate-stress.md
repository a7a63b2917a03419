# Power-up: gate stress before the bias is up, and at the VCO's first swing

## What failed
The powerup bench (`benches/powerup.py`, `make powerup`, schematic) runs the VCO's deck with every tank
load as placed at ff, 1.89 V, 125 C (ff_hot_hi) and tt, 1.89 V, -40 C (tt_cold_hi), in two decks:
- supply: the supply steps from 0 to VDD in 2 ns with the 1 V p-p reference running through the step,
  200 ns, ks_bias not yet started;
- start: the bias on, the amplitude loop's tail gate at VDD as the supply's rise leaves it, a 10 uA kick,
  300 ns, in the band where the logic locks on the committed model.

On the cells before the first power-up mends (signoff sim of the bench, run beside a whole CI run, the
preset at 0.39 VDD of that tree):

| Deck, corner | worst device | figure |
|---|---|---|
| supply, ff_hot_hi | xref.xm1 (vgs), then the samplers' xmsw (vgd) | 2.256 V; 2.111 V |
| supply, tt_cold_hi | xref.xm1 (vgs), then the pulser's xf0f1tn (vgd) | 2.281 V; 1.985 V |
| start, ff_hot_hi | xsspd.xsdp.xmoffr (vgd), 6.6 ns | 2.054 V (tank peak 1.367 V) |
| start, tt_cold_hi | xvco.xmvn (vgb), at the overshoot | 1.989 V (tank peak 1.382 V) |

After those mends, on the tree of 46ddbad (preset 0.36 VDD; signoff sim of the bench, `make powerup`):

| Deck, corner | worst device | figure |
|---|---|---|
| supply, ff_hot_hi | xsspd.xsdn.xmbre (vgd) | 1.9628 V |
| supply, tt_cold_hi | xsspd.xpul.xs1n (vgs), 12.4 ns, REFCK's overshoot | 1.98058 V |
| start, ff_hot_hi | xsspd.xsdp.xmoffr (vgd), 6.6 ns | 2.0531 V |
| start, tt_cold_hi | xsspd.xpul.xs1n (vgs), 14.4 ns, REFCK's overshoot | 1.9801 V |

## Causes and fixes
- Samplers, before the bias is up: until ks_bias has started (2.6-3.2 us after a 2 ns supply step in the
  bias testbench), each sampler's native follower has no tail, its source and the boost plate sit above
  IN, and the boosted gate reaches VDD above that. Each ks_bootsw has a start-up tail (XMTS, 2/1 um, gate
  at VDD) that stands in for XMT until XMT's own mirror has discharged a 1 pF node that the supply's rise
  charged. The mirror is 0.42 uA, so the start-up tail lets go once the bias is at 99 % of its current,
  1.0-1.4 us after it passes 90 % (the bias testbench's deck with this chain, 2 ns step, tt, ss, ff); a
  10 us supply ramp keeps it on until 9.8-10.3 us.
- Reference buffer input: the input's self-bias (150 kOhm into 650 fF) takes about 100 ns to bring G1 from
  VSS to the trip point, while the running reference swings G1 0.47 V below that. A 1 pF capacitor and
  100 kOhm hold PU high for about 100 ns after a supply step, and XMPU ties G1 to A1 meanwhile.
- Pulser: with CK2 still, F0MB's rise kicked the master keeper's output below VSS (1.985 V on XF0F1TN at
  tt_cold_hi); a 5 fF MIM on that node.
- VCO: the tail gate starts at VDD and the OTA took it down at its full 60 uA, faster than the
  detector and the OTA can pull it back, so the tank overshot. A soft start (1 pF node charged by the
  supply's rise, discharged at 5 mV/ns by a copy of the loop's 5 uA bias, and a native follower that
  keeps the tail gate within about 0.2 V of it) brings the tail on at a pace the loop follows.
- REFCK's overshoot (both decks at tt_cold_hi): at each falling edge of REFCK, A3's rise moves the
  output pair's own gate charge onto REFCK (XM7's channel charge while it is still in triode, and the
  gate-drain charge of XM7 and XM8), and REFCK rises past VDD until XM8 conducts. Probes in series with
  each device on REFCK (a copy of the start deck at tt_cold_hi, 18 ns): 10 ps before the 1.9801 V peak, with
  A3 at 0.54 V and rising at about 20 V/ns, XM8's drain put 0.115 mA into REFCK and XM7's took 0.098 mA
  back to VDD; the pulser's XS1 and XT1 gates drew the difference, 0.017 mA, as a load. The pulser's input
  and the samplers (whose clocks come from the pulser, not from REFCK) only load the node. XM8 is now an
  lvt nfet: it conducts earlier in A3's rise and takes the charge before it lifts REFCK, and REFCK's fall
  comes no later. The sampling edge is REFCK's rise, made by A3's fall, whose drive is unchanged.
- The dummy samplers' first reference edges from rest (start at ff_hot_hi): while a sampler tracks,
  nothing holds the cascode node RCGC of ks_bootsw; it rises through XMCASR towards VDD less a threshold,
  1.58 V at rest at ff_hot_hi against 1.38 V at the end of a running track. At switch-off NNCKB's rise
  kicked it through XMRB's gate-drain charge before XMRB conducts (its source is the plate, about 0.85 V):
  3.5 uA into RCGC for 0.1 ns, about 0.45 V on a node of under 1 fF, so RCGC reached 2.05 V with XMOFFR's
  gate (NCK4) still at VSS. The same happens when a reference starts while the PLL is powered. XMRBD, a
  0.42/0.15 um pfet with drain and source on RCGC and its gate on NCKB, which falls one stage before NNCKB
  rises, takes the kick back. While the switch tracks its gate is at VDD, above RCGC, so it forms no
  channel there and adds only its overlap and junction to the charge that RCGC draws from the boost.

## Figures after the first mends
powerup bench (`make powerup`, signoff sim, schematic) on the cells of this change merged with ks_vco's
lock amplifier (merge commit 71bb948; 5.3 CPU-minutes a corner):

| Deck, corner | worst device | figure |
|---|---|---|
| supply, ff_hot_hi | xsspd.xsdn.xmbre (vgd), steady toggling | 1.9626 V |
| supply, tt_cold_hi | xsspd.xpul.xa2n (vgs) | 1.9758 V |
| start, ff_hot_hi | xsspd.xsdp.xmbre (vgd), steady toggling | 1.9651 V (tank peak 1.002 V) |
| start, tt_cold_hi | xsspd.xpul.xa2n (vgs) | 1.9758 V (tank peak 0.977 V) |

On the branch before the merge (ks_vco without the lock amplifier) the stress figures were the same to
0.1 mV, with tank peaks of 1.062 and 0.956 V.

REFCK's peak: 1.9669 V in the copy of the start deck at tt_cold_hi (30 ns; 1.9801 V before), 1.9625 V at tt,
1.89 V, -40 C and 1.9590 V at ff on the refbuf bench's loads (REFCK on 30 fF, the pulser and the PFD; hand
decks, 60 ns; 1.9740 and 1.9675 V before). On those decks REFCK's fall comes 2-8 ps sooner after REFIN's and
its rise 0.03-0.3 ps sooner; REFCK to CKB's rise moves by -0.06 to -0.11 ps. The dummies' RCGC peaks at 1.633 V
in the copy of the start deck at ff_hot_hi (42 ns), where the switch's gate at the sampling instant sits
1.1 mV lower than before.

sspd bench (signoff sim, `--samples 0`, schematic) before and after, tt / ss / ff:

| figure | before (46ddbad) | after |
|---|---|---|
| t_ap, ps | 86.866 / 104.940 / 69.201 | 86.791 / 104.834 / 69.261 |
| K_ss x R, mV/rad | 12.93 / 11.22 / 11.97 | 12.93 / 11.19 / 11.99 |
| junction_fwd, V | 0.742 / 0.625 / 0.866 | 0.726 / 0.633 / 0.868 |
| switch-on step, mV | 49.9 / 32.0 / 49.3 | 27.8 / 32.9 / 50.0 |
| static error, ps | 0.87 / 5.63 / 2.80 | 0.84 / 5.59 / 2.95 |
| stress, V | 1.895 / 1.813 / 1.976 | 1.894 / 1.813 / 1.975 |
| Ron spread, % | 7.75 / 19.38 / 5.68 | 7.77 / 18.38 / 5.71 |

t_ap stays within 0.15 ps of kettle/pll.py's SAMPLE_T_AP (86.749, 104.831 and 69.402 ps), which each run
checks. The sspd bench's worst device at ff is now the PFD's xpfd.xd4 (vgs, 1.975 V) in place of
xsspd.xswp.xmtop (vgd, 1.976 V).

model bench (signoff sim, schematic) after the change: static offset at the lock band's VTUNE ends 1.30, 5.90
and 2.96 ps at tt, ss and ff (1.22, 6.01 and 2.93 ps on the commit that put the preset at 0.36 VDD, whose cells
were those of 46ddbad); its other rows hold at all three (stress_blocks 1.9786 V at ff, on the FLL pump's
xcp.xg7, a cell this change leaves alone). No sspd or model row that held before fails.

## Attempts
REFCK's overshoot (rows powerup_supply_stress and powerup_start_stress at tt_cold_hi):
1. A slower A3 rise, XM5 6/0.25 um in place of 9/0.15 um (with XMRBD): REFCK's peak 1.928 V in the copy
   of the start deck at tt_cold_hi, and the powerup bench met at both corners (1.9626/1.9646 V at
   ff_hot_hi, 1.9758/1.9758 V at tt_cold_hi, signoff sim). But REFCK's fall, and with it the track, came
   91 ps later at tt, 1.89 V, -40 C and 119 ps later at ss (refbuf bench's loads, hand decks), and the
   sspd bench at ss read a Ron spread of 41.4 % against 25 % (19.4 % before): the on-resistance deck reads
   from 1.1 ns after the reference's fall, and the switch-on transient moved into its window (553 ohm at
   its start, 655 before). Not kept. Narrower XM5 at 0.15 um (4.5 and 3 um) had raised A2's own overshoot
   to 1.980 and 1.983 V (XM6 vgs), since A2 is then less loaded.
2. XM8 lvt with a slightly slower XM5 (8/0.2 and 6/0.15 um): REFCK's peak 1.941 and 1.944 V, but its
   fall 35 and 19 ps later at ss, and a copy of the sspd bench's on-resistance deck at ss (hand run) read
   26.3 and 22.7 % (A2 1.979 V with 6/0.15). Not kept.
3. XM8 lvt alone: kept (figures above; the same on-resistance deck reads 18.4 %).

RCGC's kick at the first edges from rest (row powerup_start_stress at ff_hot_hi), in copies of the start
deck at ff_hot_hi (hand runs, 15-42 ns):
1. A leaker from RCGC to VSS, as this note proposed: four 0.42/5 um nfets in series with their gates at
   VDD (RCGC 1.10 V at rest, but 1.9795 V on the leaker's top device, its source kicked below VSS); one
   0.5/12 um nfet on the bias line NB, as XMPD (worst 1.9615 V, RCGC 1.18 V at rest). A leaker drains the
   boost through XMCASR while the switch tracks (the dummies' top plate at 1.63-1.69 V at rest, 1.89 V
   without), and the long nfet, in triode at each switch-on, couples its 6 um2 channel to RCGC (a 99 uA
   spike into it): the switch's gate drive at the sampling instant was about 13 mV lower. Not kept.
2. XMRBD as an nfet (gate NCKB) of 1 and 0.5 um: RCGC's peak 1.57 and 1.71 V, but the nfet is on while
   RCGC rises in the track and its channel draws boost charge: gate drive 5.7 and 2.9 mV lower. Not kept.
3. XMRBD as a 0.42 um pfet: kept (1.1 mV lower).

## The first reference edge after the supply's step
### What failed
The supply deck starts the reference at 0.1 ns with a fixed period, so its first edge after the supply
has settled comes 6.3 ns after the step's end. A reference can start, or have its edges, at any instant
of its period against the supply's arrival. The powerup bench now sweeps that (benches/powerup.py):
- edge decks: the reference at rest low through the 2 ns step, its first rise at 2.0, 2.25, ... 10.0 ns
  (one period from the step's end, 33 decks), each run to one period after that rise plus 2 ns;
- phase decks: the reference running from before the step, its phase swept alike over the part of the
  period where it falls after the supply's start and before its first rise (24 decks).

On the cells before this change (`make powerup`, schematic, the tree of cabc367 and the same bench on a
copy of that tree):

| Decks, corner | worst device, first rise | figure |
|---|---|---|
| edge, tt_cold_hi | xsspd.xsdp.xmtop (vgd), 2.25 ns | 2.0100 V |
| edge, tt_cold_hi | xsspd.xpul.xa2n (vgs), 2.5 ns | 1.9873 V |
| edge, ff_hot_hi | xsspd.xsdp.xmtop (vgd), 2.0 ns | 1.9996 V |
| phase, tt_cold_hi | xref.xm1 (vgs), 6.0 ns (its fall at 1.92 ns) | 2.4078 V |
| phase, ff_hot_hi | xref.xm1 (vgs), 6.0 ns | 2.3590 V |

Edge decks whose first rise comes 3.25 ns or later read 1.961-1.976 V.

### Cause and fix in the samplers
A sampler that holds while the supply rises (the dummies, with the reference low) has its plate reset
XMBR on NCK4, whose pull-up XMCKP4 is slow by design (the plate falls over about 1.5 ns at switch-off).
In the deck of the 2.25 ns rise at tt_cold_hi NCK4 was at 0.32 V when the supply reached VDD and 0.72 V
at the first edge. The top plate rode up with the supply through XMCH's drain junction and channel, the
plate BOT rode up with it through the capacitor, and at the first edge TOP read 1.04 V and BOT 0.94 V:
the capacitor was nearly empty. The track that began then could not pull ZG down through XMK1 (its source
BOT sat near 0.9 V), so CK's and NCKB's rise lifted ZG to 1.94-1.97 V, while the top switch stayed off
and XMOFF's turn-off pulled the floating GATE to -0.07 V.

XCD4, NCK4's damping capacitor, now goes to VDD instead of VSS. NCK4 rises with the supply in a sampler
that holds, XMBR holds the plate, and XMCH charges the capacitor during the step (in the deck of the
2.0 ns rise: NCK4 1.58 V, BOT 0.16 V and TOP 1.19 V as the supply reaches VDD, TOP 1.60 V at the first
edge). Every deck holds VDD from an ideal source, so in steady state the capacitor damps NCK4 as before.

With that alone, the edge decks at tt_cold_hi read 1.9833 and 1.9861 V (first rises 2.25 and 2.5 ns) on
the pulser's XA2N: SMP's rise kicks A1 past VDDW through XA1's gate-drain charge, and VDDW (1.842 V there,
1.829 V a nanosecond later) has not settled from the step. XCA1, a 1.4 x 1.4 um MIM (about 5 fF) from A1
to VSS, takes the kick.

### Figures after the fix
`make powerup` on the tree of bba9fa2 (schematic, 12 minutes of wall time, 46 CPU-minutes for both
corners):

| Decks, corner | worst device | figure |
|---|---|---|
| supply, ff_hot_hi | xsspd.xsdn.xmbre (vgd) | 1.9626 V |
| supply, tt_cold_hi | xsspd.xpul.xt2p (vgs) | 1.9722 V |
| edge, ff_hot_hi | xsspd.xsdn.xmbre (vgd), every first rise | 1.9626 V |
| edge, tt_cold_hi | xsspd.xsdp.xmcas (vgd), first rise 2.0 ns | 1.9766 V |
| start, ff_hot_hi | xsspd.xsdp.xmbre (vgd) | 1.9652 V |
| start, tt_cold_hi | xref.xm6 (vgs) | 1.9728 V |
| phase, tt_cold_hi / ff_hot_hi | xref.xm1 (vgs) | 2.4078 / 2.3590 V |

The edge decks at tt_cold_hi other than the 2.0 ns rise read 1.9679-1.9722 V, at ff_hot_hi 1.9612-1.9626 V. sspd bench (signoff sim,
`--samples 0`, schematic) on the same tree, tt / ss / ff: t_ap 86.791 / 104.85 / 69.289 ps, K_ss x R 12.98
/ 11.62 / 12.00 mV/rad, junction 0.728 / 0.622 / 0.830 V, switch-on step 27.9 / 32.5 / 50.0 mV, static
error 0.85 / 5.51 / 2.99 ps, stress 1.894 / 1.811 / 1.975 V, Ron spread 7.8 / 18.4 / 5.7 %, plateaus
2.7 / 2.4 / 9.1 % (the whole run of aafb821 is under Runs on the merge).

### The phase decks: the reference buffer's input (not mended)
With the reference running through the step, the phase decks fail on ks_refbuf's XM1 by up to 0.43 V. G1,
the coupled input, starts at VSS, and XMPU brings it up to A1's level only once the supply is up. A fall
of the reference before it gets there takes G1 below VSS, about 0.5 V at worst (first rises 5.5-8.0 ns at
tt_cold_hi, that is falls 1.4-3.9 ns after the supply's start, read 2.005-2.408 V). With the reference
high through the step, G1 rests at the trip point with XMPU on, and REFCK toggles between reference edges:
in the deck of the 9.25 ns rise at tt_cold_hi REFCK crossed mid-supply falling at 2.56 ns and rising at
3.66 ns, with no reference edge between 1.09 and 5.17 ns, and the dummies' first track after that 1.1 ns
low found their plate unreset (1.9942 V on xsdp.xmzp2 at 3.76 ns). At ff_hot_hi the same deck reads 1.9933
V on xswp.xmzn at 5.52 ns, after the reference's fall at 5.17 ns; whether REFCK toggled there too was not
looked at. The cause is the buffer's input at power-up, which this change leaves alone; the row
powerup_phase_stress is on the pending list.

### Attempts
1. XCD4 to VDD alone: the dummies' stress gone (edge decks at ff_hot_hi 1.9620-1.9626 V), XA2N at 1.9861 V
   at tt_cold_hi (scratch runs of six edge decks a corner). Kept, with 2.
2. XCA1 on A1: edge decks at tt_cold_hi 1.9686-1.9766 V in the same scratch runs. Kept.

## What remains
- The row powerup_phase_stress (above): ks_refbuf's input with a reference that runs through the supply's
  step.
- The pulser's XA2N on the refbuf bench's deck (CK2 at VSS, SMP on that deck's 35 fF estimate; a copy of
  the bench that reads the pulser's devices) read 1.9853 V on the tree of 3be4add, before XCA1; that copy
  was not run on the cells with XCA1. The refbuf bench judges the buffer's devices alone.
- No leaker is in the cells. The figure of 1.962 V quoted for one before came from a 0.42/20 um nfet, a
  length at which the kit's NMOS model reads wrongly (design note on the amplitude loop's noise in lock).

## Runs on the merge
The whole CI run of aafb821 (these cells merged with ks_vco's lock amplifier; clean clone, empty HOME, the
machine to itself) ran every sign-off bench on them: SIGNOFF OPEN, spec 58 of 63, each open row on the
pending list, faults 3 of 3; no row that held before fails. Its sspd bench at tt / ss / ff: t_ap 86.79 /
104.83 / 69.26 ps, K_ss x R 12.99 / 11.50 / 12.00 mV/rad, junction 0.73 / 0.62 / 0.83 V, switch-on step
27.9 / 32.5 / 50.0 mV, static error 0.84 / 5.58 / 2.95 ps, stress 1.894 / 1.812 / 1.975 V, Ron spread
7.8 / 18.4 / 5.7 %; its model bench's static offset at the lock band's VTUNE ends 1.36 / 6.11 / 2.96 ps.

## Not run
The supply deck covers 200 ns, not the bias's whole start (a run to 5 us at 5 ps steps is about 40 CPU
minutes); the release of the start-up tail is checked on the bias testbench's deck alone. The crossings
were not run on these cells.
