.subckt ks_sspd VCOP VCON REFCK SSEN IBSS VCTRL VDD VSS

* AC COUPLING from the tank, bottom plate on the tank side
XCCP SP VCOP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
XCCN SN VCON sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* INPUT BIAS from a VDD/2 divider
* Each bootstrap cycle takes about 25 fC from its input node (the boosted gate's charge comes
* through the plate), about 3 uA at 122.5 MHz, so the inputs' mean sits about 0.2 V below VDD/2.
* A lower bias resistance returns it but bends the ramps that measure t_ap (kettle/aperture.py).
XRD1 VDD VMID VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ divider top, 20 kohm
XRD2 VMID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ divider bottom, 20 kohm
XCMID VMID VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ divider decoupling
XRBP VMID SP VSS sky130_fd_pr__res_high_po w=0.35 l=54.6 $ input bias, 50 kohm
XRBN VMID SN VSS sky130_fd_pr__res_high_po w=0.35 l=54.6 $ input bias, 50 kohm

* CLOCK LOADS
* Lightly loaded kit outputs overshoot VDD by up to 0.2 V at ff on a fast input edge,
* past the 1.98 V gate limit; these loads hold the overshoot down.
XCLS SAMP VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ overshoot damping
XCLP PUMP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ overshoot damping

* SAMPLERS, held values on the pump's input gates
XSWP SP HP SAMP CKB VDD VSS ks_bootsw
XSWN SN HN SAMP CKB VDD VSS ks_bootsw

* TIMING
XPUL REFCK SAMP PUMP VDD VSS ks_pulser
* CKB sets the sampling instant: a sharp edge, so the switch opens at the same instant for a
* slow ramp and for the tank's 12 V/ns. One inverter of two multi-finger devices, sized as an inv_8
* Junction areas: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf
XMCKN CKB SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=1.51 as=1.51 pd=15.04 ps=15.04 $ holds CKB low while tracking
XMCKP CKB SAMP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 $ lifts CKB, the switch-off edge

* PUMP, sources current when the held VCON exceeds the held VCOP
XCP HP HN PUMP SSEN IBSS VCTRL VDD VSS ks_sscp
.ends ks_sspd
