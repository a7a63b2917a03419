# SSPD sampler: recharge pmos drain junction forward at start-up

## Cause
The sspd bench's settle run starts from a DC point with the dummy samplers tracking. In DC nothing
charges the boost capacitor. The top plate sits where XMCH's drain junction (VDD to the boosted
n-well) balances the well's leakage, about 0.2 V below VDD, and the plate sits at the follower's
level, so the capacitor holds only 0.82 V (ff). At the dummies' first switch-off the plate reset
took the plate from 0.86 V to VSS in about 100 ps, and the top plate followed it down to 0.88 V.
XMCH could not refill it: RCG still held the top plate's old level and fell only after NCK4,
through the slow XMOFFR. XMCH's drain was forward biased by 1.006 V at ff (5.65 ns) and 0.856 V
at tt, and XMTOPR's drain (RCG) by 0.46 V. In steady state the capacitor is full and the top plate
stays near VDD.

## What was tried (sspd settle run at ff, XMCH drain junction)
- RCG pulled down with the plate (XMRB from RCG's cascode node to the plate, on NNCKB), XMCH 8 um,
  early reset weak, NCK4 rising slowly: 0.44 V. Two dips remained. In the first, the early reset
  moves the plate and the top plate together at the speed their stray capacitance allows
  (about 2 V/ns) before RCG is low enough to turn XMCH on. XMCH at 8 or 12 um made no difference
  (0.467, 0.464 V). In the second, XMBR comes on at NCK4 and pulls the plate at about 5 V/ns,
  faster than XMCH can refill the capacitor.
- XMBRE at 0.42/1 and NCK4 rising through a 0.42/0.3 pmos: 0.356 V, both dips equal.
- Adding a native keeper on the top plate: 0.266 V. With XMCH back at 4 um: 0.385 V.
- With the reset changes and XMRB's cascode at 1 um (no keeper, XMCH at 2 um), the gate held
  43 mV less after switch-on at tt and the ron deck read 438 ohm (425 ohm without them). Before
  switch-on NCK4 was 0.06 V short of VDD and the top plate 13 mV lower; XMRB stays on for two
  stages after CKB falls, while CK already lets the top plate feed RCG. Cascode back at 0.5 um:
  436 ohm with the keeper and XMCH at 8 um (438 ohm with the cascode at 1 um).
- A series device on CKB to open XMRB's path at CKB's fall: on the RCG side of XMRB it delayed the
  gate's fall at the sampling edge (CKB to gate fall at 0.9 V 2.2 ps later at ss). On the plate
  side, the node between the two floated at switch-on, fell to -0.27 V and took RCG below VSS
  (1.94 V on XMCH at tt). XMRB gated by CKB alone: 3.0 ps later at ss. None kept.

## Fix
RCG follows the plate down from NNCKB (XMRB 2 um, cascode XMCASR kept at 0.5 um). The early reset
is weak (XMBRE 0.42/1) and NCK4 rises slowly (XMCKP4 0.42/0.3), so the plate falls over about
1.5 ns and XMCH (8 um) refills the capacitor as it goes. A native keeper (XMKP, gate and drain at
VDD) holds the top plate near VDD in the DC start state and helps through the first reset.
Measured with the cell as delivered: 0.269 V at ff and 0.254 V at tt (settle runs); 0.26, 0.23 and
0.27 V at tt, ss and ff in sspd_bootsw_tb.sp, which starts with the tank already at full swing.
Cost: more stray capacitance on the top plate (keeper, wider XMCH, 3x4 um well), and NCK4 is about
0.06 V short of VDD at the next switch-on at tt. The ron deck reads 436 ohm (13.1 %) at tt, 704 ohm
(19.0 %) at ss and 297 ohm (8.8 %) at ff, against 423 (10.8 %), 675 (16.1 %) and 291 ohm (7.1 %)
before. CKB to gate fall moved by up to 1.0 ps and the pedestal by up to 1.7 mV.

Runs: copies of the sspd bench's 120 ns settle decks at tt and ff (whole run of ccea269) and of
benches/blocks/sspd_bootsw_tb.sp and sspd_ron_tb.sp at tt, ss and ff (schematic), made in a work folder
and not kept in the repository.

## The keeper taken out
The native keeper (XMKP, gate and drain at VDD) conducts with the top plate boosted above VDD: in the
sspd bench's on-resistance deck at ss (signoff sim, commit 3688daa) the on-resistance rose from 713 to
820 ohm along the 10 ns track (spread 25.1 % against the row's 25 %); without the keeper, 711 to 782
ohm (19.4 %). It was removed; the start-up junction it helped with stays under the junction row's
pending item, whose worst device is the switch's held side in any case.
