ks_sspd: aperture delay from two rising and two falling differential ramps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_bootsw.spice
.include ../../cells/ks_pulser.spice
.include ../../cells/ks_sscp.spice
.include ../../cells/ks_sspd.spice
.include ../../cells/ks_div2.spice
.param supply=1.8 cm=0.9 span=0.35 tref=8.163265n early=0.80n late=0.90n
.param tc1={0.154n+tref+early} tc2={0.154n+2*tref+late} tc3={0.154n+3*tref+early} tc4={0.154n+4*tref+late}
.temp 27
.option method=trap

VDD VDD 0 {supply}
VSS VSS 0 0

* REFCK from a kit inverter driven with 50 ps edges
VREF REFIN 0 pulse({supply} 0 0.1n 50p 50p {tref/2-50p} {tref})
XREF REFIN VSS VSS VDD VDD REFCK sky130_fd_sc_hd__inv_4

* TANK RAMPS through 50 ohm: P rising through CM at tc1 and tc2, falling at tc3 and tc4
VTP TP 0 pwl(0 {cm} {tc1-1.5n} {cm} {tc1-0.5n} {cm-span} {tc1+0.5n} {cm+span} {tc1+1.5n} {cm}
+ {tc2-1.5n} {cm} {tc2-0.5n} {cm-span} {tc2+0.5n} {cm+span} {tc2+1.5n} {cm}
+ {tc3-1.5n} {cm} {tc3-0.5n} {cm+span} {tc3+0.5n} {cm-span} {tc3+1.5n} {cm}
+ {tc4-1.5n} {cm} {tc4-0.5n} {cm+span} {tc4+0.5n} {cm-span} {tc4+1.5n} {cm})
VTN TN 0 pwl(0 {cm} {tc1-1.5n} {cm} {tc1-0.5n} {cm+span} {tc1+0.5n} {cm-span} {tc1+1.5n} {cm}
+ {tc2-1.5n} {cm} {tc2-0.5n} {cm+span} {tc2+0.5n} {cm-span} {tc2+1.5n} {cm}
+ {tc3-1.5n} {cm} {tc3-0.5n} {cm-span} {tc3+0.5n} {cm+span} {tc3+1.5n} {cm}
+ {tc4-1.5n} {cm} {tc4-0.5n} {cm-span} {tc4+0.5n} {cm+span} {tc4+1.5n} {cm})
RTP TP VCOP 50
RTN TN VCON 50

* BIAS from ks_bias (sources 20 uA), filter node held by the ammeter
IBSS VDD IBSS 20u
VSSEN SSEN 0 {supply}
VCTRL VCTRL 0 0.9

* the divide-by-2 output times the pump window
XDIV2 VCOP VCON VSS Q2 Q2B VDD VSS ks_div2
CDIV16 Q2 VSS 6.4f $ ks_div16's input
XSSPD VCOP VCON REFCK Q2 SSEN IBSS VCTRL VDD VSS ks_sspd

.tran 2p {5*tref} 0 4p
.control
run
write sspd_tap.raw
.endc
.end
