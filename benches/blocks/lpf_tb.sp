ks_lpf impedance from VCTRL against the ideal network, preset settling and release drift
* Corner: change the .lib section, .temp, vsup and the resistor and capacitor parameter files
* together (tt 1.8 V 27 C nominal; ss 1.71 V 125 C res_high cap_high; ff 1.89 V -40 C res_low cap_low)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ks_lpf.spice
.temp 27
.option method=trap

.param vsup=1.8
vdd vdd 0 {vsup}
* preset high from 0.1 us to 1.3 us, then released
vpre preset 0 pwl(0 0 100n 0 100.1n {vsup} 1300n {vsup} 1300.1n 0)
* 1 A AC test current into VCTRL
iac 0 vctrl dc 0 ac 1
xf vctrl vtune preset vdd 0 ks_lpf
* VCO varactor channels on VTUNE
cvt vtune 0 0.3p

* IDEAL NETWORK WITH THE TARGET VALUES
iacr 0 vr dc 0 ac 1
r1 vr n1 5.9k
c1 n1 0 75p
c2 vr 0 2.5p
r3 vr vt 6.6k
c3 vt 0 0.5p
cvtr vt 0 0.3p
rdc vr 0 1e12

.ic v(vctrl)=0 v(xf.nc1)=0 v(vtune)=0
.control
ac dec 20 1k 1g
let z = mag(v(vctrl))
let zr = mag(v(vr))
let err_pct = 100*(z-zr)/zr
let h3 = mag(v(vtune)/v(vctrl))
meas ac z_100k find z at=1e5
meas ac zr_100k find zr at=1e5
meas ac err_max max err_pct
meas ac err_min min err_pct
meas ac f_r3c3 when h3=0.7071
tran 1n 5.3u 0 5n uic
meas tran v_preset find v(xf.nc1) at=1.29u
meas tran v_release find v(vtune) at=1.5u
meas tran v_end find v(vtune) at=5.3u
let dv = abs(v(xf.nc1) - v_preset)
meas tran t_last when dv=1m cross=last
let t_settle = t_last - 100n
print t_settle
let i_sup = -i(vdd)
meas tran i_preset avg i_sup from=0.9u to=1.2u
meas tran i_released avg i_sup from=2u to=5u
.endc
.end
