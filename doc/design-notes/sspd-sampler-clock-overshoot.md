# SSPD sampler: local clock overshoot past the gate limit at ff

## Cause
At ff (1.89 V) a fast rising input lifts a small inverter's output 0.07-0.12 V past VDD through
its gate-drain charge. In ks_bootsw that happened on each stage of the local CKB chain (NCKB,
NNCKB, NCK3, NCK4) and on ZG, where CK's and NCKB's rise couple through XMK1, XMZP1 and XMZP2. The
devices on those nodes have the plate or the gate on their other side, and those dip 0.03-0.15 V
below VSS. The gate node dips when CKB's fall couples through XMOFF while the gate floats before the
top switch closes. In sspd_bootsw_tb.sp at ff this gave 2.00-2.08 V, on XMBR, XMK1, the plate switch,
XMCKN3, XMCKN4, XMCAS and XMTOP, the worst with CK and CKB 50 ps apart.

## Fix
- A damping MIM on each chain node and on ZG (1.5 x 1.5 to 4 x 4 um), with small stages (1/2 um)
  driving the nodes that overshot.
- XMOFFD, a 4 um nmos with drain and source on GATEC and its gate on NCKB, cancels CKB's kick on
  the floating gate.
- Wider reset XMBR (6 um), so the gate's first charge no longer drags the plate below VSS.
- NCK3 also carries the plate's swing through XMP's channel. With IN at 0.49-1.38 V, XMCKN4's gate
  reached 1.984 V, so XCD3 is 3 x 3 um.

Worst device in sspd_bootsw_tb.sp at ff is now 1.968 V (XMCKN2, on NCKB). It is 1.970 V with CK
50 ps before or after CKB, and 1.970 V with a forced held difference of 0.8 V. With the source at
0.74 V, so that IN swings 0.45-1.43 V, it is 1.969-1.970 V. That meets 1.98 V but
not the 1.90 V aim. The damping delays the plate lift to 200-300 ps after the edge (see the
switch-on step note).
