.subckt ks_div2 INP INN RST Q QB VDD VSS
* junction rule: ad=as=0.29*W, pd=ps=2*(W/nf+0.29)*nf

* LOCAL SUPPLY
* Clamped 0.1 V below VDD at ff for edge overshoot; only 50-60 mV at ss, where speed is short.
XRS VDD VDDI VSS sky130_fd_pr__res_high_po w=11.5 l=0.9 $ 60 ohm
XMC VDDI VG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ clamp, sinks 1.2 mA at ff
XRC1 VDDI VG VSS sky130_fd_pr__res_high_po w=0.35 l=54.9 $ 50 kohm, VG at 0.49 VDDI
XRC2 VG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=52.7
XCS VDDI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, ripple

* INPUT COUPLING
XC1 GP INP sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 fF, bottom plate on tank
XC2 GN INN sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ matching dummy on INN

* SELF-BIASED INPUT INVERTERS
XR1 AP GP VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, trip-point bias
XMA1 AP GP VDDI VDDI sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 nf=2 ad=1.508 as=1.508 pd=11.56 ps=11.56 $ gain at 4.3 GHz
XMA2 AP GP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ lvt: overdrive at ss, 1.71 V, -40 C
XR2 AN GN VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ dummy bias
XMA3 AN GN VDDI VDDI sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 nf=2 ad=1.508 as=1.508 pd=11.56 ps=11.56 $ dummy matches INP load
XMA4 AN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ dummy

* GAIN STAGE, one a side so that both tank sides see the same load
* The input inverters swing about 0.7 V at 4 GHz with slow transistors at 1.71 V and -40 C; this stage
* takes that to the rails, and its ratio sits its trip above the input's, so CK rests low when the tank is
* quiet (the TSPC rings with CK at mid-supply).
XMB1 BP AP VDDI VDDI sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ light load on AP
XMB2 BP AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ trip above the input's
XMB3 BN AN VDDI VDDI sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
XMB4 BN AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* CLOCK RESTORE, three inversions from INN, so CK is in phase with INP
XMC1 CK BN VDDI VDDI sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16 $ holds CK against the kicks of the stages
XMC2 CK BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ lvt for the precharge edge at ss
XMC3 CKD BP VDDI VDDI sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16 $ dummy load on BP
XMC4 CKD BP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ dummy

* TSPC STAGE 1, D = OUT3
* clock device on the rail side, so CK edges do not couple into N1
XM1 A1 CK VDDI VDDI sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.754 as=0.754 pd=6.36 ps=6.36 $ two-high stack charges N1 in half a cycle
XM2 N1 OUT3 A1 VDDI sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.754 as=0.754 pd=6.36 ps=6.36 $ data next to N1
XM3 N1 OUT3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.91 l=0.15 nf=1 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ small, discharges only
* Reset overpowers the stack, so release is synchronous to CK.
XMR1 N1 RST VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ overpowers the stack

* TSPC STAGE 2
XM4 N2 CK VDDI VDDI sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.754 as=0.754 pd=6.36 ps=6.36 $ precharge, full N2 in half of 4.3 GHz at ss, 1.71 V, -40 C
XM5 N2 N1 B2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.95 l=0.15 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ evaluate
XM6 B2 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.95 l=0.15 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ clocked foot
XMK1 N2 OUT3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, bleeds the CK kick

* TSPC STAGE 3
XM7 OUT3 N2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.754 as=0.754 pd=6.36 ps=6.36 $ pull-up
XM8 OUT3 N2 B3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.95 l=0.15 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ data next to OUT3
XM9 B3 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.95 l=0.15 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ clocked foot

* DYNAMIC NODE LOAD
* N1's fall kicks N2 below ground while CK is high, which sets XM4's gate-drain voltage at 1.89 V and -40 C.
XC4 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 5 fF

* OUTPUT BUFFERS
XMQ1 QB OUT3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1.95 l=0.15 nf=2 ad=0.5655 as=0.5655 pd=5.06 ps=5.06 $ light load on OUT3
XMQ2 QB OUT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 nf=1 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
XMQ3 Q QB VDDI VDDI sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.696 as=0.696 pd=5.96 ps=5.96 $ full swing into the divide-by-16 and the pulser at 2.15 GHz, slow and cold
XMQ4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends ks_div2
