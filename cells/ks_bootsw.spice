.subckt ks_bootsw IN OUT CK CKB VDD VSS
* junction areas: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* SWITCH
* The p-well is the plate node BOT, at IN while tracking and at VSS while holding.
* A well tied to IN for good forward-biases the held side's junction once IN swings past OUT.
XMSW IN GATE OUT BOT sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ ron about 1 kohm at tt, 9 fF hold settles in 10 ps
XMIN IN GATE BOT BOT sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ plate and well follow input
XDPW BOT VDD sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12 rs_int=0 $ p-well to dnw, 3x3 um
XDDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36 $ dnw to substrate
* rs_int=0 as the kit's own esd diode does, because the default 1e-9 ohm stalls the transient

* PLATE RESERVOIR
* Holds the input's own voltage while the plate is reset, then supplies the charge that lifts
* the plate, well and boosted gate at switch-on. Without it that charge, proportional to IN at
* switch-on, comes through the coupling capacitor and leaves a differential offset on the
* input pair that follows the track length in VCO phase. The plate reset then takes the same
* charge at the sampling instant, where both sides sit at the zero crossing in lock.
XCX IN BOT sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ matches the plate-side charge, about 25 fF

* BOOST CAPACITOR
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 4x the gate-side load
XMTOP GATE ZG TOP TOP sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ top plate to gate
* The recharge switch has its own gate node RCG, which falls only after the plate reset:
* driven from GATE it would see the whole boosted top plate while GATE is already at VSS.
XMTOPR RCG ZG TOP TOP sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ top plate to recharge gate
XMCH VDD RCG TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharge, n-well on top plate

* KICK
XMKICK ZG CK BOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the boost, ZG to plate
XMZP ZG CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks top switches off

* PLATE RESET
* The reset follows the gate: it lets go once GATE passes about 0.5 V, so the kick and the first
* gate charge never pull BOT below VSS, and engages once GATE is below that again, with XMIN off.
XMGN GLOW GATEC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate sense, low threshold; GATEC stops near 0.9 V at ss
* The pull-up is an nmos on CKB: off while tracking, so the sense pulls GLOW fully low, and once
* the gate has fallen it lifts GLOW fast but only to VDD - vt, which keeps XMBOT's gate stress
* below 1.98 V when the kick pulls BOT under VSS
XMGP VDD CKB GLOW VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate sense pull-up after turn-off
XMBOT BOT GLOW VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ plate and well reset, wide so the kick pulls BOT little below VSS

* GATE PULL-DOWN
XMCAS GATE VDD GATEC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ cascode takes the boost
XMOFF GATEC CKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ sets the sampling edge, fast so the instant moves little with input slope

* RECHARGE GATE PULL-DOWN, once the plate is back at VSS
XMBN BLOW BOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ plate sense
XMBP BLOW BOT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plate sense, holds BLOW against kicks from BOT
XMCASR RCG VDD RCGC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ cascode takes the boost
XMOFFR1 RCGC BLOW RCGX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ after the plate reset
XMOFFR2 RCGX CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ lets go at once on CKB
.ends ks_bootsw
