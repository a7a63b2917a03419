# Charge pump: a node named GND was ground

The first ks_cp netlist named the down-dummy switch gate `GND`. ngspice treats `gnd` as the
ground node, so that gate was tied to 0 V, the dummy switch never closed and the dummy node ran
to the supply with both pump sources starved (314 uA drawn instead of 565 uA at idle).

We renamed the four switch gates (`GUPSW`, `GUPDUM`, `GDNSW`, `GDNDUM`). No node in our cells may
be called `gnd`, whatever its case.
