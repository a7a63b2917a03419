.subckt ks_outbuf INP INN OUTP OUTN IBOUT VDD VSS
* junction rule: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* INPUT COUPLING AND GATE BIAS
XC1 GP INP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF coupling
XC2 GN INN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XR1 GP VB VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, 130 MHz corner
XR2 GN VB VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR3 VDD VB VSS sky130_fd_pr__res_high_po w=0.35 l=35 $ gate bias 1.1 V
XR4 VB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55
XC3 VB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bias decoupling

* TAIL MIRROR, 40 to 1 from IBOUT
XMD IBOUT IBOUT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 50 uA
XMT TAIL IBOUT VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ 2 mA tail

* DIFFERENTIAL PAIR
XM1 OUTN GP TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32 $ full switching at 0.5 V
XM2 OUTP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32

* LOADS
XR5 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=3 $ 240 ohm, 5.5 GHz pole
XR6 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=3
.ends ks_outbuf
