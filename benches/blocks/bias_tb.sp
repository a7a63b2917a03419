ks_bias output currents and start-up from a supply ramp
* Corner: change the .lib section, .temp, VDD and the resistor parameter file together
* (tt 1.8 V 27 C; ss 1.71 V 125 C res_high; ff 1.89 V -40 C res_low)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ks_bias.spice
.temp 27
.option method=trap

.param vsup=1.8
vdd vdd 0 pwl(0 0 10u {vsup})
vdb vdb 0 {vsup}
xb ibvco ibss ibcp ibout vdd 0 ks_bias

* LOADS: THE BLOCKS' OWN DIODES
vm1 vdb nv 0
xd1 ibvco ibvco nv nv sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8
vm2 ibss ns 0
xd2 ns ns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
vm3 ibcp nc 0
xd3 nc nc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
vm4 ibout no 0
xd4 no no 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2

.tran 20n 30u 0 20n
.control
run
meas tran ibvco_ua find i(vm1) at=29u
meas tran ibss_ua find i(vm2) at=29u
meas tran ibcp_ua find i(vm3) at=29u
meas tran ibout_ua find i(vm4) at=29u
meas tran ivdd find i(vdd) at=29u
let icp = i(vm3)
meas tran t_start when icp=22.5u rise=1
.endc
.end
