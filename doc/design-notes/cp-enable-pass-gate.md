# Charge pump: slow enable at the cold corner

FLLEN connects the source gate line to its PMOS diode through a pass switch. The first netlist used
a PMOS pass alone, but the diode sits near 0.7 V, so at ff and -40 C the pass had less than a
threshold of drive. The source gate was still 0.23 V short of the diode 250 ns after FLLEN rose,
and the pump delivered half its current.

A transmission gate now carries that line. The up current reaches 90 % of its final value 280 ns
after FLLEN rises at ff (the 25 uA diode has to pull 10 pF of gate down), which is well inside the
FLL's 4 us budget.

Later: the pass is 2 + 1 um, so that the gate line spills into the diode slowly (note on the buffer
tails at FLLEN's rise); the gate line then settles 404 ns after FLLEN rises at ff, against 385 ns.
