.subckt ks_vco VCOP VCON VTUNE B0 B1 B2 B3 IBVCO SSEN VDD VSS
* junction areas: ad = as = 0.29*W, pd = ps = 2*(W/nf + 0.29)*nf

* AMPLITUDE LOOP
* The tail follows a peak detector held to a ladder ratio, not the bias current. Two amplifiers compare
* the detector with its replica and drive the tail gate: the search amplifier on 60 uA, and the lock
* amplifier on about 2 nA, which runs all the time.
* SSEN low (search, acquisition): both drive the tail gate, and the search amplifier settles a band change
* in 50 ns.
* SSEN high (lock): the search amplifier's tail is cut and its output let go of the tail gate; the lock
* amplifier alone holds the loop, its crossover a few kHz and its noise below 10 kHz-30 MHz. Its own nodes
* never change current, so nothing that the search amplifier held is dumped on the tail gate.

* loop bias, 100 uA from ks_bias
XMD IBVCO IBVCO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ diode, 100 uA
XMB2 nbias IBVCO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 5 uA
XMB3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS diode
XMB1 srch_tail nbias_s VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ search amplifier's tail, 60 uA
* lock tail, 1.8-3.4 nA over the corners (DC deck at ss, tt, ff): two mirrors, as no model bin holds a longer device
XMB6 nlock IBVCO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1/380 of the bias: 0.26 uA
XMB7 nlock nlock VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lock tail's diode
XMBL ota_tail nlock lock_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lock amplifier's tail, with XMBM 1/190 of the diode
XMBM lock_s nlock VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ in series: L = 16; L = 20 alone reads mA at ss

* search tail switch: nbias to the search tail's gate while SSEN is low, the gate to VSS while it is high
XMSI ssenb SSEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ SSEN inverter
XMSJ ssenb SSEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ SSEN inverter
XMSN nbias ssenb nbias_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass, no DC current
XMSP nbias SSEN nbias_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass, for nbias at ss, cold
XMSD nbias_s SSEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the search tail off
XMB4 vpk nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ detector sink, 2.5 uA
XMB5 vrep nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica sink, 2.5 uA

* reference ladder, 0.70 and 0.92 of VDD, so the amplifiers' tails keep their headroom at ss, cold
XRA1 VDD vrtap VSS sky130_fd_pr__res_high_po w=0.35 l=5.41 $ 5 kohm
XRA2 vrtap vbtap VSS sky130_fd_pr__res_high_po w=0.35 l=14.15 $ 13 kohm, sets the amplitude
XRA3 vbtap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=45.65 $ 42 kohm
XCA1 vrtap VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tap decoupling
XCA2 vbtap VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ tap decoupling

* peak detector
XCDP VCOP detp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, bottom plate on tank
XCDN VCON detn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
XRDP detp vbtap VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, 4 ns
XRDN detn vbtap VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm
XMFP VDD detp vpk VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ follower, conducts at peaks
XMFN VDD detn vpk VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ follower
XCPK vpk VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF hold, 2 ns attack
* Replica at the density of one conducting follower: its Vgs tracks the detector's drop over the corners.
XMFR VDD vrtap vrep VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica follower
XCRP vrep VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches the hold

* LOCK AMPLIFIER, NMOS pair, output on the tail gate, 2 nA from XMBL at every SSEN
XMA1 ota_d1 vpk ota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ detector input
XMA2 pbias vrep ota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ replica input
* Standard Vt and long: an lvt mirror at 1 nA sat 0.1 V or less from VDD, where its leakage and the diode's
* small Vds left it sourcing 6-11 nA at any input at ss, 125 C: the loop had no lock equilibrium there
* (benches/blocks/vco_amp_offset_tb.sp).
XMA3 ota_d1 ota_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, Vsg 0.54-0.90 V at 1 nA over ss, tt, ff
XMA4 pbias ota_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output; the amplifier's offset -2.6 to +2.4 mV

* SEARCH AMPLIFIER, as the lock amplifier, 60 uA from XMB1 while SSEN is low
* When its tail is cut its mirror diode's node rises about 0.7 V, and the charge that lifts it would come out
* of the mirror's output onto the tail gate: 7.8 mV and 2.6 MHz on the tank 250 ns after SSEN's rise (ss).
* XMSO lets go of the tail gate as SSEN rises, so that charge stays on SRCH_O.
XMQ1 srch_d1 vpk srch_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ detector input
XMQ2 srch_o vrep srch_tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ replica input
XMQ3 srch_d1 srch_d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
XMQ4 srch_o srch_d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
XMSO srch_o SSEN pbias VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output switch: the tail gate sits at 1.0-1.2 V, on with its gate at VSS
XMSZ srch_o SSEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks SRCH_O at VSS in lock: XMSO's gate 0.5-0.9 V above its source, no leak
XCF pbias VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, damps the loop at ss, cold

