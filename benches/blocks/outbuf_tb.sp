ks_outbuf testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ks_outbuf.spice
.param vdd=1.8 fin=3.92e9
.temp 27
.option method=trap

* SUPPLIES
VDD VDD 0 {vdd}

* TANK, differential sine through 50 ohm a side, starting at its common mode
VSP SP 0 SIN(0.9 0.7 {fin} 0 0 0)
VSN SN 0 SIN(0.9 -0.7 {fin} 0 0 0)
RSP SP VCOP 50
RSN SN VCON 50

* ks_bias sources 50 uA into IBOUT
IB VDD IBOUT 50u

X1 VCOP VCON OUTP OUTN IBOUT VDD 0 ks_outbuf

* ADC clock input
COP OUTP 0 100f
CON OUTN 0 100f

.control
tran 1p 6n 0 4p
let vod = v(OUTP)-v(OUTN)
meas tran vmax max vod from=4n to=6n
meas tran vmin min vod from=4n to=6n
let vppd_mv = (vmax-vmin)*1e3
print vppd_mv
meas tran ocm avg v(OUTP) from=4n to=6n
let out_cm_v = ocm
print out_cm_v
meas tran vsup avg v(VDD) from=4n to=6n
meas tran idd avg i(VDD) from=4n to=6n
let p_mw = -idd*vsup*1e3
print p_mw
write outbuf_tb.raw
.endc
.end
