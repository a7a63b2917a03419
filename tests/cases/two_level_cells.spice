.subckt ks_inner IN OUT BOOT VDD VSS
* inverter
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pull-down
XM2 OUT IN VDD VDD
+ sky130_fd_pr__pfet_01v8_hvt
* comment inside a continued line
+ W = 2 L = 0.15 ; pull-up
* bulk tied to own source
XM4 OUT BOOT TAIL TAIL sky130_fd_pr__nfet_01v8 w=1 l=0.15
XR1 TAIL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
R2 tail 0 100k
.ends ks_inner

.SUBCKT KS_OUTER A Y BOOT VDD VSS params: wn=1
Xa A MID BOOT VDD VSS ks_inner
XB MID Y BOOT VDD VSS KS_INNER
XM3 Y MID gnd VSS sky130_fd_pr__nfet_01v8 w={wn * 2} l=0.15
X1 MID A VSS VSS VDD VDD NOUT sky130_fd_sc_hd__nand2_1
.ENDS
