# Pulser: the restored clock's stress at ff

## What failed
c5_ff.sp (first stage on VDD, CB inverter 4/2 um): worst pulser device 1.978 V (XCRN, XCRP) at ff,
against 1.968 V before (REFCK itself). With the first stage on VDDW (c6_ff.sp) XCRN fell to
1.88 V but the flops' output inverters rose to 1.973 V (XFAIN, XFAIP) and 1.970 V (XF0IN), against
1.926 V in the old cell.

## Cause
The first stage on VDD put CR at 1.89 V plus its kick while CKR, on VDDW, was kicked below ground.
The CB inverter at 4/2 um, driven by a sharp CKR, gave CB edges fast enough to kick the flops'
slave nodes SA and S0 past the rails through the transmission gates.

## Fix
First stage on VDDW and the CB inverter back to 2/1 um (cell7): worst device at ff 1.968 V, still
REFCK on XS1N and XT1N (open in ks_refbuf); XFAIP 1.932 V, XF0IN 1.928 V, XCRN 1.877 V; window
unchanged (1.989-2.027 VCO periods at ff).

Runs: the decks named here (b0_*, c*_*, p*_*, n7_*, mmf7_*) are corner and mismatch variants of
benches/blocks/sspd_pulser_tb.sp (schematic), made in a work folder and not kept in the repository.
