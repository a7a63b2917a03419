.subckt ks_bootsw IN OUT CK CKB VDD VSS
* junction areas: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* SWITCH, in the plate's isolated p-well
XMSW IN GATE OUT BOT sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ ron about 1 kohm
XMIN IN GATE BOT BOT sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ plate follows input
Cw_gate GATE VSS 1.5f $ wire estimate, 15 um to both gates
XDPW BOT VDD sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12 rs_int=0 $ p-well to dnw, 3x3 um
XDDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36 $ dnw to substrate
* rs_int=0 as the kit's own esd diode has it: the default 1e-9 ohm stalls the transient

* PLATE RESERVOIR
XCX IN BOT sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ plate follows fast input, 25 fF

* BOOST CAPACITOR
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, 5x the gate side with the boosted n-well
XMTOP GATE ZG TOP TOP sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ top plate to gate
* RCG falls only after the plate reset: from GATE it would see the boosted top plate with GATE at VSS.
XMTOPR RCG ZG TOP TOP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ top plate to recharge gate
XMCH VDD RCG TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharge
XDNW VSS TOP sky130_fd_pr__model__parasitic__diode_pd2nw area=20 perim=18 $ boosted n-well to substrate, 4x5 um

* KICK
XMKICK ZG CK BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ top switches to plate
XMZP ZG CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks top switches off

* PLATE RESET
* The gate sense holds the plate at VSS until GATE passes about 0.5 V, so the kick lands on a clamped
* plate, and lets it go again only once the gate has fallen. The pull-up is an nmos, so GLOW stops at
* VDD - vt and XMBOT stays inside the gate limit while the kick takes BOT below VSS.
XMGN GLOW GATEC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate sense
XMGP VDD CKB GLOW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate sense pull-up
XMBOT BOT GLOW VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ plate and well reset

* GATE PULL-DOWN
XMCAS GATE VDD GATEC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ cascode takes the boost
XMOFF GATEC CKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ sampling edge

* RECHARGE GATE PULL-DOWN, after the plate reset
* The plate sense runs from VDD - vt: the kick's gate charge and the input's slope through XCX take BOT
* 0.1 V below VSS through the reset at switch-on, and from VDD that put VDD + 0.1 V across XMBN and XMBP.
* A wider reset holds BOT closer but loads the plate and moved t_ap by 2 ps between ramp placements.
XMSV VDD VDD VSENSE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense supply, VDD - vt
XMSVL VSENSE VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bleed, a few uA holds VSENSE down
XMBN BLOW BOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ plate sense
XMBP BLOW BOT VSENSE VSENSE sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate sense, own n-well
XMCASR RCG VDD RCGC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ cascode takes the boost
XMOFFR1 RCGC BLOW RCGX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ after the plate reset
XMOFFR2 RCGX CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ released on CKB
.ends ks_bootsw
