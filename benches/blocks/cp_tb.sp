ks_pfd driving ks_cp: pump current and off leakage into a held VCTRL
* Corner: change the .lib section, .temp and vsup together (tt 1.8 V 27 C; ss 1.71 V 125 C;
* ff 1.89 V -40 C), and the first value in each alter line and vs to vsup. VCTRL is held by an
* ideal source at 0.35, 0.85 and 1.35 V. At each level four runs of three reference cycles are
* measured: 1 ns up, 1 ns down, no error, and 1 ns up with the pump off. The current is the
* charge of three cycles over the time the PFD output spent above mid-supply. Rows start with
* RES: VCTRL, up and down current, mismatch in %, charge of the no-error cycles, off current,
* pump and PFD power in mW.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ks_pfd.spice
.include ../../cells/ks_cp.spice
.temp 27
.option method=trap

.param vsup=1.8 tref=8.163n
vdd vdd 0 {vsup}
vddp vddp 0 {vsup}
vddc vddc 0 {vsup}
vdz dzsel 0 0
ven fllen 0 {vsup}
vct vctrl 0 0.85
* ks_bias modelled by an ideal 25 uA source
ibcp vddc ibcp 25u

* CLOCKS THROUGH 50 OHM, 50 PS EDGES
vref rs 0 pulse(0 {vsup} 2n 50p 50p {tref/2-50p} {tref})
vdiv ds 0 pulse(0 {vsup} 3n 50p 50p {tref/2-50p} {tref})
rr rs refck 50
rd ds divck 50

xpfd refck divck dzsel 0 up upb dn dnb vddp 0 ks_pfd
xcp up upb dn dnb fllen ibcp vctrl vddc 0 ks_cp

.control
let vs = 1.8
echo "vctrl_v iup_ua idn_ua mismatch_pct qzero_c ioff_a pcp_mw ppfd_mw"
foreach vc 0.35 0.85 1.35
  alter vct dc = $vc
  alter ven dc = vs
  alter @vdiv[pulse] = [ 0 1.8 3n 50p 50p 4.0315n 8.163n ]
  tran 10p 60n 0 10p
  let u = v(up) gt vs/2
  meas tran q_up integ i(vct) from=27.4n to=51.9n
  meas tran t_up integ u from=27.4n to=51.9n
  meas tran pcp avg i(vddc) from=27.4n to=51.9n
  let iup = q_up/t_up
  meas tran ppd avg i(vddp) from=27.4n to=51.9n
  let pmw = -pcp*vs*1e3
  let pfmw = -ppd*vs*1e3
  set s_iup = $&iup
  set s_pcp = $&pmw
  set s_pfd = $&pfmw
  alter @vdiv[pulse] = [ 0 1.8 1n 50p 50p 4.0315n 8.163n ]
  tran 10p 60n 0 10p
  let d = v(dn) gt vs/2
  meas tran q_dn integ i(vct) from=27.4n to=51.9n
  meas tran t_dn integ d from=27.4n to=51.9n
  let idn = -q_dn/t_dn
  set s_idn = $&idn
  alter @vdiv[pulse] = [ 0 1.8 2n 50p 50p 4.0315n 8.163n ]
  tran 10p 60n 0 10p
  meas tran q_zero integ i(vct) from=27.4n to=51.9n
  set s_qz = $&q_zero
  alter ven dc = 0
  alter @vdiv[pulse] = [ 0 1.8 3n 50p 50p 4.0315n 8.163n ]
  tran 10p 60n 0 10p
  meas tran i_off avg i(vct) from=27.4n to=51.9n
  let mm = 200*( $s_iup - $s_idn )/( $s_iup + $s_idn )
  echo "RES $vc $s_iup $s_idn $&mm $s_qz $&i_off $s_pcp $s_pfd"
end
.endc
.end
