.subckt ks_pulser REFCK SAMP PUMP VDD VSS
* A delay stage is a kit inverter slowed by a MIM, then a kit inverter to square the edge.

* INPUT
XIN REFCK VSS VSS VDD VDD REFB sky130_fd_sc_hd__inv_2
XINB REFB VSS VSS VDD VDD REFD sky130_fd_sc_hd__inv_1
XCREFB REFB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ kit overshoot at ff

* TRACK LENGTH, about 0.5 ns
XT1 REFD VSS VSS VDD VDD T1 sky130_fd_sc_hd__inv_1
XCT1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 $ track length
XT2 T1 VSS VSS VDD VDD T2 sky130_fd_sc_hd__inv_1
XT3 T2 VSS VSS VDD VDD T3 sky130_fd_sc_hd__inv_1
XCT3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 $ track length
XT4 T3 VSS VSS VDD VDD TEND sky130_fd_sc_hd__inv_1

* SAMP = REFCK and not TEND, falling at the sampling instant
XSN REFB TEND VSS VSS VDD VDD SAMPI sky130_fd_sc_hd__nor2_1
XSB SAMPI VSS VSS VDD VDD SAMPB sky130_fd_sc_hd__inv_2
XSO SAMPB VSS VSS VDD VDD SAMP sky130_fd_sc_hd__inv_4

* GAP, about 0.15 ns
* The pump's first edge kicks the held nodes, so the window opens only once the switch is open.
XG1 TEND VSS VSS VDD VDD G1 sky130_fd_sc_hd__inv_1
XCG1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ gap after the switch opens
XG2 G1 VSS VSS VDD VDD PSTART sky130_fd_sc_hd__inv_1

* PUMP WINDOW, about 0.4 ns
XW1 PSTART VSS VSS VDD VDD W1 sky130_fd_sc_hd__inv_1
XCW1 W1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47 $ window length, about 0.4 ns at tt
XW2 W1 VSS VSS VDD VDD W2 sky130_fd_sc_hd__inv_1
XW3 W2 VSS VSS VDD VDD W3 sky130_fd_sc_hd__inv_1
XCW3 W3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47 $ window length, about 0.4 ns at tt
XW4 W3 VSS VSS VDD VDD PEND sky130_fd_sc_hd__inv_1
XCPE PEND VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ slows the edge into XPN

* PUMP = PSTART and not PEND
* PWIN is held high only by the NOR's series pull-ups, and fast input edges kicked it to 2.05 V
* at ff. Both inputs are slowed, PEND sits on the rail-side pull-up, and PWINB carries a MIM.
XPB PSTART VSS VSS VDD VDD PSTARTB sky130_fd_sc_hd__inv_1
XCPB PSTARTB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ slows the edge into XPN
XPN PEND PSTARTB VSS VSS VDD VDD PWIN sky130_fd_sc_hd__nor2_1 $ PEND on the rail side
XPO PWIN VSS VSS VDD VDD PWINB sky130_fd_sc_hd__inv_1
XCPO PWINB VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ kick absorber
XPO2 PWINB VSS VSS VDD VDD PUMP sky130_fd_sc_hd__inv_2
.ends ks_pulser
