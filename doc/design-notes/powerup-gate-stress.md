# Power-up: gate stress before the bias is up, and at the VCO's first swing

## What failed
The powerup bench (`benches/powerup.py`, `make powerup`, schematic) runs the VCO's deck with every tank
load as placed at ff, 1.89 V, 125 C (ff_hot_hi) and tt, 1.89 V, -40 C (tt_cold_hi), in two decks:
- supply: the supply steps from 0 to VDD in 2 ns with the 1 V p-p reference running through the step,
  200 ns, ks_bias not yet started;
- start: the bias on, the amplitude loop's tail gate at VDD as the supply's rise leaves it, a 10 uA kick,
  300 ns, in the band where the logic locks on the committed model (band 11 at ff, band 7 at tt).

On the cells before this change (signoff sim of the bench, run beside a whole CI run):

| Deck, corner | worst device | figure |
|---|---|---|
| supply, ff_hot_hi | xref.xm1 (vgs), then the samplers' xmsw (vgd) | 2.256 V; 2.111 V |
| supply, tt_cold_hi | xref.xm1 (vgs), then the pulser's xf0f1tn (vgd) | 2.281 V; 1.985 V |
| start, ff_hot_hi | xsspd.xsdp.xmoffr (vgd), 6.6 ns | 2.054 V (tank peak 1.367 V) |
| start, tt_cold_hi | xvco.xmvn (vgb), at the overshoot | 1.989 V (tank peak 1.382 V) |

## Causes and fixes
- Samplers: until ks_bias has started (2.6-3.2 us after a 2 ns supply step in the bias testbench), each
  sampler's native follower has no tail, its source and the boost plate sit above IN, and the boosted
  gate reaches VDD above that. Each ks_bootsw now has a start-up tail (XMTS, 2/1 um, gate at VDD) that
  stands in for XMT until XMT's own mirror has discharged a 1 pF node that the supply's rise charged.
  The mirror is 0.42 uA, so the start-up tail lets go once the bias is at 99 % of its current, 1.0-1.4 us
  after it passes 90 % (the bias testbench's deck with this chain, 2 ns step, tt, ss, ff); a 10 us supply
  ramp keeps it on until 9.8-10.3 us.
- Reference buffer: the input's self-bias (150 kOhm into 650 fF) takes about 100 ns to bring G1 from
  VSS to the trip point, while the running reference swings G1 0.47 V below that. A 1 pF capacitor and
  100 kOhm hold PU high for about 100 ns after a supply step, and XMPU ties G1 to A1 meanwhile.
- Pulser: with CK2 still, F0MB's rise kicked the master keeper's output below VSS (1.985 V on XF0F1TN at
  tt_cold_hi); a 5 fF MIM on that node.
- VCO: the tail gate starts at VDD and the OTA took it down at its full 60 uA, faster than the
  detector and the OTA can pull it back, so the tank overshot. A soft start (1 pF node charged by the
  supply's rise, discharged at 5 mV/ns by a copy of the loop's 5 uA bias, and a native follower that
  keeps the tail gate within about 0.2 V of it) brings the tail on at a pace the loop follows.

After the change (same bench):

| Deck, corner | worst device | figure |
|---|---|---|
| supply, ff_hot_hi | xsspd.xsdn.xmbre (vgd) | 1.963 V |
| supply, tt_cold_hi | xsspd.xpul.xs1n (vgs), REFCK's overshoot | 1.981 V (no row at this corner) |
| start, ff_hot_hi | xsspd.xsdp.xmoffr (vgd), 6.6 ns | 2.053 V (tank peak 1.061 V) |
| start, tt_cold_hi | xsspd.xpul.xs1n (vgs), REFCK's overshoot | 1.980 V (1.98011; tank peak 0.956 V) |

## What remains
- start at ff_hot_hi: the worst device is a dummy sampler's recharge pull-down (XMOFFR, gate NCK4 at
  VSS) at the first reference edges from the deck's operating point, 6.6 ns in, before the tank has
  grown; the VCO's overshoot is gone. At rest, with REFCK still, nothing holds the cascode node RCGC
  low: it sits at 1.58 V, and the first boost lifts it to 2.05 V. That is also the state when a
  reference starts while the PLL is powered. A weak leaker from RCGC to VSS (NMOS 0.42/20 um, gate at
  VDD) left RCGC at 1.10 V at rest and the samplers' worst device at 1.962 V over the start deck's
  first 15 ns at ff_hot_hi (a hand run of that deck with the leaker added). The kit's NMOS model reads
  wrongly at 20 um of length (2.2 mA at ss, 125 C and 1 V, design note on the amplitude loop's noise in
  lock), so that figure is not a result; a leaker of shorter devices in series is the next attempt. It
  is not in the cells: it draws on RCG while the switch tracks, and its effect on the running samplers
  needs the sspd bench.
- REFCK at tt, 1.89 V, -40 C peaks at 1.980 V in steady toggling (the same deck without XMPU: 1.9800 V at
  36.9 ns), so the start row reads 0.1 mV over at tt_cold_hi. The pulser's input kicks REFCK; damping it
  moves t_ap and was not tried.

## Not run
The figures above were run with VTUNE and VCTRL at 0.39 VDD and the corner models of d591efd (band 7 at
tt), which were taken back (design note on the bandwidth at the lock ends); the bench now sets them at
VDD/3 and takes the band of the present models (band 6 at tt). It has not been run again since.
The supply deck covers 200 ns, not the bias's whole start (a run to 5 us at 5 ps steps is about 40 CPU
minutes); the release of the start-up tail is checked on the bias testbench's deck alone. The sign-off
benches on the changed cells are those of the whole CI run of this change.
