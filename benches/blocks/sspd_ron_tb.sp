ks_bootsw: on-resistance across the tank swing while tracking
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_bootsw.spice
.param supply=1.8 amp=0.64
.temp 27
.option method=trap

VDD VDD 0 {supply}
VSS VSS 0 0

* INPUT RAMP over the sampled swing, during one long track
VIN IN 0 pwl(0 {supply/2-amp} 1.5n {supply/2-amp} 11.5n {supply/2+amp})
VP PCK 0 pwl(0 0 0.5n 0 0.53n {supply})
XB1 PCK VSS VSS VDD VDD PCKB sky130_fd_sc_hd__inv_1
XB2 PCKB VSS VSS VDD VDD CK sky130_fd_sc_hd__inv_2
XB3 CK VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_2

XSW IN OUT CK CKB VDD VSS ks_bootsw
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ hold
ITEST OUT 0 10u

.tran 10p 11.5n
.control
run
let ron = (v(in) - v(out)) / 10e-6
meas tran ron_min min ron from=1.6n to=11.5n
meas tran ron_max max ron from=1.6n to=11.5n
meas tran vin_at_max find v(in) when ron=ron_max
let spread = (ron_max - ron_min) / ron_min * 100
print spread
meas tran ron_mid find ron at=6.5n
.endc
.end
