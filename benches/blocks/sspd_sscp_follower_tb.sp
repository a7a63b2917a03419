ks_sscp: the dummy follower, VDUM - VCTRL against VCTRL with the pump steered to VDUM (DC, tt)
* PUMP low, so both outputs go to VDUM; the holds equal at 0.70 V, then 20 mV apart each way. IBSS from
* ks_bias. VDUM should stay within a few mV of VCTRL over 0.35-1.35 V; the landed follower sits 0.12-0.17 V
* high at 0.35 V (design note on the dummy follower). Other corners: change the .lib section and .temp.
* Run: cd benches/blocks && ngspice -b sspd_sscp_follower_tb.sp
.param supply=1.71
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ks_sscp.spice
.include ../../cells/ks_bias.spice
.temp 27

vdd vdd 0 {supply}
vssen ssen 0 {supply}
vpump pump 0 0
vinp inp 0 0.70
vinn inn 0 0.70
xcp inp inn pump ssen ibss vctrl vdd 0 ks_sscp
vctrl vctrl 0 0.7
* BIAS, its other outputs into their mirror inputs as in the PLL
xbias ibvco ibss ibcp ibout vdd 0 ks_bias
xmvco ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ VCO mirror input
xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ FLL pump input
xmout ibout ibout 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output buffer input

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
foreach held 0 0.02 -0.02
  let vp = 0.70 - $held / 2
  let vn = 0.70 + $held / 2
  alter vinp dc=vp
  alter vinn dc=vn
  dc vctrl 0.35 1.35 0.01
  let err_mv = (v(xcp.vdum) - v(vctrl)) * 1000
  meas dc err_max max err_mv
  meas dc err_min min err_mv
  meas dc err_at_038 find err_mv at=0.38
  echo "held $held V"
  print err_max err_min err_at_038
  destroy all
end
.endc
.end
