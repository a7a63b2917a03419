.subckt ks_lpf VCTRL VTUNE PRESET VDD VSS
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W/nf + 0.29)*nf (W total, um)
* Resizing: res_high_po w=1.41 gives R = 221 + 230.7*(l + 0.247) ohm, and a square MIM of side a
* gives 2 fF/um2 * (a + 0.15)^2

* LOOP FILTER
* Sized from the model bench's fits: K_ss 3.7-3.8 uA/rad at tt and 2.1 at ss, Kvco 175-203 MHz/V at
* the lock ends. The bandwidth moves 1.75x from ss to tt, so tt's centre sits at 4.45 MHz and ss's
* lowest end at 2.1 MHz; zero at a seventh of the crossover for 62 deg. 0.06 mm2, 1.5 times the
* plan's area: at this gain 0.04 mm2 leaves 52 deg (design note on the filter re-size)
* Re-sized for the SSPD with a window of two VCO periods: R at 0.92 of its first value (design note on
* the filter's R for the two-period window). On the VCO's steady tuning, with the preset below, every
* lock point sits at 2.17-4.78 MHz over tt, ss and ff (model bench; design note on the bandwidth at
* the lock ends)
XR1 VCTRL nc1 VSS sky130_fd_pr__res_high_po w=1.41 l=13.25 $ R, 3.34 kOhm: 0.92 of 3.62, for the fitted K_ss
XC1 nc1 VSS sky130_fd_pr__cap_mim_m3_1 w=76.3 l=76.3 m=10 $ C1, 117 pF in ten squares
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=35.89 l=35.89 $ C2, 2.6 pF, C1/45

* RIPPLE POLE
* R3 with C3 and the varactor channels' load on VTUNE (0.27 pF in the AC fit) puts the pole at twelve
* times the crossover at tt's centre, 31 MHz
XR3 VCTRL VTUNE VSS sky130_fd_pr__res_high_po w=1.41 l=27.5 $ R3, 6.6 kOhm
XC3 VTUNE VSS sky130_fd_pr__cap_mim_m3_1 w=15.67 l=15.67 $ C3, 0.5 pF

* PRESET DIVIDER
* The divider only draws current while PRESET is high, and its Thevenin resistance with the
* switches keeps the C1 time constant under 0.1 us so that VCTRL settles within 1 us; halved with
* the switches doubled when C1 grew
* 0.36 VDD: the band search counts at this VTUNE, and the loop locks within about 0.2 V of it. The
* varactor's steady slope peaks at 0.65-0.75 V and halves near 0.37-0.44 V and 1.05-1.1 V (steady
* curves at tt, ss and ff); at VDD/3 the lowest lock points sat at 0.38-0.39 V and ss's bandwidth fell
* to 1.8 MHz there. From 0.36 VDD they stay above about 0.42 V. Not higher: K_ss falls 7-9 % from the bottom to the top of a lock
* band, and at 0.39 VDD ss's cold start locked at 0.744 V, where K_ss x R is about 10.1 mV/rad at this
* R against 10.2 (design note on the bandwidth at the lock ends). From VDD/2 the loop could lock up
* to 1.6 V, where Kvco falls to a tenth.
XM1 PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ preset inverter
XM2 PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preset inverter
XM3 DT PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ top enable, 30 ohm
XM4 DB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ bottom enable, 30 ohm
XR4 DT VMID VSS sky130_fd_pr__res_high_po w=1.41 l=5.057 $ divider top, 1.44 kOhm
XR5 VMID DB VSS sky130_fd_pr__res_high_po w=1.41 l=2.294 $ divider bottom, 0.81 kOhm

* PRESET SWITCHES
XM5 nc1 PRESET VMID VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6 $ C1 tie, transmission gate
XM6 nc1 PRESETB VMID VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=137.3 ps=137.3 $ C1 tie, transmission gate
XM7 VCTRL PRESET VMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VCTRL tie, small C
XM8 VCTRL PRESETB VMID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCTRL tie, small C
.ends ks_lpf
