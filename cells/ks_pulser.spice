.subckt ks_pulser REFCK CK2 TRK SMP PUMP VDD VSS
* junction rule: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* LOCAL SUPPLY of the arming chain and the window logic, as in ks_div2
* Held 0.1 V below VDD at ff, so the 0.1-0.17 V edge kicks past the rail stay under 1.95 V.
* Not on the SMP or TRK chains: their delays would follow the clamp.
XRS VDD VDDW VSS sky130_fd_pr__res_high_po w=11.5 l=2.2 $ 100 ohm, 0.1 V drop at ff
XMC VDDW VG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ clamp, strong only at ff
XRC1 VDDW VG VSS sky130_fd_pr__res_high_po w=0.35 l=54.9 $ 50 kohm, VG at 0.49 VDDW
XRC2 VG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=52.7
XCS VDDW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, ripple

* SAMPLING EDGE, REFCK to SMP in two inverters
* Pelgrom: A_vt 7.7 mV.um (nfet) and 4.9 mV.um (pfet) from 40-device tt_mm runs. Each stage adds
* about td*1.3*sigma_vt/(VDD-Vt) plus sigma_vt/(2 slope) of its input: 0.39 ps sigma measured at tt (10 tt_mm seeds).
XS1P S1 REFCK VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ S1 rise untimed; small, less REFCK kick on S1
XS1N S1 REFCK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ sampling edge, sigma_vt 10 mV, 0.3 ps
XS2P SMP S1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ sampling edge into 42 fF, sigma_vt 3 mV
XS2N SMP S1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ track edge, not timed

* TRACK, REFCK to TRK in three inverters of its own
XT1P T1 REFCK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ T1 rise untimed; minimum, less REFCK kick on T1
XT1N T1 REFCK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT2P T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ fast rise, T3 gate is the load
XT2N T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3P TRK T2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ into 42 fF
XT3N TRK T2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ track-off edge, aligned to SMP

* ARM, SMP delayed so that the pump starts after the switch is open
XA1P A1 SMP VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on SMP
XA1N A1 SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA1 A1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 5 fF: SMP's rise kicks A1 past VDDW through XA1's gate-drain charge
XA2P A2 A1 VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2N A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3P ARMB A2 VDDW VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XA3N ARMB A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XA4P ARM ARMB VDDW VDDW sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharp ARM edge into eight gates
XA4N ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLOCK BUFFER, small load on CK2
* CK2 peaks at 1.63-1.69 V at ss, alternate cycles lower as ks_div16's input changes state. A light
* first stage with an lvt pull-down switches early in each rise; three stages restore the edges.
XC0P CR CK2 VDDW VDDW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF on CK2 with XC0N
XC0N CR CK2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold, full swing on 1.40 V peaks
XCRP CKR CR VDDW VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on CR
XCRN CKR CR VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XC1P CB CKR VDDW VDDW sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4/2 um kicked the flops to 1.973 V at ff
XC1N CB CKR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2P CKL CB VDDW VDDW sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ clocks the three flops
XC2N CKL CB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SYNCHRONISER F0, Q0 = ARM at the CKL rise, 0 while ARM is low
* ARM lands anywhere in the CK2 period; F0 has a whole period to resolve, so flop A never starts the window late.
XF0T1N ARM CB F0M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master, open while CKL is low, short setup
XF0T1P ARM CKL F0M VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0G1P1 F0MB F0M VDDW VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND, MB high while ARM is low
XF0G1P2 F0MB ARM VDDW VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0G1N1 F0MB ARM F0G1S VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ARM next to the output, so its fall leaves no floating node
XF0G1N2 F0G1S F0M VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0F1P F0F1K F0MB VDDW VDDW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master keeper, joined while CKL is high; no floating stack node
XF0F1N F0F1K F0MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF0F1TN F0F1K CKL F0M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF0F1TP F0F1K CB F0M VDDW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF0K F0F1K VSS sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 5 fF: F0MB's rise kicked the keeper's output below VSS, 1.985 V on XF0F1TN with CK2 still (tt, 1.89 V, -40 C)
XF0T2N F0MB CKL S0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, open while CKL is high
XF0T2P F0MB CB S0 VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XF0IP Q0 S0 VDDW VDDW sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF0IN Q0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF0F2P F0F2K Q0 VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper, joined while CKL is low
XF0F2N F0F2K Q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF0F2TN F0F2K CB S0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF0F2TP F0F2K CKL S0 VDDW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF0CL S0 ARM VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear, beats the keeper

* STATIC FLOP FA, QA = Q0 at the CKL rise, 0 while ARM is low
* Both latches regenerate, so an input at the clock edge resolves instead of resting mid-rail.
XFAT1N Q0 CB FAM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master, open while CKL is low, short setup
XFAT1P Q0 CKL FAM VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFAG1P1 FAMB FAM VDDW VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND, MB high while ARM is low
XFAG1P2 FAMB ARM VDDW VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFAG1N1 FAMB ARM FAG1S VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ARM next to the output, so its fall leaves no floating node
XFAG1N2 FAG1S FAM VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFAF1P FAF1K FAMB VDDW VDDW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master keeper, joined while CKL is high; no floating stack node
XFAF1N FAF1K FAMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFAF1TN FAF1K CKL FAM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAF1TP FAF1K CB FAM VDDW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAT2N FAMB CKL SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, open while CKL is high
XFAT2P FAMB CB SA VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFAIP QA SA VDDW VDDW sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFAIN QA SA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFAF2P FAF2K QA VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper, joined while CKL is low
XFAF2N FAF2K QA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAF2TN FAF2K CB SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFAF2TP FAF2K CKL SA VDDW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFACL SA ARM VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear, beats the keeper

XQ1P NQA QA VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flop B's input, not timed
XQ1N NQA QA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STATIC FLOP FB, NQB = D at the CKL rise, no clear: QA low holds PUMP low
* Its nodes change only on a clock edge, so the clear cannot race the window's end into a glitch.
XFBT1N NQA CB FBM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master, open while CKL is low
XFBT1P NQA CKL FBM VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFBG1P FBMB FBM VDDW VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFBG1N FBMB FBM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XFBF1P FBF1K FBMB VDDW VDDW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master keeper, joined while CKL is high; no floating stack node
XFBF1N FBF1K FBMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFBF1TN FBF1K CKL FBM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBF1TP FBF1K CB FBM VDDW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBT2N FBMB CKL SB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave, open while CKL is high
XFBT2P FBMB CB SB VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFBIP NQB SB VDDW VDDW sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFBIN NQB SB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFBF2P FBF2K NQB VDDW VDDW sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave keeper, joined while CKL is low
XFBF2N FBF2K NQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBF2TN FBF2K CB SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFBF2TP FBF2K CKL SB VDDW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Flop B stores not QA, so NQB falls one inverter after its slave, as QA rises after flop A's;
* XFBIN is wider than XFAIN; NQB still falls about 11 ps sooner than QA rises, which the output
* gate's wide stack makes up.

* PUMP = QA and not QB
XNP1 PB QA VDDW VDDW sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNP2 PB NQB VDDW VDDW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNN1 PB NQB NM VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ window end next to the output; 1 um left PUMP 10-22 ps short
XNN2 NM QA VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XPP PUMP PB VDDW VDDW sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ and2 input and 5 fF; loads PB against the QA kick
XPN PUMP PB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends ks_pulser
