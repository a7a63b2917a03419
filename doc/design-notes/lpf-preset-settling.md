# Loop filter: preset settling at the slow corner

With a 2 x 2.7 kOhm divider and 8/16 um transmission gates, C1 (75 pF, high at ss) took 1.12 us to
settle within 1 mV of the divider voltage at ss, 1.71 V, 125 C with high resistance, against the
1 us preset budget.

We lowered the divider to 2 x 2.0 kOhm and doubled the C1 gate. It now settles in 0.92 us at ss and
0.47 us at ff. The divider draws 340-540 uA, but only while PRESET is high.
