# SSPD sampler: the top switch's gate lifted past VDD at the track's start (ff)

## What was seen
stress_vco at ff read 1.9815 V on a main sampler's top switch (xsspd.xswn.xmtop, gate to drain) in the
vco bench's band-change run (14.6 ns); the loop, sspd and model benches read 1.9797, 1.9786 and
1.9794 V on the same device at ff (whole run of 8a156bd). Four attempts before this one are in
signoff/pending's history and in the note on edge kicks at ff.

## Cause
Read from the band-change run at ff (whole run of 8a156bd), at the track's start: CKB falls and the
boosted gate GATE floats until the top switch closes, so XMOFF's gate overlap takes it to -54 mV
before NCKB's rise through XMOFFD cancels it. At that instant ZG, the top switch's gate, stood at
1.928 V, 38 mV over VDD. ZG is parked by two pmos, XMZP1 (gate CK) and XMZP2 (gate NCKB), both on
with no voltage across them. CK and NCKB rise together at the track's start, and each parker's
channel charge (about 1.7 fC for 1 um at l=0.15, half of it into ZG) lifts ZG before XMK1 pulls it
down.

## Fix
XMZP2 at 0.42 um. NCKB falls about 30 ps after the sampling edge, so this parker is not what holds
ZG at the sample; XMZP1 stays at 1 um.

## What was tried (copies of the vco bench's band-change deck cut at 20 ns and lock-band deck, ff)
| Change | band change | lock band | gate's fall at the sample, tt/ss/ff | held value, tt/ss/ff |
|---|---|---|---|---|
| none | 1.9815 V | 1.9782 V | - | - |
| XMZP1 and XMZP2 at 0.42 um | 1.963 V | 1.966 V | -0.04/+0.59/-0.18 ps | -4.4/-3.4/-3.7 mV |
| XMZP1 removed | 1.963 V | 1.966 V | -0.18/+0.80/-0.38 ps | -8.3/-6.8/-6.8 mV |
| XMZP1 alone at 0.42 um | 1.970 V | 1.968 V | -0.10/+0.53/-0.22 ps | -5.0/-4.1/-4.0 mV |
| XMOFFD at 6 um | 1.965 V | - | +1.72/+2.55/+1.14 ps | +9.9/+10.2/+6.2 mV |
| XMZP2 alone at 0.42 um (kept) | 1.975 V | 1.972 V | +0.05/+0.05/+0.04 ps | +0.2/+0.3/+0.1 mV |

The gate's fall is CKB at 0.9 V to GATE at 1.35 V, and the held value is OUT 0.2 ns into the
hold, both in sspd_bootsw_tb.sp at tt, ss and ff through the corner headers. Both parkers at 0.42 um
was run through the benches and not kept: the sspd bench at tt (signoff sim, no samples) read t_ap
0.67 ps earlier than the samples' table and a switch-on step of 33.3 mV against 31.1; the model bench
at ff read K_ss 2 % higher and a bandwidth of 5.02 MHz at band 9, 125 MHz, against the 5 MHz row
(4.91 MHz before). That run's noise deck at rest also lost its operating point (source stepping
failed at the fifth .noise); with the cell kept here it converges as before.

## Runs
Figures above from the diagnostic copies named; the benches' figures on the kept cell are the
sign-off rows stress_vco, stress_sspd, stress_loop and stress_blocks (whole run).
