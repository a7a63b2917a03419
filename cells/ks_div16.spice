.subckt ks_div16 IN RST DIVCK TAP16 VDD VSS
* junction rule: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* LOCAL SUPPLY
* 0.1 V below VDD for edge overshoot at ff; the bleed keeps the drop in reset.
XRS VDD VDDI VSS sky130_fd_pr__res_high_po w=2.85 l=1.2 $ 150 ohm
XRB VDDI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.3 $ 6 kohm bleed, 0.3 mA
XCS VDDI VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, ripple

* TOGGLE STAGE 1
* lvt NMOS throughout: 2.15 GHz in with slow transistors on 1.71 V at -40 C
X1C1 CB1 IN VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ local inverted clock, 2.15 GHz in at ss
X1C2 CB1 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* master, open while the clock is low
X1T1 QB1 CB1 M1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ input gate
X1T2 QB1 IN M1 VDDI sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
X1I1 MB1 M1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master forward
X1I2 MB1 M1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1F1 MF1 MB1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ feedback inverter, always driven
X1F2 MF1 MB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1F3 MF1 IN M1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while the input gate is open
X1F4 MF1 CB1 M1 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while the clock is high; RST forces Q low
X1T3 MB1 IN S1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ slave gate
X1T4 MB1 CB1 S1 VDDI sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
X1N1 NP1 RST VDDI VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ NOR stack, wide for the rising edge
X1N2 Q1 S1 NP1 VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
X1N3 Q1 S1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1N4 Q1 RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* QB equals S, so the slave holds through a gate from QB and needs no inverter of its own.
X1F5 QB1 CB1 S1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
X1F6 QB1 IN S1 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1B1 QB1 Q1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ toggle feedback
X1B2 QB1 Q1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOGGLE STAGE 2
X2C1 CB2 Q1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverted clock
X2C2 CB2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* master, open while the clock is low
X2T1 QB2 CB2 M2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input gate, narrow for little injection
X2T2 QB2 Q1 M2 VDDI sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X2I1 MB2 M2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master forward
X2I2 MB2 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X2F1 MF2 MB2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ feedback inverter, always driven
X2F2 MF2 MB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2F3 MF2 Q1 M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while the input gate is open
X2F4 MF2 CB2 M2 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while the clock is high; RST forces Q low
X2T3 MB2 Q1 S2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave gate
X2T4 MB2 CB2 S2 VDDI sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X2N1 NP2 RST VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ NOR stack, wide for the rising edge
X2N2 Q2 S2 NP2 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
X2N3 Q2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X2N4 Q2 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* QB equals S, so the slave holds through a gate from QB and needs no inverter of its own.
X2F5 QB2 CB2 S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
X2F6 QB2 Q1 S2 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2B1 QB2 Q2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ toggle feedback
X2B2 QB2 Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TOGGLE STAGE 3
X3C1 CB3 Q2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverted clock
X3C2 CB3 Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* master, open while the clock is low
X3T1 QB3 CB3 M3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input gate, narrow for little injection
X3T2 QB3 Q2 M3 VDDI sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X3I1 MB3 M3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master forward
X3I2 MB3 M3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X3F1 MF3 MB3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ feedback inverter, always driven
X3F2 MF3 MB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3F3 MF3 Q2 M3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while the input gate is open
X3F4 MF3 CB3 M3 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while the clock is high; RST forces Q low
X3T3 MB3 Q2 S3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave gate
X3T4 MB3 CB3 S3 VDDI sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X3N1 NP3 RST VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ NOR stack, wide for the rising edge
X3N2 Q3 S3 NP3 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
X3N3 Q3 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X3N4 Q3 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* QB equals S, so the slave holds through a gate from QB and needs no inverter of its own.
X3F5 QB3 CB3 S3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
X3F6 QB3 Q2 S3 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3B1 QB3 Q3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ toggle feedback
X3B2 QB3 Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TOGGLE STAGE 4
X4C1 CB4 Q3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverted clock
X4C2 CB4 Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* master, open while the clock is low
X4T1 QB4 CB4 M4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input gate, narrow for little injection
X4T2 QB4 Q3 M4 VDDI sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X4I1 MB4 M4 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master forward
X4I2 MB4 M4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X4F1 MF4 MB4 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ feedback inverter, always driven
X4F2 MF4 MB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4F3 MF4 Q3 M4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate, closed while the input gate is open
X4F4 MF4 CB4 M4 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while the clock is high; RST forces Q low
X4T3 MB4 Q3 S4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave gate
X4T4 MB4 CB4 S4 VDDI sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X4N1 NP4 RST VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ NOR stack, wide for the rising edge
X4N2 Q4 S4 NP4 VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
X4N3 Q4 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
X4N4 Q4 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* QB equals S, so the slave holds through a gate from QB and needs no inverter of its own.
X4F5 QB4 CB4 S4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback gate
X4F6 QB4 Q3 S4 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4B1 QB4 Q4 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ toggle feedback
X4B2 QB4 Q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFERS
XO1 T16B Q3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the counter load off Q3
XO2 T16B Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3 TAP16 T16B VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one flop input
XO4 TAP16 T16B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XO5 DIVB Q4 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper 1:3
XO6 DIVB Q4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XO7 DIVCK DIVB VDDI VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ PFD clock and 20 fF wire
XO8 DIVCK DIVB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ks_div16
