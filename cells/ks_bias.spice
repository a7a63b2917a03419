.subckt ks_bias IBVCO IBSS IBCP IBOUT VDD VSS
* junction areas: ad = as = 0.29*W, pd = ps = 2*(W/nf + 0.29)*nf

* CONSTANT-GM CORE
XM1 VGN VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit NMOS, 10 uA
XM2 VGP VGN NS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ K = 4
XR1 NS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=35.4 $ RS, 8.4 kohm, gm tracks 1/R
XM3 VGN VGP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ PMOS mirror
XM4 VGP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ PMOS mirror diode

* START-UP
XM5 SU SU VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
XM6 SU VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ senses core running
XM7 VGP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up kick

* GATE FILTERS
XR2 VGP VGPF VSS sky130_fd_pr__res_high_po w=0.35 l=99.7 $ 100 kohm
XM8 VDD VGPF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ gate cap, about 4 pF
XR3 VGN VGNF VSS sky130_fd_pr__res_high_po w=0.35 l=99.7 $ 100 kohm
XM9 VSS VGNF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ gate cap, about 4 pF

* OUTPUT MIRRORS
XM10 IBVCO VGNF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ 10x, VCO loop bias, 100 uA
XM11 IBSS VGPF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ 2x, sources 20 uA
XM12 IBCP VGPF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 2.5x, sources 25 uA
XM13 IBOUT VGPF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ 5x, sources 50 uA
.ends ks_bias
