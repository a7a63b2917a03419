.subckt ks_outbuf INP INN OUTP OUTN IBOUT VDD VSS
* junction rule: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* INPUT COUPLING AND GATE BIAS
XC1 GP INP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ about 60 fF, under 20 fF seen by the tank
XC2 GN INN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XR1 GP VB VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kOhm, corner near 130 MHz
XR2 GN VB VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR3 VDD VB VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ gate common mode about 1.1 V
XR4 VB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55
XC3 VB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bias decoupling

* TAIL MIRROR, 40 to 1 from IBOUT
XMD IBOUT IBOUT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for 50 uA from ks_bias
XMT TAIL IBOUT VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ 2 mA tail

* DIFFERENTIAL PAIR
XM1 OUTN GP TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ switches fully at 0.5 V a side
XM2 OUTP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32

* LOADS
XR5 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=3 $ about 240 Ohm, pole near 5.5 GHz with 100 fF
XR6 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=3
.ends ks_outbuf
