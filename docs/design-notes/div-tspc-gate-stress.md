# Divide-by-2: gate stress on the TSPC dynamic nodes

## Cause
The first TSPC divide-by-2 had its clock devices next to the dynamic nodes. At ff (1.89 V, -40 C)
the CK edges kicked the floating nodes past the rails: N1 fell to -0.2 V while N2 rose to 2.05 V,
so the evaluate device saw |Vgd| = 2.18 V against the 1.98 V limit. The clock restore inverter
and the output inverters added about 0.12 V of Miller overshoot of their own.

## Fix
- Stage 1 and stage 3 stacks were reordered so the CK device sits on the rail side and the data
  device drives the dynamic node.
- A weak PMOS keeper (gate OUT3) bleeds the CK kick off N2 during evaluation.
- N2 carries the smallest MIM (about 2 fF). MIM loads on N1 and OUT3 as well cost too much speed
  at ss and were removed.

The bare schematic now reaches 2.07 V at ff and 4.3 GHz (x2.xm4, CK against N2), down from 2.18 V.
It is 1.94 V at tt and 3.92 GHz (1.975 V at 3.6 GHz) and 1.83 V at ss. It is still over the limit
at ff, and 1 fF of estimated wire load on every node only brings it to 2.05 V. The kit's own
flip-flops on the same bench reach 2.06 V at ff (the dfrtp_1 clocked by DIVCK), so full-swing logic
in bare schematics does not meet the limit at ff.
