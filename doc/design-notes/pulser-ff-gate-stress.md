# Pulser: gate stress at ff

## What failed
The pulser deck (benches/blocks/sspd_pulser_tb.sp) at ff (1.89 V, -40 C) read 2.061 V for the worst
device, 44 of 65 devices over 1.98 V; tt 1.971 V, ss 1.878 V. The worst were in the pump flops and
the arming chain (XFAF1TN 2.061, XFAG1P1 2.057, XFAIN 2.054 V), then the track path's XT2N
(1.995 V), the clock buffer's XC2N (1.993 V) and the sampling edge's XS2N (1.982 V).

## Cause
At -40 C the devices are fast and VDD is 1.89 V, so 90 mV past a rail is the whole margin. Fast
edges kick nodes 0.07-0.17 V past the rails through gate-drain capacitance: CB's rise lifts CKL,
ARM's edges lift flop A's SA and MB, SMP's edge lifts A1, and REFCK's edges kick S1 and T1 (up on
its rise, down to -0.06 V on its fall) while the inverter holding them is turning off.

## Fix
- Local supply VDDW (res_high_po and NMOS clamp, as in ks_div2) for the arming chain, the clock
  buffer, the three flops and the output gate; pfet wells on VDDW too. VDDW reads 1.79 V at ff and
  1.74 V at tt. The SMP and TRK chains stay on VDD.
- XS1P 4 to 1.2 um and XT1P 2 to 0.42 um: they drive the untimed edges, and their gate-drain
  capacitance kicked S1 and T1 on REFCK's rise.
- A synchroniser flop F0 ahead of flop A (see below).

## Window lost to a late ARM
With the flops on VDDW, one phase of the 16-phase sweep put ARM at flop A's capture edge: flop A
resolved late and the window was 10.9 % short at ff (9.3 % at tt). Flop A's start is the only
capture that can meet a changing input. F0 now captures ARM, and flop A captures F0's output a
period later, when it is settled: the window is flat over all phases (-2.7 % ff, -4.4 % tt,
+0.4 % ss). PUMP comes one CK2 period later and still ends 2.0 ns before REFCK falls at ss.

## Tried, not kept (ff, one phase unless stated)
- ARM at the rail in flop A's NAND stack, and ARM driver 1/0.5 um: the full sweep read 2.15 V on
  XFAG1N2 at ff and a window 7.8 % short; reverted.
- 40 fF MIM on REFCK: REFCK's peak 1.968 to 1.962 V only.
- res_high_po in series with REFCK into XS1 and XT1: 2 kohm took REFCK's peak at the gates to
  1.943 V but added 19 ps to the SMP delay; 1 kohm gave 1.958 V and +9 ps. Not kept.
- MIMs on S1 (2 x 2 um) and T1 (1 x 1 um) against REFCK's falling kick: every device not gated by
  REFCK under 1.948 V at ff, but SMP delay sigma 0.54 ps (10 seeds) with the S1 MIM, and without
  it TRK fell 50.9 ps after SMP at ss with the T1 MIM. Both removed.
- Earlier (before this work): MIMs on CKL, MB and SA; 2.06-2.07 V and a short window.

## Runs (in /work/runs/pulserstress/, 16 phases, 166 ns; stress after the first reference period)
tt: the repo deck itself; ss and ff: the same deck on /work/runs/corners/ss.spice and ff.spice.
| | tt | ss | ff |
|---|---|---|---|
| worst device, V | 1.903 (XFAG1P1) | 1.832 | 1.968 (XS1N, XT1N: REFCK itself) |
| worst device not gated by REFCK, V | 1.903 | 1.832 | 1.954 (XT2P) |
| REFCK to SMP, ps (before) | 56.8 (59.1) | 72.9 (76.2) | 44.4 (46.1) |
| TRK fall after SMP rise, ps | 30.4 | 40.5 | 22.5 |
| PUMP width vs 2/f_vco, % | -4.4 | +0.4 to +0.5 | -2.7 |
| PUMP end to REFCK fall, ns | 2.16 | 1.98 | 2.25 |
| PUMP peak / low, V | 1.844 / -0.051 | 1.739 / -0.040 | 1.888 / -0.053 |

SMP delay mismatch at tt_mm, 10 seeds of a 41 ns run: sigma 0.39 ps.

## Still open
- REFCK itself peaks at 1.959 V at ff on the refbuf bench's loads (hand deck; 1.968 V before ks_refbuf's
  XM8 became an lvt nfet, design note on the gate stress at power-up). XS1N and XT1N read it as Vgs and
  XS1P and XT1P as Vgd; 1.98 V is met, 1.95 V is not.
- At ff XT2P 1.954, XT3P 1.953, XS2P 1.951 and XT2N 1.950 V: S1, T1 and T2 undershoot to
  -0.06 V on REFCK's fall. Under the 1.98 V rule, 4 mV over the 1.95 V aim.
