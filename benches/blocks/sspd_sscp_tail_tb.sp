ks_sscp: charge per held volt x the filter's R against the tail current (IBSS from an ideal source), tt
* The same deck as sspd_sscp_charge_tb.sp with ks_bias replaced by a swept IBSS (the tail is 1.75x IBSS):
* the headroom check of RE-1, whose peak must sit at least 10 % above tt's figure at 20 uA at every corner.
* Run: cd benches/blocks && ngspice -b sspd_sscp_tail_tb.sp
.param supply=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ks_sscp.spice
.include ../../cells/ks_bias.spice
.temp 27

btemp tmon 0 v=temper $ the deck's temperature, read back
vdd vdd 0 {supply}
vssen ssen 0 {supply}
vpump pumpsrc 0 pwl(0.000000e+00 0 2.487500e-09 0 2.512500e-09 1.8 2.997500e-09 1.8 3.022500e-09 0 1.065077e-08 0 1.067577e-08 1.8 1.116077e-08 1.8 1.118577e-08 0 1.881403e-08 0 1.883903e-08 1.8 1.932403e-08 1.8 1.934903e-08 0 2.697730e-08 0 2.700230e-08 1.8 2.748730e-08 1.8 2.751230e-08 0 3.514056e-08 0 3.516556e-08 1.8 3.565056e-08 1.8 3.567556e-08 0 4.330383e-08 0 4.332883e-08 1.8 4.381383e-08 1.8 4.383883e-08 0)
rpump pumpsrc pump 100 $ the pulser's output
cw_pump pump 0 5f $ wire, as ks_sspd
vinp tinp 0 pwl(0.000000e+00 0.7 1.000000e-09 0.7 1.030000e-09 0.7 4.000000e-09 0.7 4.030000e-09 0.7 9.163265e-09 0.7 9.193265e-09 0.7 1.216327e-08 0.7 1.219327e-08 0.7 1.732653e-08 0.7 1.735653e-08 0.69 2.032653e-08 0.69 2.035653e-08 0.7 2.548980e-08 0.7 2.551980e-08 0.7 2.848980e-08 0.7 2.851980e-08 0.7 3.365306e-08 0.7 3.368306e-08 0.71 3.665306e-08 0.71 3.668306e-08 0.7 4.181633e-08 0.7 4.184633e-08 0.7 4.481633e-08 0.7 4.484633e-08 0.7)
vinn tinn 0 pwl(0.000000e+00 0.7 1.000000e-09 0.7 1.030000e-09 0.7 4.000000e-09 0.7 4.030000e-09 0.7 9.163265e-09 0.7 9.193265e-09 0.7 1.216327e-08 0.7 1.219327e-08 0.7 1.732653e-08 0.7 1.735653e-08 0.71 2.032653e-08 0.71 2.035653e-08 0.7 2.548980e-08 0.7 2.551980e-08 0.7 2.848980e-08 0.7 2.851980e-08 0.7 3.365306e-08 0.7 3.368306e-08 0.69 3.665306e-08 0.69 3.668306e-08 0.7 4.181633e-08 0.7 4.184633e-08 0.7 4.481633e-08 0.7 4.484633e-08 0.7)
vsw swc 0 pwl(0.000000e+00 1 1.200000e-09 1 1.205000e-09 0 4.000000e-09 0 4.005000e-09 1 9.363265e-09 1 9.368265e-09 0 1.216327e-08 0 1.216827e-08 1 1.752653e-08 1 1.753153e-08 0 2.032653e-08 0 2.033153e-08 1 2.568980e-08 1 2.569480e-08 0 2.848980e-08 0 2.849480e-08 1 3.385306e-08 1 3.385806e-08 0 3.665306e-08 0 3.665806e-08 1 4.201633e-08 1 4.202133e-08 0 4.481633e-08 0 4.482133e-08 1)
ssp tinp inp swc 0 hold
ssn tinn inn swc 0 hold
.model hold sw vt=0.5 vh=0 ron=450.0 roff=1e12
cw_hp inp 0 2e-15 $ wire, as ks_sspd
cw_hn inn 0 2e-15
xcp inp inn pump ssen ibss vctrl vdd 0 ks_sscp
vctrl vctrl 0 0.38 $ ammeter, holds the pump's output
ibss vdd ibss dc 2e-05 $ the tail swept
* THE FILTER'S R, as ks_lpf draws it, 50 mV across it at VCTRL
xrm rtop rbot 0 sky130_fd_pr__res_high_po w=1.41 l=13.25
vrt rtop 0 0.43
vrb rbot 0 0.38
.tran 2e-12 4.997959e-08 0 5e-12

.control
set num_threads=1
foreach vc 0.38 0.78
  foreach ib 12u 16u 20u 24u 32u 40u 50u 60u
    alter ibss dc=$ib
    alter vctrl dc=$vc
    alter vrb dc=$vc
    let vt = $vc + 0.05
    alter vrt dc=vt
    run
  meas tran i0 integ i(vctrl) from=1.000000e-09 to=9.163265e-09
  meas tran i1 integ i(vctrl) from=9.163265e-09 to=1.732653e-08
  meas tran i2 integ i(vctrl) from=1.732653e-08 to=2.548980e-08
  meas tran i3 integ i(vctrl) from=2.548980e-08 to=3.365306e-08
  meas tran i4 integ i(vctrl) from=3.365306e-08 to=4.181633e-08
  meas tran i5 integ i(vctrl) from=4.181633e-08 to=4.997959e-08
  let qp = i2
  let qm = i4
  let ohms = 0.05 / abs(mean(i(vrt)))
  let qv_r_ps = (qp - qm) / 0.04 * ohms * 1e12
  let zero_fc = (i1 + i3 + i5) / 3 * 1e15
    echo "vctrl $vc ibss $ib"
    print qv_r_ps
    destroy all
  end
end
.endc
.end