* SOFT START
* The supply's rise leaves the tail gate at VDD on XCF, and once the bias is up the search amplifier would
* take it down at its full 60 uA, faster than the detector and the amplifier can pull it back: the tank
* overshot to 1.3-1.8 V. SOFT rides up with the supply on XCSS and falls at 5 mV/ns from the bias's own mirror;
* the native follower keeps pbias within about 0.2 V of it, so the tail comes on at the pace the loop
* follows. Once SOFT is at VSS (about 0.4 us after the bias is up) the follower is off for good.
XCSS VDD soft sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XMSK soft nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA, as XMB3
XMSF VDD soft pbias VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native: pbias follows SOFT with little drop

* TAIL
XMT tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80 ad=116 as=116 pd=846.4 ps=846.4 $ set by the loop
XCT tail VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ tail noise filter

* CROSS-COUPLED PAIRS
* PMOS bulk on the tail: |Vgb| stays under 1.98 V when the gate swings below 0 V at ff.
XMP1 VCOP VCON tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9 $ 2.5 mA at 0.7 V
XMP2 VCON VCOP tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9 $ 2.5 mA at 0.7 V
XMN1 VCOP VCON VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ standard Vt, common mode off ground
XMN2 VCON VCOP VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ standard Vt

* VARACTORS
* inversion mode, channel on VTUNE, gate AC coupled
* Gate held at 0.65 VDD with lvt: on the tank's common mode no tuning is left above VTUNE = 0.9 V.
XCVP VCOP var_p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF coupling
XCVN VCON var_n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF coupling
XRVP var_p vvar VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ 7.5 kohm, 2 % of tank Q
XRVN var_n vvar VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ 7.5 kohm
XMVP VTUNE var_p VTUNE VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 nf=36 ad=20.88 as=20.88 pd=164.9 ps=164.9 $ span about 2x the band step
XMVN VTUNE var_n VTUNE VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 nf=36 ad=20.88 as=20.88 pd=164.9 ps=164.9 $ span about 2x the band step

* FIXED TANK CAPACITANCE
XCX VCOP VCON sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1 $ centres the bank

* BIAS LADDER
* 0.65, 0.5 and 0.12 of VDD
* On switch nodes sit at 0.2 V: at 0 V their residual swing pushes |Vgs| past 1.98 V at ff.
* Stiff, 10 kohm in all: the rectified swing otherwise walks the taps for 150 ns.
XRM0 VDD vvar VSS sky130_fd_pr__res_high_po w=1.41 l=16.6 $ 3.5 kohm
XRM1 vvar vmid VSS sky130_fd_pr__res_high_po w=1.41 l=7.15 $ 1.5 kohm
XRM2 vmid vlow VSS sky130_fd_pr__res_high_po w=1.41 l=18.4 $ 3.9 kohm
XRM3 vlow VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.1 kohm
XCV vvar VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, bank charge
XCM vmid VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, bank charge
XCL vlow VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, bank charge

* BANK, BIT 0
XC0P VCOP bank_p0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XC0N VCON bank_n0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XMS0 bank_p0 B0 bank_n0 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ unit switch
XR0P bank_p0 bias0 VSS sky130_fd_pr__res_high_po w=0.35 l=172 $ 160k
XR0N bank_n0 bias0 VSS sky130_fd_pr__res_high_po w=0.35 l=172 $ 160k
XMH0 bias0 B0 vmid vmid sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off: VDD/2, drives 2 x 160k
XML0 bias0 B0 vlow VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ on: 0.2 V

* BANK, BIT 1
XC1P VCOP bank_p1 sky130_fd_pr__cap_mim_m3_1 w=5 l=10.15 $ 2 units
XC1N VCON bank_n1 sky130_fd_pr__cap_mim_m3_1 w=5 l=10.15 $ 2 units
XMS1 bank_p1 B1 bank_n1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ 2 unit switches
XR1P bank_p1 bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=86 $ 80k
XR1N bank_n1 bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=86 $ 80k
XMH1 bias1 B1 vmid vmid sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off: VDD/2, drives 2 x 80k
XML1 bias1 B1 vlow VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ on: 0.2 V

* BANK, BIT 2
XC2P VCOP bank_p2 sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15 $ 4 units
XC2N VCON bank_n2 sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15 $ 4 units
XMS2 bank_p2 B2 bank_n2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ 4 unit switches
XR2P bank_p2 bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40k
XR2N bank_n2 bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40k
XMH2 bias2 B2 vmid vmid sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ off: VDD/2, drives 2 x 40k
XML2 bias2 B2 vlow VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ on: 0.2 V

* BANK, BIT 3
XC3P VCOP bank_p3 sky130_fd_pr__cap_mim_m3_1 w=10.15 l=20.45 $ 8 units
XC3N VCON bank_n3 sky130_fd_pr__cap_mim_m3_1 w=10.15 l=20.45 $ 8 units
XMS3 bank_p3 B3 bank_n3 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28 $ 8 unit switches
XR3P bank_p3 bias3 VSS sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20k
XR3N bank_n3 bias3 VSS sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20k
XMH3 bias3 B3 vmid vmid sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ off: VDD/2, drives 2 x 20k
XML3 bias3 B3 vlow VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ on: 0.2 V
.ends ks_vco
