.subckt ks_sspd VCOP VCON REFCK CK2 SSEN IBSS VCTRL VDD VSS

* AC COUPLING, bottom plate on the tank side
Cw_vcop VCOP VSS 6f $ wire estimate, 60 um from the tank
Cw_vcon VCON VSS 6f $ wire estimate, 60 um from the tank
XCCP SP VCOP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
XCCN SN VCON sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* INPUT BIAS AT VDD/2, 10 kohm
* The samplers' followers supply every switched charge, so the bias only sets the level.
XRPT VDD SP VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
XRPB SP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
XRNT VDD SN VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
XRNB SN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm

* TIMING
* CKB rises at the sampling instant, a short sized chain behind REFCK; CK is its complement.
XPUL REFCK CK2 CK CKB PUMP VDD VSS ks_pulser
Cw_ck CK VSS 10f $ wire estimate, 100 um to four samplers
Cw_ckb CKB VSS 10f $ wire estimate, 100 um to four samplers
Cw_pump PUMP VSS 5f $ wire estimate, 50 um to the pump

* SAMPLERS, tracking while REFCK is low
XSWP SP HP CK CKB IBSS VDD VSS ks_bootsw
XSWN SN HN CK CKB IBSS VDD VSS ks_bootsw
Cw_hp HP VSS 2f $ wire estimate, 20 um to the pump
Cw_hn HN VSS 2f $ wire estimate, 20 um to the pump

* DUMMY SAMPLERS, tracking while REFCK is high
* The tank sees the same load in both halves of the reference period, so the long track adds no spur.
XSDP SP DP CKB CK IBSS VDD VSS ks_bootsw
XSDN SN DN CKB CK IBSS VDD VSS ks_bootsw
XCDP DP VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 13 fF, as the pump input
XCDN DN VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 13 fF, as the pump input
Cw_dp DP VSS 2f $ wire estimate, as HP
Cw_dn DN VSS 2f $ wire estimate, as HN

* PUMP
XCP HP HN PUMP SSEN IBSS VCTRL VDD VSS ks_sscp
Cw_vctrl VCTRL VSS 10f $ wire estimate, 100 um to the filter
.ends ks_sspd
