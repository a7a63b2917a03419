.subckt ks_pulser REFCK SAMP PUMP VDD VSS
* Each delay stage is a kit inverter slowed by a MIM load, then a kit inverter to square the edge.
* The delays track the inverters over corners, about -25/+35 % at ff/ss.

* INPUT
XIN REFCK VSS VSS VDD VDD REFB sky130_fd_sc_hd__inv_2
XINB REFB VSS VSS VDD VDD REFD sky130_fd_sc_hd__inv_1
XCREFB REFB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ holds the kit overshoot at ff below 1.98 V

* TRACK LENGTH, about 0.45 ns
* The switch-on at the start of the track takes charge from each input in proportion to its own
* voltage, so the static phase error follows the tank's phase at switch-on. The track is trimmed
* so that it is near zero at tt on the real tank (-19.5 ps at 0.47 ns, -2.4 ps here)
XT1 REFD VSS VSS VDD VDD T1 sky130_fd_sc_hd__inv_1
XCT1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 $ slows XT1, sets the track length
XT2 T1 VSS VSS VDD VDD T2 sky130_fd_sc_hd__inv_1
XT3 T2 VSS VSS VDD VDD T3 sky130_fd_sc_hd__inv_1
XCT3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 $ slows XT3, sets the track length
XT4 T3 VSS VSS VDD VDD TEND sky130_fd_sc_hd__inv_1

* SAMP = REFCK and not TEND; its falling edge is the sampling instant
XSN REFB TEND VSS VSS VDD VDD SAMPI sky130_fd_sc_hd__nor2_1
XSB SAMPI VSS VSS VDD VDD SAMPB sky130_fd_sc_hd__inv_2
XSO SAMPB VSS VSS VDD VDD SAMP sky130_fd_sc_hd__inv_4

* GAP, about 0.1 ns
XG1 TEND VSS VSS VDD VDD G1 sky130_fd_sc_hd__inv_1
XG2 G1 VSS VSS VDD VDD PSTART sky130_fd_sc_hd__inv_1

* PUMP WINDOW, about 0.4 ns
XW1 PSTART VSS VSS VDD VDD W1 sky130_fd_sc_hd__inv_1
XCW1 W1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 $ slows XW1
XW2 W1 VSS VSS VDD VDD W2 sky130_fd_sc_hd__inv_1
XW3 W2 VSS VSS VDD VDD W3 sky130_fd_sc_hd__inv_1
XCW3 W3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 $ slows XW3
XW4 W3 VSS VSS VDD VDD PEND sky130_fd_sc_hd__inv_1

* PUMP = PSTART and not PEND
XPB PSTART VSS VSS VDD VDD PSTARTB sky130_fd_sc_hd__inv_1
XPN PSTARTB PEND VSS VSS VDD VDD PWIN sky130_fd_sc_hd__nor2_1
XPO PWIN VSS VSS VDD VDD PWINB sky130_fd_sc_hd__inv_1
XPO2 PWINB VSS VSS VDD VDD PUMP sky130_fd_sc_hd__inv_2
.ends ks_pulser
