ks_pfd driving ks_cp: charge per reference cycle into a held VCTRL
* Corner: change the .lib section, .temp and vsup together (tt 1.8 V 27 C; ss 1.71 V 125 C;
* ff 1.89 V -40 C), and the first value in each alter line to vsup. VCTRL is held by an ideal
* source at vct so that the charge of three cycles is measured (1 ns up, 1 ns down, none, pump off).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_pfd.spice
.include ../../cells/ks_cp.spice
.temp 27
.option method=trap

.param vsup=1.8 vct=0.85 tref=8.163n
vdd vdd 0 {vsup}
vddp vddp 0 {vsup}
vddc vddc 0 {vsup}
vdz dzsel 0 0
ven fllen 0 {vsup}
vct vctrl 0 {vct}
* ks_bias modelled by an ideal 25 uA source
ibcp vddc ibcp 25u

* CLOCKS THROUGH KIT INVERTERS, DIVCK LAGS BY 1 NS (UP PULSES)
vref rs 0 pulse({vsup} 0 2n 50p 50p {tref/2-50p} {tref})
vdiv ds 0 pulse({vsup} 0 3n 50p 50p {tref/2-50p} {tref})
xr1 rs 0 0 vdd vdd refck sky130_fd_sc_hd__inv_2
xd1 ds 0 0 vdd vdd divck sky130_fd_sc_hd__inv_2

xpfd refck divck dzsel up upb dn dnb vddp 0 ks_pfd
xcp up upb dn dnb fllen ibcp vctrl vddc 0 ks_cp

.tran 10p 60n 0 10p
.control
run
let iout = i(vct)
meas tran q_up integ iout from=27.4n to=51.9n
let iup_ua = q_up/3/1n*1e6
meas tran pcp avg i(vddc) from=27.4n to=51.9n
print iup_ua
alter @vdiv[pulse] = [ 1.8 0 1n 50p 50p 4.0315n 8.163n ]
run
let iout = i(vct)
meas tran q_dn integ iout from=27.4n to=51.9n
let idn_ua = -q_dn/3/1n*1e6
print idn_ua
alter @vdiv[pulse] = [ 1.8 0 2n 50p 50p 4.0315n 8.163n ]
run
let iout = i(vct)
meas tran q_zero integ iout from=27.4n to=51.9n
alter @ven[dc] = 0
alter @vdiv[pulse] = [ 1.8 0 3n 50p 50p 4.0315n 8.163n ]
run
let iout = i(vct)
meas tran q_off integ iout from=27.4n to=51.9n
meas tran ioff_ua avg iout from=27.4n to=51.9n
.endc
.end
