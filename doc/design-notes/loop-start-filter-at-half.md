# Loop start at ff: the filter started at half its preset voltage

## What failed
The closed loop at ff never acquired. From the first reference cycle its phase error stepped by about
+60 ps a cycle (-75.6, -15.2, +45.6 ps, then it wrapped) and the wide-zone PFD pumped every cycle.
The lean open-loop run had found 3.920 GHz in band 9 at VTUNE 0.524 V, while the closed run ran
about 29 MHz slower from its start.

## Cause
The closed deck's operating point does not converge directly at ff. ngspice falls back to gmin
stepping, which fails, and then to source stepping. With the SPARSE solver the source-stepped
operating point does not hold the `.ic` values. VCTRL, the C1 node and VTUNE all started at
0.2625 V instead of 0.5238 V, almost exactly half. VTUNE sat at 0.26-0.28 V over the first cycles,
and the VCO ran at 3.892 GHz instead of 3.920 GHz. The lean deck, without the PFD and its pump,
solved its operating point differently and kept the preset, so it did not show the fault. Neither
the pumps nor the PFD's start state played a part, because the error was already there at the first
reference edge, before the FLL pump was enabled.

The same ff deck, cut to 70 ns, shows it directly. With SPARSE the filter starts at 0.2625 V and the
phase errors at the first three edges are -75.6, -15.2 and +45.6 ps, as in the review. With
`.option klu` the operating point also takes source stepping, but the filter starts at 0.5238 V and
the errors are +49.6, +50.7 and +51.3 ps.

## Fix
KLU alone does not fix it. With the PFD cleared by RST and FLLEN high from the start, the ff check
deck again needed source stepping under KLU, and its filter started at 0.0755 V. The loop bench
therefore no longer uses `.ic` on the filter. A behavioural current `i = time > 0 ? 0 : v(node) - level` on each filter
node (VCTRL, the C1 node and VTUNE) holds it at its level while the operating point is solved, and
it lets go at the first time step. Source stepping does not scale it. On the same ff deck, whose
operating point now needs source stepping and then ngspice's transient operating point, the three
nodes start within 0.1 uV of 0.52375 V.

Each run also reads the three nodes at the first time point and fails when any of them is more
than 1 mV from its level, so a start that is not honoured cannot pass unseen. The PFD is cleared by
RST with the dividers, so its start state no longer depends on the order of the first edges either.

## Runs
- `signoff sim signoff/kettle.toml loop --corner ff` on commit 3e6a3f6 with KLU. The preset error
  was 49.6 ps, the residual 2.2 ps, and the PFD gave 0 pulses in the last 20 cycles. This was the
  whole 0.6 us transistor run, which took 1457 s.
- The 70 ns cut of that run's deck with SPARSE and then with KLU, as quoted above. They took 194 s
  and 197 s of wall time beside six other simulations.
- The loop bench's check run at ff on commit 68612d7 stopped with "v(xpll.vctrl) starts at
  0.0755 V". A 2 ns cut of the same deck with the holds in place of `.ic` started at 0.52375 V.
