.subckt ks_lpf VCTRL VTUNE PRESET VDD VSS
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W/nf + 0.29)*nf (W total, um)
* Resizing: res_high_po w=1.41 gives R = 221 + 230.7*(l + 0.247) ohm, and a square MIM of side a
* gives 2 fF/um2 * (a + 0.15)^2

* LOOP FILTER
* Sized from the model bench's fits on the VCO's steady tuning: over every lock point that the search
* and the FLL can give for 3.84-4.00 GHz at 120-125 MHz, K_ss 2.7-4.8 uA/rad and Kvco 143-245 MHz/V
* (ss low end to ff peak), so the bandwidth spans 2.1x; R puts it at 2.25-4.79 MHz over tt, ss and ff
* with K_ss x R near 11-12 mV/rad at the lock points. The zero, 1/(2 pi R C1) = 0.43 MHz, gives
* 63-67 deg
XR1 VCTRL nc1 VSS sky130_fd_pr__res_high_po w=1.41 l=12.67 $ R, 3.20 kOhm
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
* 0.39 VDD: the band search counts at this VTUNE, and the loop locks within about 0.2 V of it. The
* varactor's steady slope peaks at 0.68-0.75 V over the corners and falls to half at 0.35-0.4 V and
* past 1 V, so this level keeps every lock point off both flat ends (0.66-0.74 V over the corners).
XM1 PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ preset inverter
XM2 PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preset inverter
XM3 DT PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ top enable, 30 ohm
XM4 DB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7 $ bottom enable, 30 ohm
XR4 DT VMID VSS sky130_fd_pr__res_high_po w=1.41 l=4.777 $ divider top, 1.38 kOhm
XR5 VMID DB VSS sky130_fd_pr__res_high_po w=1.41 l=2.573 $ divider bottom, 0.87 kOhm

* PRESET SWITCHES
XM5 nc1 PRESET VMID VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6 $ C1 tie, transmission gate
XM6 nc1 PRESETB VMID VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=18.56 as=18.56 pd=137.3 ps=137.3 $ C1 tie, transmission gate
XM7 VCTRL PRESET VMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VCTRL tie, small C
XM8 VCTRL PRESETB VMID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VCTRL tie, small C
.ends ks_lpf
