# Divide-by-2: gate stress on the TSPC dynamic nodes

## Cause
The first TSPC divide-by-2 had its clock devices next to the dynamic nodes. At ff (1.89 V, -40 C)
the CK edges kicked the floating nodes past the rails and the evaluate device saw |Vgd| = 2.18 V.
Reordering the stacks and adding a keeper on N2 brought it to 2.05 V at ff, still over the 1.98 V
limit. The remaining case is the precharge device XM4 in evaluation. CK sits about 75 mV above VDD,
kicked there by the floating stack node A1 through XM1, while N2 has already evaluated low and is
pulled about 0.1 V below ground when N1 falls, through the gate-drain capacitance of XM5. A larger
MIM on N2 or CK, a smaller XM3 or a smaller XM4 each made the divider fail at 4.3 GHz at ss with
the 1 fF wire estimate.

## Fix
- The core runs from a clamped local supply about 0.1 V below VDD at ff (see the note on the
  divider supply).
- The clock restore inverter is 9/4.5 um with an lvt NMOS. It holds CK closer to the rail and
  gives back the speed that the lower supply costs.
- The self-biased input inverters are 5.2/2.6 um with 26 fF coupling capacitors to drive it.

The worst device is now XM4 at 1.959 V at ff in div_tb.sp. The worst figures of the cell are
1.871 V at tt and 1.771 V at ss.
