.subckt ks_bootsw IN OUT CK CKB NB VDD VSS
* junction areas: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* SWITCH, own p-well at IN
* The well stays on IN: on the follower, its body effect moved the on-resistance by 28 % over the
* swing at ss. Its junction to the well is a fixed load on IN, the same in track and hold.
XMSW IN GATE OUT IN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron about 450 ohm, 6 ps into the hold
XDPWS IN VDD sky130_fd_pr__diode_pw2nd_05v5 area=12 perim=14 rs_int=0 $ p-well to dnw, 3x4 um
* rs_int=0 as the kit's own esd diode has it: the default 1e-9 ohm stalls the transient

* INPUT FOLLOWER, native
* The plate, the wells and the gate charge come from VDD through XMSF, so IN sees only XMSF's gate,
* whose source follows. A native device drops only 0.1-0.3 V, so the plate stays near IN over the
* whole swing and the tail keeps its headroom at the input's troughs.
* The tail sets how fast the plate follows a falling input. At 120 uA the follower slewed at about
* 3 V/ns into the plate, the gate swung a third of IN's 3.9 GHz swing, and the switch saw 2.07 V gate
* to drain at IN's troughs (ff, tank overshoot at start-up).
XMSF VDD IN SF VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 4x with the tail: same drop, same ron
XMT SF NB VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ 480 uA, 24x the pump's diode: slews with IN

* PLATE SWITCH, own p-well at the plate
* Gate from VDD: the plate stays below VDD - 2 vt. NCK3 overlaps the reset by one stage at each edge,
* so the plate never floats while the gate's charge moves.
XMP SF NCK3 BOT BOT sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ plate to follower
* From VDD alone the plate stopped at VDD - 2 vt and the on-resistance rose at the top of the swing.
XMPB SF GATE BOT BOT sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ plate to follower once boosted
XDPWP BOT VDD sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12 rs_int=0 $ p-well to dnw, 3x3 um
XDDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36 $ dnw to substrate, two wells

* BOOST CAPACITOR
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 520 fF, 15x the gate side
XMTOP GATE ZG TOP TOP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ top plate to gate, 30 ps
XMTOPR RCG ZG TOP TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top plate to recharge gate
XMCH VDD RCG TOP TOP sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ recharge, keeps pace with the plate reset
XDNW VSS TOP sky130_fd_pr__model__parasitic__diode_pd2nw area=12 perim=14 $ boosted n-well to substrate, 3x4 um
* No keeper on TOP: a native one (gate and drain at VDD) leaked the boost through the track, and the
* on-resistance at the top of the swing rose to 822 ohm at ss (spread 25 %).

* PLATE RESET: on from NNCKB (weak) and NCK4 (slow rise) at switch-off, off from NCK4 at switch-on once the
* gate has its first charge. The plate falls over about 1.5 ns at switch-off, so that XMCH refills the
* capacitor as it falls: with a short reset an undercharged capacitor (start-up) took the top plate
* 1.0 V below VDD and forward biased XMCH's drain.
XMBR BOT NCK4 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ plate reset, holds the gate's first charge
XMBRE BOT NNCKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ early reset at switch-off, weak: the plate never floats

* CKB DELAY CHAIN, about 30 ps a stage
XMCKN NCKB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local CKB inverse
XMCKP NCKB CKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ local CKB inverse, fast rise into 30 fF
XMCKN2 NNCKB NCKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: less gate-drain lift
XMCKP2 NNCKB NCKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small: less gate-drain lift
XMCKN3 NCK3 NNCKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: less gate-drain lift
XMCKP3 NCK3 NNCKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small: less gate-drain lift
* Each stage's gate-drain charge lifted its output about 0.1 V past VDD at its input's rise.
XCD1 NCKB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ overshoot damping; at 3x3 NCKB reached 1.986 V at ff
XCD2 NNCKB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ overshoot damping
XCD3 NCK3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ overshoot damping, also holds XMP's gate against the plate swing
* XCD4 to VDD: in a sampler that holds as the supply rises, NCK4 rises with the supply, so XMBR holds the
* plate at VSS while XMCH charges the capacitor. XMCKP4 alone brings NCK4 up about 1 ns after the supply;
* a track that starts before then finds the plate near 0.9 V and the capacitor empty, and CK's rise lifts
* ZG past VDD while XMOFF's turn-off pulls GATE below VSS.
XCD4 NCK4 VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ overshoot damping, and NCK4 up with the supply
XMCKN4 NCK4 NCK3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the reset
XMCKP4 NCK4 NCK3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow rise: XMBR pulls from about 0.8 ns after the edge, ff

