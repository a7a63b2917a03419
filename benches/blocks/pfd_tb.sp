ks_pfd dead-zone sweep: DIVCK walks from 1 ns early to 1 ns late in 20 ps steps
* Corner: change the .lib section, .temp and vsup together (tt 1.8 V 27 C; ss 1.71 V 125 C;
* ff 1.89 V -40 C). Set vdz to 0 (narrow zone) or vsup (wide zone).
* DIVCK runs 20 ps a cycle slower than REFCK, so cycle k has an error of -1 ns + k*20 ps.
* The output widths against error are read from pfd_tb.dat (one row a time step).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_pfd.spice
.include ../../cells/ks_cp.spice
.temp 27
.option method=trap

.param vsup=1.8 tref=8.163n step=20p
vdd vdd 0 {vsup}
vddp vddp 0 {vsup}
vddc vddc 0 {vsup}
vdz dzsel 0 0
ven fllen 0 {vsup}
vct vctrl 0 0.9
* ks_bias modelled by an ideal 25 uA source
ibcp vddc ibcp 25u

* CLOCKS THROUGH KIT INVERTERS
vref rs 0 pulse({vsup} 0 5n 50p 50p {tref/2-50p} {tref})
vdiv ds 0 pulse({vsup} 0 4n 50p 50p {tref/2-50p} {tref+step})
xr1 rs 0 0 vdd vdd rb sky130_fd_sc_hd__inv_1
xr2 rb 0 0 vdd vdd refck sky130_fd_sc_hd__inv_2
xd1 ds 0 0 vdd vdd db sky130_fd_sc_hd__inv_1
xd2 db 0 0 vdd vdd divck sky130_fd_sc_hd__inv_2

* PFD LOADED BY THE PUMP
xpfd refck divck dzsel up upb dn dnb vddp 0 ks_pfd
xcp up upb dn dnb fllen ibcp vctrl vddc 0 ks_cp

.tran 20p 830n 0 20p
.control
run
meas tran ipfd avg i(vddp) from=5n to=830n
wrdata pfd_tb.dat v(refck) v(divck) v(up) v(dn)
.endc
.end
