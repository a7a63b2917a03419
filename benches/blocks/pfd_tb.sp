ks_pfd dead zones: output width against phase error, a few errors each side of both zone edges
* Corner: change the .lib section, .temp and vsup together (tt 1.8 V 27 C; ss 1.71 V 125 C;
* ff 1.89 V -40 C), and the first value of both alter lines and vs to vsup.
* Each error gets its own three-cycle run, and the third cycle is measured (REFCK rises at
* 15.33 ns, DIVCK the error later). Widths are the time each output spends above mid-supply;
* overlap is the time UP and DN are both high. Rows start with RES: zone, error, up, down, overlap.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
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

* CLOCKS THROUGH KIT INVERTERS, DIVCK DELAYED BY THE ERROR
vref rs 0 pulse({vsup} 0 2n 50p 50p {tref/2-50p} {tref})
vdiv ds 0 pulse({vsup} 0 2n 50p 50p {tref/2-50p} {tref})
xr1 rs 0 0 vdd vdd rb sky130_fd_sc_hd__inv_1
xr2 rb 0 0 vdd vdd refck sky130_fd_sc_hd__inv_2
xd1 ds 0 0 vdd vdd db sky130_fd_sc_hd__inv_1
xd2 db 0 0 vdd vdd divck sky130_fd_sc_hd__inv_2

* PFD LOADED BY THE PUMP
xpfd refck divck dzsel 0 up upb dn dnb vddp 0 ks_pfd
xcp up upb dn dnb fllen ibcp vctrl vddc 0 ks_cp

.control
let vs = 1.8
echo "zone error_ps up_ps dn_ps overlap_ps"
foreach zone 0 1
  alter vdz dc = $zone*vs
  if $zone eq 0
    set errs = ( -300 -160 -140 -120 -100 -80 0 80 100 120 140 160 300 )
  else
    set errs = ( -1000 -660 -620 -580 -540 -500 -300 300 500 540 580 620 660 1000 )
  end
  foreach err $errs
    let td = 3n + $err*1p
    alter @vdiv[pulse] = [ 1.8 0 $&td 50p 50p 4.0315n 8.163n ]
    alter @vref[pulse] = [ 1.8 0 3n 50p 50p 4.0315n 8.163n ]
    tran 5p 27n 0 5p
    let u = v(up) gt vs/2
    let d = v(dn) gt vs/2
    let b = u*d
    meas tran wu integ u from=17.5n to=25.5n
    meas tran wd integ d from=17.5n to=25.5n
    meas tran wb integ b from=17.5n to=25.5n
    echo "RES $zone $err $&wu $&wd $&wb"
  end
end
.endc
.end
