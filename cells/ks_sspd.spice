.subckt ks_sspd VCOP VCON REFCK SSEN IBSS VCTRL VDD VSS

* AC COUPLING from the tank, bottom plate on the tank side
XCCP SP VCOP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
XCCN SN VCON sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* INPUT BIAS from a VDD/2 divider
* Each bootstrap cycle takes about 25 fC from its input node (the boosted gate's charge comes
* through the plate), about 3 uA at 122.5 MHz, so the inputs' mean sits about 0.2 V below VDD/2.
* Neither a higher divider nor a DC make-up current can return it: both lift the inputs above
* VDD at power-up, before the sampler runs.
XRD1 VDD VMID VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ divider top, 20 kohm
XRD2 VMID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ divider bottom, 20 kohm
XCMID VMID VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ divider decoupling
XRBP VMID SP VSS sky130_fd_pr__res_high_po w=0.35 l=54.6 $ input bias, 50 kohm
XRBN VMID SN VSS sky130_fd_pr__res_high_po w=0.35 l=54.6 $ input bias, 50 kohm

* CLOCK LOADS
* Lightly loaded kit outputs overshoot VDD by up to 0.2 V at ff on a fast input edge,
* past the 1.98 V gate limit; these loads hold the overshoot down.
XCLS SAMP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ overshoot damping
XCLB CKB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ overshoot damping
XCLP PUMP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ overshoot damping

* SAMPLERS, held values on the pump's input gates
XSWP SP HP SAMP CKB VDD VSS ks_bootsw
XSWN SN HN SAMP CKB VDD VSS ks_bootsw

* TIMING
XPUL REFCK SAMP PUMP VDD VSS ks_pulser
XCKB SAMP VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_4

* PUMP, sources current when the held VCON exceeds the held VCOP
XCP HP HN PUMP SSEN IBSS VCTRL VDD VSS ks_sscp
.ends ks_sspd