* TOP SWITCH DRIVE
* Kicked by CK alone, so the gate's first charge meets the dummy's turn-off at the edge. With CK up
* to 50 ps early the top plate feeds the gate pull-down for that time, 5 % of the boost. XMZN parks
* ZG near VDD - vt straight from CKB when CK falls late.
XMK1 ZG CK BOT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ top switch on
XMZP1 ZG CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks top switch off
* NCKB rises with CK at the track's start: this parker's channel charge lifted ZG 38 mV past VDD at ff
XMZP2 ZG NCKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks top switch off, small: less charge into ZG
XCZG ZG VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ overshoot damping, CK's and NCKB's rise lifted ZG 0.12 V past VDD
XMZN VDD CKB ZG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ early park on CKB; its fall offsets CK's rise on ZG

* GATE PULL-DOWN
XMCAS GATE VDD GATEC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ cascode takes the boost
* CKB's fall couples the floating gate about 0.15 V below VSS before the top switch closes; NCKB's rise
* through XMOFFD cancels it.
XMOFFD GATEC NCKB GATEC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ both sides, with XMCAS's share
XMOFF GATEC CKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ sampling edge
Cw_gate GATE VSS 1.5f $ wire estimate, 15 um to both gates

* START-UP TAIL
* Until XMT has its current (ks_bias starts microseconds after the supply), the native follower's
* source, and the plate behind it, sit above IN, and the boosted gate reaches VDD above that. XMTS
* stands in for XMT meanwhile. PUP rides up with the supply on XCPU, and XMT's own mirror (XMPD, 1/48
* of the pump's diode, 0.42 uA) takes it down once the bias is at 99 % of its current, 1.0-1.4 us after
* it passes 90 % from a 2 ns supply step (bias testbench with this chain, tt, ss, ff), so XMTS lets go
* only once XMT carries its whole current. In steady state PUP sits at VSS and XMTS is off.
XCPU VDD PUP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XMPD PUP NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.42 uA with the bias up
XMH1P P1 PUP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow input: long, little crowbar current
XMH1N P1 PUP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH2P HOLD P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH2N HOLD P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTS SF HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4-0.6 mA with its gate at VDD, as XMT's 480 uA

* RECHARGE GATE PULL-DOWN
XMCASR RCG VDD RCGC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ cascode takes the boost
* XMRB takes RCG down with the plate from NNCKB, so XMCH turns on while the reset runs, with no more
* than the capacitor's voltage across its gate. Gated by CKB instead, it delayed the gate's fall at
* the sampling edge (CKB to gate fall 3 ps later at ss).
XMRB RCGC NNCKB BOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharge gate follows the plate down
* RCGC floats while the switch tracks and rises towards VDD - vt (1.58 V after a long track at ff, 1.89 V,
* 125 C). NNCKB's rise at switch-off kicks it about 0.45 V through XMRB's gate-drain charge before XMRB
* conducts; XMRBD takes the kick back with NCKB's fall, one stage earlier. A pfet: its gate at VDD lies
* above RCGC while the switch tracks, so it forms no channel there and draws little boost charge.
XMRBD RCGC NCKB RCGC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ both sides on RCGC, minimum
* Weak: until NCK4 falls at switch-on it only bleeds the top plate, still clamped near VDD.
XMOFFR RCGC NCK4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ slow, after the plate reset
.ends ks_bootsw
