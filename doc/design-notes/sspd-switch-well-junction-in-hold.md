# SSPD sampler: the switch's held side forward biased to its well in the hold (open)

## Cause
XMSW's p-well is tied to IN, so the hold node OUT (the switch's n+ source) faces a well that keeps
following the tank through the hold. The held value sits near 0.4-0.5 V: the sample is taken near
IN's crossing, the pedestal adds -0.09 to -0.12 V, and the bias and the switch-on kick lower the
held common mode further. IN's peaks reach 1.24-1.36 V, so the OUT junction is forward biased at
every peak of the hold, in steady state and not only at start-up: up to 0.86 V (ff) and 0.77 V (tt)
in the sspd settle runs with the former cell (xsspd.*.xmsw:s, 30-112 ns), 0.77 V and 0.74 V with
the delivered one. The junction conducts: in the ff run (former cell) HP rose from 0.379 to 0.433 V
over one peak of IN (66.80-66.88 ns), and DN from 0.420 to 0.509 V (30.25-30.38 ns).
sspd_bootsw_tb.sp reads 0.38-0.57 V (xdum.xmsw:s, tt, ss, ff) with its smaller input swing.
It is the junction row's remaining failure once XMCH's start-up junction is mended (0.27 V at ff).

## Fix (not done)
The well has to leave IN in the hold: switched to VSS, or to the lower of IN and OUT, after the
sample. Its step couples onto the held node through the OUT junction (about 0.6 fF against the
15 fF hold), a signal-dependent shift of tens of mV, so the switch must come after the pump has
read the held pair, or be matched in both held nodes. The turn-off timing and the pedestal need
rechecking after it. A lower held common mode (the kick note) raises the bias further.

Runs: copies of the sspd bench's 120 ns settle decks at tt and ff (whole run of ccea269) and of
benches/blocks/sspd_bootsw_tb.sp and sspd_ron_tb.sp at tt, ss and ff (schematic), made in a work folder
and not kept in the repository.
