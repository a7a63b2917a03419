ks_bootsw: boost, tracking and gate stress with a 0.8 V held difference
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_bootsw.spice
.param supply=1.8 amp=0.66
.temp 27
.option method=trap

VDD VDD 0 {supply}
VSS VSS 0 0

* INPUT, peak at the first gate rise (1.08 ns), trough at the second (9.371 ns)
VSRC SRC 0 sin({supply/2} {amp} 3.92e9 0 0 {90-360*3.92*1.08})
RSRC SRC IN 50

* CLOCK through kit inverters, two 0.45 ns track pulses
VP PCK 0 pwl(0 0 0.95n 0 0.98n {supply} 1.43n {supply} 1.46n 0 9.241n 0 9.271n {supply} 9.721n {supply} 9.751n 0)
XB1 PCK VSS VSS VDD VDD PCKB sky130_fd_sc_hd__inv_1
XB2 PCKB VSS VSS VDD VDD CK sky130_fd_sc_hd__inv_2
XB3 CK VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_2

XSW IN OUT CK CKB VDD VSS ks_bootsw
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ hold, gm-stage gate equivalent

* HELD DIFFERENCE of 0.8 V, forced by a bench switch before each switch-on
VPRE PRE 0 pwl(0 {supply/2+amp-0.8} 5n {supply/2+amp-0.8} 5.1n {supply/2-amp+0.8})
VFORCE FORCE 0 pwl(0 1 0.85n 1 0.86n 0 8.5n 0 8.51n 1 9.1n 1 9.11n 0)
SPRE PRE OUT FORCE 0 SWMOD
.model SWMOD sw vt=0.5 vh=0.01 ron=10 roff=1e12

.tran 2p 10.6n
.control
run
meas tran vg_max max v(xsw.gate) from=0.9n to=1.6n
meas tran vtop max v(xsw.top) from=0.9n to=1.6n
let boost = v(xsw.gate) - v(in)
let track_err = abs(v(in) - v(out))
meas tran boost_min min boost from=1.25n to=1.4n
meas tran boost_max max boost from=1.25n to=1.4n
meas tran track_err_max max track_err from=1.3n to=1.45n
write sspd_bootsw.raw
.endc
.end
