ks_refbuf testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_refbuf.spice
.param vdd=1.8 tref=8.163n
.temp 27
.option method=trap

* SUPPLIES AND MEASUREMENT LEVELS
VDD VDD 0 {vdd}
VDL VDDL 0 {vdd}
VLO LO 0 {0.1*vdd}
VMI MI 0 {0.5*vdd}
VHI HI 0 {0.9*vdd}

* REFERENCE, 1 Vpp square with 100 ps edges through 50 ohm, starting at its mean
VREF SRC 0 PWL(0 0.5 0.05n 1 {tref/2-0.05n} 1 {tref/2+0.05n} 0 {tref-0.05n} 0 {tref+0.05n} 1) r=0.05n
RS SRC REFIN 50

X1 REFIN REFCK CKLOG VDD 0 ks_refbuf

* LOADS: pulser input, PFD clock pin and wire on REFCK; logic clock pins and wire on CKLOG
XL1 REFCK 0 0 VDDL VDDL PL sky130_fd_sc_hd__inv_2
XL2 REFCK 0 VDDL 0 0 VDDL VDDL PQ sky130_fd_sc_hd__dfrtp_1
CW1 REFCK 0 30f
XL3 CKLOG 0 0 0 VDDL VDDL L1 sky130_fd_sc_hd__dfxtp_1
XL4 CKLOG 0 0 0 VDDL VDDL L2 sky130_fd_sc_hd__dfxtp_1
CW2 CKLOG 0 30f

.control
tran 1p 60n 0 5p
meas tran tr10 when v(REFCK)=v(LO) rise=1 td=20n
meas tran tr90 when v(REFCK)=v(HI) rise=1 td=20n
meas tran tf90 when v(REFCK)=v(HI) fall=1 td=20n
meas tran tf10 when v(REFCK)=v(LO) fall=1 td=20n
let trise_ps = (tr90-tr10)*1e12
let tfall_ps = (tf10-tf90)*1e12
print trise_ps tfall_ps
meas tran tin when v(REFIN)=0.5 rise=1 td=20n
meas tran tout when v(REFCK)=v(MI) rise=1 td=20n
let delay_ps = (tout-tin)*1e12
print delay_ps
meas tran r1 when v(REFCK)=v(MI) rise=1 td=20n
meas tran r2 when v(REFCK)=v(MI) rise=3 td=20n
meas tran vhigh avg v(REFCK) from=r1 to=r2
meas tran vsup avg v(VDD) from=r1 to=r2
let fref_mhz = 2e-6/(r2-r1)
let duty_pct = 100*vhigh/vsup
print fref_mhz duty_pct
meas tran tc1 when v(CKLOG)=v(MI) rise=1 td=20n
meas tran tc2 when v(CKLOG)=v(MI) rise=2 td=20n
let fcklog_mhz = 1e-6/(tc2-tc1)
print fcklog_mhz
meas tran idd avg i(VDD) from=r1 to=r2
let p_mw = -idd*vsup*1e3
print p_mw
write refbuf_tb.raw
.endc
.end
