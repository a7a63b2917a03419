.subckt ks_refbuf REFIN REFCK CKLOG VDD VSS
* junction rule: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* INPUT COUPLING
XC1 G1 REFIN sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 650 fF, 95 % of the swing
XR1 A1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm, droop under 0.1 V
* Power-up: G1 starts at VSS and XR1 brings it to the trip point over about 100 ns, while a running
* reference swings it 0.47 V below that and XM1's gate would see VDD plus that. XCPU and XRPU hold
* PU high for about 100 ns after the supply steps, and XMPU ties G1 to A1 meanwhile; a supply that
* rises over microseconds leaves PU low, and XR1 keeps up.
XCPU VDD PU sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XRPU PU VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, 100 ns with XCPU
XMPU G1 PU A1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ G1 to the trip point in about a nanosecond

* SELF-BIASED INVERTER
XM1 A1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ wide for slope, 60 fs added
XM2 A1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ trip near mid-supply

* SHARPENING CHAIN
XM3 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ light load on A1, small Miller kick on A2
XM4 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 A3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16 $ predriver, slow enough to limit the Miller kick on REFCK
XM6 A3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM7 REFCK A3 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 45 ps at ss into the pulser, PFD and 30 fF wire
* As A3 rises, XM7's channel charge and the pair's gate-drain charge lift REFCK past VDD until XM8
* conducts. The lvt nfet conducts early in A3's rise, so the lift stays small without a slower A3, which
* would delay REFCK's fall and with it the samplers' track.
XM8 REFCK A3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ low threshold: takes the turn-off kick early

* LOGIC CLOCK, REFCK/2: static master-slave toggle, no reset, either start phase
* Slow clocks from A2, so the gates inject little charge.
XT1 CB A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow inverted clock
XT2 CB A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 CB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, damps the A2 kick
XT7 CK CB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow clock, in phase with REFCK
XT8 CK CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 CK VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 10 fF
* master, open while CK is low
XT3 D CB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 122.5 MHz
XT4 D CK M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT5 MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master forward
XT6 MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The keeper is a feedback inverter, always driven, and a feedback gate that is open only while the
* input gate is shut, so no write has to overpower it and no stack node floats.
XT9 MF MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ feedback inverter, short, so the MB edge does not kick MF past the rails
XT10 MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT17 MF CK M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while XT3/XT4 are open
XT18 MF CB M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while CK is high
XT11 MB CK S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave gate
XT12 MB CB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT13 Q S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave forward
XT14 Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT15 SF Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ feedback inverter, as XT9
XT16 SF Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT25 SF CB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while XT11/XT12 are open
XT26 SF CK S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Closing gates inject charge into the latch nodes.
XC4 M VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 10 fF
XC5 S VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XT19 D Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ toggle feedback
XT20 D Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6 Q VSS sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ about 5 fF
XC7 D VSS sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* LOGIC CLOCK DRIVER
XT21 QD D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1:3, slow D loaded lightly
XT22 QD D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT23 CKLOG QD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ 100-150 ps edges into two flops and 30 fF
XT24 CKLOG QD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends ks_refbuf
