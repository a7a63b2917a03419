# PFD: the net-error gates glitched during reset

The first written-out error gate was EUB = NAND(QU, BD). In reset both B nodes rise together and
BD reaches the gate one inverter before QU falls, so EUB dipped low for about 60 ps at the end of
every cycle. The C-element saw a live error while the delayed copy was still low, and the up
output stayed high 120 ps too long; the same dip on the other side could set the down output
while an up pulse ran.

Each error gate now takes the other flop through one more inverter (EUB = NAND(QU, QDB)), so the
own output has fallen before the complement rises. The C-element resets on the delayed copy alone,
which keeps the end of the output pulse independent of the error gate.
