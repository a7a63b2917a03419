.subckt ks_sscp INP INN PUMP SSEN IBSS VCTRL VDD VSS
* junction areas: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf
* The pair and mirrors run all the time and their output is steered between VCTRL and VDUM, which
* follows VCTRL, so the switched nodes share almost no charge with the filter.

* ENABLE
* The kit's and2_1 behind a damping MIM rose over 400 ps at ss and cut the window's middle out.
* PENB comes through a pass gate as late as PEN through its inverter: with PEN one inverter behind
* PENB the steering overlap left about 3-5 fC a cycle in VCTRL (a static error of +8 ps at ss).
* Both nodes carry the same 12 fF of damping, and the stronger inverter puts PEN's 50 % crossings within
* 7 ps of PENB's in the sspd bench at ss (78-82 ps before, R5-2), PEN at most 1.965 V at ff in the pump
* bench (1.990 before). The zero-input charge is still about 1 fC above the ideal-edge deck's (design
* note on the steering's zero-input charge).
XENP1 PENX PUMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand
XENP2 PENX SSEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENN1 PENX PUMP ENS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PUMP next to the output
XENN2 ENS SSEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEIP PEN PENX VDD VDD sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 nf=1 ad=1.421 as=1.421 pd=10.38 ps=10.38 $ PEN, as fast as the pass gate into the same 12 fF
XEIN PEN PENX VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XCPEN PEN VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 12 fF: PENX's rise kicked PEN to 1.995 V at ff through the inverter's Cgd
XCPENB PENB VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 12 fF, the same damping as PEN
XETN PENX VDD PENB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PENB, delay as the inverter
XETP PENX VSS PENB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS, 20 uA in
XMB IBSS IBSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for ks_bias current
XMBN PB IBSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA to the pmos diode
XMBP PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ pmos diode, Vdsat about 0.3 V at ss as the tail
XMT CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=4 ad=4.06 as=4.06 pd=30.32 ps=30.32 $ tail, 35 uA, sets K_ss x R; on w=8 at 40 uA it left saturation at 1.71 V, 125 C;
* w=14 (15.2 before) takes back the 4-6 % of charge per volt that the faster PEN edges added (pump bench, tt)

* INPUT PAIR, lvt because the held values sit a few hundred mV below VDD/2
XM1 D1 INP CS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ gm, about 12 fF of hold
XM2 D2 INN CS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ gm, about 12 fF of hold

* MIRRORS, long channels for the ends of the VCTRL range
* At w=2 (n) and 4 (p) their 0.4-0.5 V of Vov left the pair and the output in triode at 1.71 V, 125 C:
* gm x R fell 10 % at ss and 50 % at ff_hot. The p mirror at l=0.75 gives up 6-9 % of the charge to settling in
* the 1.3 ns before the window (11-15 % at l=1), and its up current stays within 5.5 % of the down current.
XMN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inp side load
XMN1O D4 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inp side copy
XMP4 D4 D4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ inp side turn
XMP4O OUTP D4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1x, equal to its diode; sets K_ss
XMN2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inn side load
XMN2O OUTN D2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1x, equal to its diode; sets K_ss

* STEERING
XSPC OUTP PENB VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source side to filter; at w=2 the plateaus parted 9.7 % at tt
XSPD OUTP PEN VDUM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source side to dummy
XSNC OUTN PEN VCTRL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sink side to filter
XSND OUTN PENB VDUM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sink side to dummy

* DUMMY FOLLOWER, VDUM = VCTRL
XMFT FT IBSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ follower tail, 40 uA
XMF1 FX VCTRL FT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower input
XMF2 VDUM VDUM FT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower feedback
XMFP1 FX FX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower load
XMFP2 VDUM FX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower load
XCDUM VDUM VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ absorbs the dumped current
.ends ks_sscp
