ks_vco with ks_coil and tank loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/ks_vco.spice
.include ../../cells/ks_coil.spice

.param supply=1.8
.param vtune=0.85
* code 7, near 3.92 GHz
.param b0=1 b1=1 b2=1 b3=0
.option method=trap

* SUPPLIES AND CONTROLS
VDD vdd 0 {supply}
* separate supply so that i(VDD) is the VCO alone
VDDL vddl 0 {supply}
VMID mid 0 {supply/2}
* ideal sink standing in for ks_bias
IBVCO ibvco 0 100u
* 1 kohm standing in for the loop filter
VTUNE vtune_src 0 {vtune}
RTUNE vtune_src vtune 1k
VB0 b0 0 {b0*supply}
VB1 b1 0 {b1*supply}
VB2 b2 0 {b2*supply}
VB3 b3 0 {b3*supply}

* VCO AND COIL
XVCO vcop vcon vtune b0 b1 b2 b3 ibvco vdd 0 ks_vco
XCOIL vcop vcon 0 ks_coil
* 2 fC kick, about 1 mV on the tank
IKICK 0 vcop pwl(0 0 100p 0 110p 200u 120p 0)

* LOADS, P SIDE
* wire estimate
CWP vcop 0 20f
* divider input: coupling MIM into a self-biased inverter
XDCP vcop divp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XDPP divpo divp vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNP divpo divp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRP divpo divp 0 sky130_fd_pr__res_high_po w=0.35 l=54
* output buffer: 50 fF into a 20 fF gate
XOCP vcop bufp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
COGP bufp 0 20f
XORP bufp mid 0 sky130_fd_pr__res_high_po w=0.35 l=54
* sampler: 100 fF into 30 fF
XSCP vcop ssp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
CSGP ssp 0 30f
XSRP ssp mid 0 sky130_fd_pr__res_high_po w=0.35 l=54

* LOADS, N SIDE
CWN vcon 0 20f
XDCN vcon divn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XDPN divno divn vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNN divno divn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRN divno divn 0 sky130_fd_pr__res_high_po w=0.35 l=54
XOCN vcon bufn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
COGN bufn 0 20f
XORN bufn mid 0 sky130_fd_pr__res_high_po w=0.35 l=54
XSCN vcon ssn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
CSGN ssn 0 30f
XSRN ssn mid 0 sky130_fd_pr__res_high_po w=0.35 l=54

.tran 5p 20n
* 40 cycles after 8 ns of start-up, level and current over 8-18 ns
.meas tran t_first when v(vcop)=v(vcon) rise=1 td=8n
.meas tran t_last when v(vcop)=v(vcon) rise=41 td=8n
.meas tran f_ghz param='40/(t_last-t_first)/1e9'
.meas tran vcop_max max v(vcop) from=8n to=18n
.meas tran vcop_min min v(vcop) from=8n to=18n
.meas tran amp_se param='(vcop_max-vcop_min)/2'
.meas tran idd avg i(VDD) from=8n to=18n
.meas tran power_mw param='-idd*supply*1e3'
.end
