.subckt ks_sspd VCOP VCON REFCK SSEN IBSS VCTRL VDD VSS

* AC COUPLING, bottom plate on the tank side
Cw_vcop VCOP VSS 6f $ wire estimate, 60 um from the tank
Cw_vcon VCON VSS 6f $ wire estimate, 60 um from the tank
XCCP SP VCOP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
XCCN SN VCON sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* INPUT BIAS AT VDD/2, 10 kohm
* Each sampler draws about 70 fC a cycle from its input through the plate, so the bias must return
* about 8 uA within 0.1 V of VDD/2.
XRPT VDD SP VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
XRPB SP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
XRNT VDD SN VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
XRNB SN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm

* CLOCK LOADS
* Lightly loaded kit outputs overshoot VDD by up to 0.2 V at ff, past the gate limit.
XCLS SAMP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ overshoot damping
XCLP PUMP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ overshoot damping
Cw_samp SAMP VSS 8f $ wire estimate, 80 um to both samplers
Cw_pump PUMP VSS 5f $ wire estimate, 50 um to the pump

* SAMPLERS
XSWP SP HP SAMP CKB VDD VSS ks_bootsw
XSWN SN HN SAMP CKB VDD VSS ks_bootsw
Cw_hp HP VSS 2f $ wire estimate, 20 um to the pump
Cw_hn HN VSS 2f $ wire estimate, 20 um to the pump

* TIMING
XPUL REFCK SAMP PUMP VDD VSS ks_pulser
* CKB sets the sampling instant, so it is one fast inverter (as an inv_8) with no damping load.
XMCKN CKB SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=1.51 as=1.51 pd=15.04 ps=15.04 $ holds CKB low
XMCKP CKB SAMP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ switch-off edge
Cw_ckb CKB VSS 8f $ wire estimate, 80 um to both samplers

* PUMP
XCP HP HN PUMP SSEN IBSS VCTRL VDD VSS ks_sscp
Cw_vctrl VCTRL VSS 10f $ wire estimate, 100 um to the filter
.ends ks_sspd
