ks_sspd: pump charge per reference cycle against phase error, tank phase walking a step a cycle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_bootsw.spice
.include ../../cells/ks_pulser.spice
.include ../../cells/ks_sscp.spice
.include ../../cells/ks_sspd.spice
.include ../../cells/ks_div2.spice
.param supply=1.8 cm=0.9 amp=0.7 vctrl=0.9 tref=8.163265n
* tank one step a reference cycle slower than 32 x fref, at -start in the fourth cycle
.param step=2.5p start=20p ncycles=21
.param fvco={32/tref*(1-step/tref)} tap=0.823n ttarget={0.145n+3*tref+tap-start}
.temp 27
.option method=trap

VDD VDD 0 {supply}
VSS VSS 0 0

* REFCK from a kit inverter driven with 50 ps edges
VREF REFIN 0 pulse({supply} 0 0.1n 50p 50p {tref/2-50p} {tref})
XREF REFIN VSS VSS VDD VDD REFCK sky130_fd_sc_hd__inv_4

* TANK, differential sine through 50 ohm a side, starting at its mean
VTP TP 0 sin({cm} {amp} {fvco} 0 0 {-360*fvco*ttarget})
VTN TN 0 sin({cm} {-amp} {fvco} 0 0 {-360*fvco*ttarget})
RTP TP VCOP 50
RTN TN VCON 50

* BIAS from ks_bias (sources 20 uA), filter node held by the ammeter
IBSS VDD IBSS 20u
VSSEN SSEN 0 {supply}
VCTRL VCTRL 0 {vctrl}

* the divide-by-2 output times the pump window
XDIV2 VCOP VCON VSS Q2 Q2B VDD VSS ks_div2
CDIV16 Q2 VSS 6.4f $ ks_div16's input
XSSPD VCOP VCON REFCK Q2 SSEN IBSS VCTRL VDD VSS ks_sspd

.tran 2p {ncycles*tref} 0 4p
.control
run
meas tran idd avg i(vdd) from=16.3n to=163.4n
write sspd_walk.raw
.endc
.end
