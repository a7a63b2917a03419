ks_div2 and ks_div16 testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_div2.spice
.include ../../cells/ks_div16.spice
.param vdd=1.8 fin=3.92e9 trst=3n
.temp 27
.option method=trap

* SUPPLIES, one a block for its current, and the measurement level
VD2 VDD2 0 {vdd}
VD16 VDD16 0 {vdd}
VDL VDDL 0 {vdd}
VMI MI 0 {0.5*vdd}

* TANK, differential sine through 50 ohm a side, starting at its common mode
VSP SP 0 SIN(0.9 0.7 {fin} 0 0 0)
VSN SN 0 SIN(0.9 -0.7 {fin} 0 0 0)
RSP SP VCOP 50
RSN SN VCON 50

* RESET from the logic through kit inverters
VRS RSTI 0 PWL(0 {vdd} {trst} {vdd} {trst+0.3n} 0)
XR1 RSTI 0 0 VDDL VDDL RSTB sky130_fd_sc_hd__inv_1
XR2 RSTB 0 0 VDDL VDDL RST sky130_fd_sc_hd__inv_1

* DIVIDERS
X2 VCOP VCON RST Q2 QB2 VDD2 0 ks_div2
X16 Q2 RST DIVCK TAP16 VDD16 0 ks_div16

* LOADS: PFD clock pin and wire on DIVCK, one counter flop input on TAP16
XL1 DIVCK 0 VDDL 0 0 VDDL VDDL PQ sky130_fd_sc_hd__dfrtp_1
CW1 DIVCK 0 20f
XL2 0 TAP16 0 0 VDDL VDDL TQ sky130_fd_sc_hd__dfxtp_1

.control
tran 1p 23n 0 4p
meas tran trst when v(RST)=v(MI) fall=1
meas tran td1 when v(DIVCK)=v(MI) rise=1
meas tran td2 when v(DIVCK)=v(MI) rise=2
meas tran td3 when v(DIVCK)=v(MI) rise=3
meas tran tt2 when v(TAP16)=v(MI) rise=2
meas tran tt5 when v(TAP16)=v(MI) rise=5
let rst_to_divck_ps = (td1-trst)*1e12
meas tran tv1 when v(SP)=0.9 rise=2
meas tran tv2 when v(SP)=0.9 rise=12
let rst_to_divck_cycles = (td1-trst)/((tv2-tv1)/10)
let fdiv_mhz = 1e-6/(td3-td2)
let ftap_mhz = 3e-6/(tt5-tt2)
print rst_to_divck_ps rst_to_divck_cycles fdiv_mhz ftap_mhz
meas tran vsup avg v(VDD2) from=td2 to=td3
meas tran i2 avg i(VD2) from=td2 to=td3
meas tran i16 avg i(VD16) from=td2 to=td3
let p_div2_mw = -i2*vsup*1e3
let p_div16_mw = -i16*vsup*1e3
print p_div2_mw p_div16_mw
write div_tb.raw
.endc
.end
