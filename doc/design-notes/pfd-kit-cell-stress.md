# PFD: standard-cell inner nodes exceeded the gate-stress limit

The first ks_pfd was built from sky130_fd_sc_hd cells (dfrtp_1, clkbuf_1, mux2_1, nand2, and2b).
Their netlists carry no junction areas, so the nodes inside a cell have almost no capacitance of
their own. At ff, 1.89 V, -40 C, the fast clock and chain edges coupled through Cgd and pushed
those nodes to 2.33 V and -0.44 V, giving |Vgd| = 2.06 V against 1.98 V. The cell count was also
the problem for the loop bench: 320 MOS for one PFD.

We replaced every kit cell by written-out transistors with junction areas (84 MOS). The flops are
edge-set dynamic stages with D tied high, the dead zone is a shared two-tap line with a
C-element on each side, and the 18-stage clkbuf chains became four MIM-loaded inverters. The
written-out version reaches 1.96 V at tt and 2.05 V at ff in a 90 ns run of PFD and pump that
sweeps the error through both zones and toggles FLLEN. The ff figure is set by the kick on a
C-element node (see the note on kicks on floating dynamic nodes).
