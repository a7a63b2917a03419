ks_pulser testbench: sampling edge, track edge and pump window against the phase of CK2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8
.include ../../cells/ks_refbuf.spice
.include ../../cells/ks_div2.spice
.include ../../cells/ks_div16.spice
.include ../../cells/ks_pulser.spice
.param fref=122.5e6 fvco={32.125*fref}
.option method=trap

* SUPPLIES AND MEASUREMENT LEVELS
VDD vdd 0 {vdd}
VDL vddl 0 {vdd}
VLO lo 0 {0.1*vdd}
VMI mi 0 {0.5*vdd}
VHI hi 0 {0.9*vdd}

* REFERENCE (kettle/stimulus.py)
vrefsrc refsrc 0 pwl(0.000000e+00 0 2.000000e-08 0 2.005000e-08 0.5 2.403163e-08 0.5 2.413163e-08 -0.5 2.811327e-08 -0.5 2.821327e-08 0.5) r=2.005000e-08
rrefsrc refsrc refin 50 $ source impedance of the reference
xref refin refck cklog vdd 0 ks_refbuf
Cw_refck refck 0 30f $ wire estimate
Cpfd refck 0 4f $ PFD clock pin
Cw_cklog cklog 0 5f $ wire estimate

* VCO, 32.125 fref: CK2 slides 1/16 of its period against REFCK each reference cycle
VVP vp 0 SIN({0.5*vdd} 0.42 {fvco} 0 0 0) $ 0.84 V differential peak, the held amplitude's low end
VVN vn 0 SIN({0.5*vdd} -0.42 {fvco} 0 0 0)
RVP vp vcop 10
RVN vn vcon 10
xdiv2 vcop vcon 0 q2 q2b vdd 0 ks_div2
* The divide-by-16 itself: its input load changes with its state, so CK2 alternates.
xdiv16 q2 0 divck tap16 vdd 0 ks_div16
Cw_divck divck 0 20f $ wire estimate
Clog_tap tap16 0 5f $ logic counter input, estimate

Vck2 q2 ck2p 0 $ senses the pulser's CK2 current
xp refck ck2p trk smp pump vdd 0 ks_pulser

* LOADS: two sampler and two dummy clock pins (10 and 6 fF each) and wire on SMP and TRK
Cpin_smp smp 0 32f
Cw_smp smp 0 10f $ wire estimate
Cpin_trk trk 0 32f
Cw_trk trk 0 10f $ wire estimate
xand pump ssen 0 0 vddl vddl pen sky130_fd_sc_hd__and2_1
Cw_pump pump 0 5f $ wire estimate
VSSEN ssen 0 {vdd}

.control
tran 1p 166n 0 2p
let tck2_ps = 2e12/(32.125*122.5e6)
print tck2_ps
* REFCK edges with the pulser's input
meas tran rr10 when v(refck)=v(lo) rise=2
meas tran rr90 when v(refck)=v(hi) rise=2
meas tran rf90 when v(refck)=v(hi) fall=2
meas tran rf10 when v(refck)=v(lo) fall=2
let refck_rise_ps = (rr90-rr10)*1e12
let refck_fall_ps = (rf10-rf90)*1e12
print refck_rise_ps refck_fall_ps
* SMP and TRK edges, 10-90 %
meas tran sr10 when v(smp)=v(lo) rise=2
meas tran sr90 when v(smp)=v(hi) rise=2
meas tran sf90 when v(smp)=v(hi) fall=2
meas tran sf10 when v(smp)=v(lo) fall=2
meas tran tf90 when v(trk)=v(hi) fall=2
meas tran tf10 when v(trk)=v(lo) fall=2
meas tran tr10 when v(trk)=v(lo) rise=2
meas tran tr90 when v(trk)=v(hi) rise=2
let smp_rise_ps = (sr90-sr10)*1e12
let smp_fall_ps = (sf10-sf90)*1e12
let trk_fall_ps = (tf10-tf90)*1e12
let trk_rise_ps = (tr90-tr10)*1e12
print smp_rise_ps smp_fall_ps trk_fall_ps trk_rise_ps
* ARM delay after SMP and the clock buffer's delay after CK2
meas tran tsm2 when v(smp)=v(mi) rise=2
meas tran tarm when v(xp.arm)=v(mi) rise=2
meas tran tq2 when v(q2)=v(mi) rise=20
meas tran tckl when v(xp.ckl)=v(mi) rise=1 td=$&tq2
meas tran tq2f when v(q2)=v(mi) fall=1 td=$&tq2
let arm_ps = (tarm-tsm2)*1e12
let ckbuf_ps = (tckl-tq2)*1e12
print arm_ps ckbuf_ps
let q2_duty = (tq2f-tq2)*1e12/tck2_ps
meas tran q2lo min v(q2) from=30n to=166n
meas tran q2hi max v(q2) from=30n to=166n
meas tran ckllo min v(xp.ckl) from=30n to=166n
print q2_duty q2lo q2hi ckllo
* CK2 LOAD, charge drawn over one rising half period
let ta = tq2 - 120p
let tb = tq2f - 120p
meas tran qck2 integ i(Vck2) from=$&ta to=$&tb
let ck2_load_ff = abs(qck2)/mean(v(vdd))*1e15
print ck2_load_ff
* PER REFERENCE CYCLE, one phase of CK2 each
* A failed meas keeps its old value, so each is cleared first and checked.
let k = 2
let wmin = 1e6
let wmax = 0
let gmin = 1e6
let gmax = 0
let dsmin = 1e6
let dsmax = 0
let nbad = 0
let idlemax = 0
let tpf0 = 0
let emin = 1e6
let emax = 0
let cklmin = 9
while k <= 17
  let tref = -1
  let tsmp = -1
  let ttrk = -1
  let tpr = -1
  let tpf = -1
  let tck = -1
  let treff = -1
  meas tran tref when v(refck)=v(mi) rise=$&k
  meas tran treff when v(refck)=v(mi) fall=1 td=$&tref
  meas tran tsmp when v(smp)=v(mi) rise=$&k
  meas tran ttrk when v(trk)=v(mi) fall=$&k
  meas tran tck when v(q2)=v(mi) rise=1 td=$&tsmp
  meas tran tpr when v(pump)=v(mi) rise=1 td=$&tsmp
  meas tran tpf when v(pump)=v(mi) fall=1 td=$&tpr
  let tlo = -1
  let thi = -1
  let idle = 9
  meas tran tlo when v(pump)=v(lo) rise=1 td=$&tsmp
  meas tran thi when v(pump)=v(hi) rise=1 td=$&tsmp
  if k > 2
    let ta = tpf0 + 50p
    let tb = tlo - 50p
    meas tran idle max v(pump) from=$&ta to=$&tb
    let idlemax = max(idlemax, idle)
  end
  let tpf0 = tpf
* effective window (and2 output), CKL and CK2 levels in this window
  let ter = -1
  let tef = -1
  let cklhi = -1
  let q2hi = -1
  meas tran ter when v(pen)=v(mi) rise=1 td=$&tsmp
  meas tran tef when v(pen)=v(mi) fall=1 td=$&ter
  meas tran cklhi max v(xp.ckl) from=$&tsmp to=$&tpf
  meas tran q2hi max v(q2) from=$&tsmp to=$&tpf
  let ewid = (tef-ter)*1e12
  let wvco = wid/(tck2_ps/2)
  let evco = ewid/(tck2_ps/2)
  echo "cyc2 $&k  pump_vco_periods $&wvco  eff_ps $&ewid  eff_vco_periods $&evco  ckl_max $&cklhi  q2_max $&q2hi"
  let emin = min(emin, ewid)
  let emax = max(emax, ewid)
  let cklmin = min(cklmin, cklhi)
  let ds = (tsmp-tref)*1e12
  let dt = (ttrk-tref)*1e12
  let ph = (tck-tsmp)*1e12
  let gap = (tpr-tsmp)*1e12
  let wid = (tpf-tpr)*1e12
  let before_fall = (treff-tpf)*1e12
  if (tref < 0) | (tsmp < tref) | (ttrk < tref) | (tpr < tsmp) | (tpf < tpr) | (tpf > treff) | (thi < tpr) | (thi > tpf) | (tpr - tlo > 50p)
    let nbad = nbad + 1
  end
  echo "cycle $&k  smp_delay_ps $&ds  trk_delay_ps $&dt  ck2_after_smp_ps $&ph  gap_ps $&gap  pump_ps $&wid  pump_end_to_refck_fall_ps $&before_fall"
  let wmin = min(wmin, wid)
  let wmax = max(wmax, wid)
  let gmin = min(gmin, gap)
  let gmax = max(gmax, gap)
  let dsmin = min(dsmin, ds)
  let dsmax = max(dsmax, ds)
  let k = k + 1
end
let pump_min_pct = 100*(wmin/tck2_ps - 1)
let pump_max_pct = 100*(wmax/tck2_ps - 1)
print wmin wmax pump_min_pct pump_max_pct gmin gmax dsmin dsmax
* PUMP between windows: highest level, and failed checks of the pulse shape
print idlemax nbad
let wmin_vco = wmin/(tck2_ps/2)
let wmax_vco = wmax/(tck2_ps/2)
let emin_vco = emin/(tck2_ps/2)
let emax_vco = emax/(tck2_ps/2)
print wmin_vco wmax_vco emin emax emin_vco emax_vco cklmin
* STRESS, |Vgs|, |Vgd|, |Vgb| of each device, after the first reference period
let sm = time gt 28.3n
let s_xmc = max(vecmax(abs(v(xp.vg)-v(xp.vddw))*sm), vecmax(abs(v(xp.vg)-0)*sm))
let s_xs1p = max(vecmax(abs(v(refck)-v(xp.s1))*sm), vecmax(abs(v(refck)-v(vdd))*sm))
let s_xs1n = max(vecmax(abs(v(refck)-v(xp.s1))*sm), vecmax(abs(v(refck)-0)*sm))
let s_xs2p = max(vecmax(abs(v(xp.s1)-v(smp))*sm), vecmax(abs(v(xp.s1)-v(vdd))*sm))
let s_xs2n = max(vecmax(abs(v(xp.s1)-v(smp))*sm), vecmax(abs(v(xp.s1)-0)*sm))
let s_xt1p = max(vecmax(abs(v(refck)-v(xp.t1))*sm), vecmax(abs(v(refck)-v(vdd))*sm))
let s_xt1n = max(vecmax(abs(v(refck)-v(xp.t1))*sm), vecmax(abs(v(refck)-0)*sm))
let s_xt2p = max(vecmax(abs(v(xp.t1)-v(xp.t2))*sm), vecmax(abs(v(xp.t1)-v(vdd))*sm))
let s_xt2n = max(vecmax(abs(v(xp.t1)-v(xp.t2))*sm), vecmax(abs(v(xp.t1)-0)*sm))
let s_xt3p = max(vecmax(abs(v(xp.t2)-v(trk))*sm), vecmax(abs(v(xp.t2)-v(vdd))*sm))
let s_xt3n = max(vecmax(abs(v(xp.t2)-v(trk))*sm), vecmax(abs(v(xp.t2)-0)*sm))
let s_xa1p = max(vecmax(abs(v(smp)-v(xp.a1))*sm), vecmax(abs(v(smp)-v(xp.vddw))*sm))
let s_xa1n = max(vecmax(abs(v(smp)-v(xp.a1))*sm), vecmax(abs(v(smp)-0)*sm))
let s_xa2p = max(vecmax(abs(v(xp.a1)-v(xp.a2))*sm), vecmax(abs(v(xp.a1)-v(xp.vddw))*sm))
let s_xa2n = max(vecmax(abs(v(xp.a1)-v(xp.a2))*sm), vecmax(abs(v(xp.a1)-0)*sm))
let s_xa3p = max(vecmax(abs(v(xp.a2)-v(xp.armb))*sm), vecmax(abs(v(xp.a2)-v(xp.vddw))*sm))
let s_xa3n = max(vecmax(abs(v(xp.a2)-v(xp.armb))*sm), vecmax(abs(v(xp.a2)-0)*sm))
let s_xa4p = max(vecmax(abs(v(xp.armb)-v(xp.arm))*sm), vecmax(abs(v(xp.armb)-v(xp.vddw))*sm))
let s_xa4n = max(vecmax(abs(v(xp.armb)-v(xp.arm))*sm), vecmax(abs(v(xp.armb)-0)*sm))
let s_xc0p = max(vecmax(abs(v(q2)-v(xp.cr))*sm), vecmax(abs(v(q2)-v(xp.vddw))*sm))
let s_xc0n = max(vecmax(abs(v(q2)-v(xp.cr))*sm), vecmax(abs(v(q2)-0)*sm))
let s_xcrp = max(vecmax(abs(v(xp.cr)-v(xp.ckr))*sm), vecmax(abs(v(xp.cr)-v(xp.vddw))*sm))
let s_xcrn = max(vecmax(abs(v(xp.cr)-v(xp.ckr))*sm), vecmax(abs(v(xp.cr)-0)*sm))
let s_xc1p = max(vecmax(abs(v(xp.ckr)-v(xp.cb))*sm), vecmax(abs(v(xp.ckr)-v(xp.vddw))*sm))
let s_xc1n = max(vecmax(abs(v(xp.ckr)-v(xp.cb))*sm), vecmax(abs(v(xp.ckr)-0)*sm))
let s_xc2p = max(vecmax(abs(v(xp.cb)-v(xp.ckl))*sm), vecmax(abs(v(xp.cb)-v(xp.vddw))*sm))
let s_xc2n = max(vecmax(abs(v(xp.cb)-v(xp.ckl))*sm), vecmax(abs(v(xp.cb)-0)*sm))
let s_xf0t1n = max(max(vecmax(abs(v(xp.cb)-v(xp.arm))*sm), vecmax(abs(v(xp.cb)-v(xp.f0m))*sm)), vecmax(abs(v(xp.cb)-0)*sm))
let s_xf0t1p = max(max(vecmax(abs(v(xp.ckl)-v(xp.arm))*sm), vecmax(abs(v(xp.ckl)-v(xp.f0m))*sm)), vecmax(abs(v(xp.ckl)-v(xp.vddw))*sm))
let s_xf0g1p1 = max(vecmax(abs(v(xp.f0m)-v(xp.f0mb))*sm), vecmax(abs(v(xp.f0m)-v(xp.vddw))*sm))
let s_xf0g1p2 = max(vecmax(abs(v(xp.arm)-v(xp.f0mb))*sm), vecmax(abs(v(xp.arm)-v(xp.vddw))*sm))
let s_xf0g1n1 = max(max(vecmax(abs(v(xp.arm)-v(xp.f0mb))*sm), vecmax(abs(v(xp.arm)-v(xp.f0g1s))*sm)), vecmax(abs(v(xp.arm)-0)*sm))
let s_xf0g1n2 = max(vecmax(abs(v(xp.f0m)-v(xp.f0g1s))*sm), vecmax(abs(v(xp.f0m)-0)*sm))
let s_xf0f1p = max(vecmax(abs(v(xp.f0mb)-v(xp.f0f1k))*sm), vecmax(abs(v(xp.f0mb)-v(xp.vddw))*sm))
let s_xf0f1n = max(vecmax(abs(v(xp.f0mb)-v(xp.f0f1k))*sm), vecmax(abs(v(xp.f0mb)-0)*sm))
let s_xf0f1tn = max(max(vecmax(abs(v(xp.ckl)-v(xp.f0f1k))*sm), vecmax(abs(v(xp.ckl)-v(xp.f0m))*sm)), vecmax(abs(v(xp.ckl)-0)*sm))
let s_xf0f1tp = max(max(vecmax(abs(v(xp.cb)-v(xp.f0f1k))*sm), vecmax(abs(v(xp.cb)-v(xp.f0m))*sm)), vecmax(abs(v(xp.cb)-v(xp.vddw))*sm))
let s_xf0t2n = max(max(vecmax(abs(v(xp.ckl)-v(xp.f0mb))*sm), vecmax(abs(v(xp.ckl)-v(xp.s0))*sm)), vecmax(abs(v(xp.ckl)-0)*sm))
let s_xf0t2p = max(max(vecmax(abs(v(xp.cb)-v(xp.f0mb))*sm), vecmax(abs(v(xp.cb)-v(xp.s0))*sm)), vecmax(abs(v(xp.cb)-v(xp.vddw))*sm))
let s_xf0ip = max(vecmax(abs(v(xp.s0)-v(xp.q0))*sm), vecmax(abs(v(xp.s0)-v(xp.vddw))*sm))
let s_xf0in = max(vecmax(abs(v(xp.s0)-v(xp.q0))*sm), vecmax(abs(v(xp.s0)-0)*sm))
let s_xf0f2p = max(vecmax(abs(v(xp.q0)-v(xp.f0f2k))*sm), vecmax(abs(v(xp.q0)-v(xp.vddw))*sm))
let s_xf0f2n = max(vecmax(abs(v(xp.q0)-v(xp.f0f2k))*sm), vecmax(abs(v(xp.q0)-0)*sm))
let s_xf0f2tn = max(max(vecmax(abs(v(xp.cb)-v(xp.f0f2k))*sm), vecmax(abs(v(xp.cb)-v(xp.s0))*sm)), vecmax(abs(v(xp.cb)-0)*sm))
let s_xf0f2tp = max(max(vecmax(abs(v(xp.ckl)-v(xp.f0f2k))*sm), vecmax(abs(v(xp.ckl)-v(xp.s0))*sm)), vecmax(abs(v(xp.ckl)-v(xp.vddw))*sm))
let s_xf0cl = max(vecmax(abs(v(xp.arm)-v(xp.s0))*sm), vecmax(abs(v(xp.arm)-v(xp.vddw))*sm))
let s_xfat1n = max(max(vecmax(abs(v(xp.cb)-v(xp.q0))*sm), vecmax(abs(v(xp.cb)-v(xp.fam))*sm)), vecmax(abs(v(xp.cb)-0)*sm))
let s_xfat1p = max(max(vecmax(abs(v(xp.ckl)-v(xp.q0))*sm), vecmax(abs(v(xp.ckl)-v(xp.fam))*sm)), vecmax(abs(v(xp.ckl)-v(xp.vddw))*sm))
let s_xfag1p1 = max(vecmax(abs(v(xp.fam)-v(xp.famb))*sm), vecmax(abs(v(xp.fam)-v(xp.vddw))*sm))
let s_xfag1p2 = max(vecmax(abs(v(xp.arm)-v(xp.famb))*sm), vecmax(abs(v(xp.arm)-v(xp.vddw))*sm))
let s_xfag1n1 = max(max(vecmax(abs(v(xp.arm)-v(xp.famb))*sm), vecmax(abs(v(xp.arm)-v(xp.fag1s))*sm)), vecmax(abs(v(xp.arm)-0)*sm))
let s_xfag1n2 = max(vecmax(abs(v(xp.fam)-v(xp.fag1s))*sm), vecmax(abs(v(xp.fam)-0)*sm))
let s_xfaf1p = max(vecmax(abs(v(xp.famb)-v(xp.faf1k))*sm), vecmax(abs(v(xp.famb)-v(xp.vddw))*sm))
let s_xfaf1n = max(vecmax(abs(v(xp.famb)-v(xp.faf1k))*sm), vecmax(abs(v(xp.famb)-0)*sm))
let s_xfaf1tn = max(max(vecmax(abs(v(xp.ckl)-v(xp.faf1k))*sm), vecmax(abs(v(xp.ckl)-v(xp.fam))*sm)), vecmax(abs(v(xp.ckl)-0)*sm))
let s_xfaf1tp = max(max(vecmax(abs(v(xp.cb)-v(xp.faf1k))*sm), vecmax(abs(v(xp.cb)-v(xp.fam))*sm)), vecmax(abs(v(xp.cb)-v(xp.vddw))*sm))
let s_xfat2n = max(max(vecmax(abs(v(xp.ckl)-v(xp.famb))*sm), vecmax(abs(v(xp.ckl)-v(xp.sa))*sm)), vecmax(abs(v(xp.ckl)-0)*sm))
let s_xfat2p = max(max(vecmax(abs(v(xp.cb)-v(xp.famb))*sm), vecmax(abs(v(xp.cb)-v(xp.sa))*sm)), vecmax(abs(v(xp.cb)-v(xp.vddw))*sm))
let s_xfaip = max(vecmax(abs(v(xp.sa)-v(xp.qa))*sm), vecmax(abs(v(xp.sa)-v(xp.vddw))*sm))
let s_xfain = max(vecmax(abs(v(xp.sa)-v(xp.qa))*sm), vecmax(abs(v(xp.sa)-0)*sm))
let s_xfaf2p = max(vecmax(abs(v(xp.qa)-v(xp.faf2k))*sm), vecmax(abs(v(xp.qa)-v(xp.vddw))*sm))
let s_xfaf2n = max(vecmax(abs(v(xp.qa)-v(xp.faf2k))*sm), vecmax(abs(v(xp.qa)-0)*sm))
let s_xfaf2tn = max(max(vecmax(abs(v(xp.cb)-v(xp.faf2k))*sm), vecmax(abs(v(xp.cb)-v(xp.sa))*sm)), vecmax(abs(v(xp.cb)-0)*sm))
let s_xfaf2tp = max(max(vecmax(abs(v(xp.ckl)-v(xp.faf2k))*sm), vecmax(abs(v(xp.ckl)-v(xp.sa))*sm)), vecmax(abs(v(xp.ckl)-v(xp.vddw))*sm))
let s_xfacl = max(vecmax(abs(v(xp.arm)-v(xp.sa))*sm), vecmax(abs(v(xp.arm)-v(xp.vddw))*sm))
let s_xq1p = max(vecmax(abs(v(xp.qa)-v(xp.nqa))*sm), vecmax(abs(v(xp.qa)-v(xp.vddw))*sm))
let s_xq1n = max(vecmax(abs(v(xp.qa)-v(xp.nqa))*sm), vecmax(abs(v(xp.qa)-0)*sm))
let s_xfbt1n = max(max(vecmax(abs(v(xp.cb)-v(xp.nqa))*sm), vecmax(abs(v(xp.cb)-v(xp.fbm))*sm)), vecmax(abs(v(xp.cb)-0)*sm))
let s_xfbt1p = max(max(vecmax(abs(v(xp.ckl)-v(xp.nqa))*sm), vecmax(abs(v(xp.ckl)-v(xp.fbm))*sm)), vecmax(abs(v(xp.ckl)-v(xp.vddw))*sm))
let s_xfbg1p = max(vecmax(abs(v(xp.fbm)-v(xp.fbmb))*sm), vecmax(abs(v(xp.fbm)-v(xp.vddw))*sm))
let s_xfbg1n = max(vecmax(abs(v(xp.fbm)-v(xp.fbmb))*sm), vecmax(abs(v(xp.fbm)-0)*sm))
let s_xfbf1p = max(vecmax(abs(v(xp.fbmb)-v(xp.fbf1k))*sm), vecmax(abs(v(xp.fbmb)-v(xp.vddw))*sm))
let s_xfbf1n = max(vecmax(abs(v(xp.fbmb)-v(xp.fbf1k))*sm), vecmax(abs(v(xp.fbmb)-0)*sm))
let s_xfbf1tn = max(max(vecmax(abs(v(xp.ckl)-v(xp.fbf1k))*sm), vecmax(abs(v(xp.ckl)-v(xp.fbm))*sm)), vecmax(abs(v(xp.ckl)-0)*sm))
let s_xfbf1tp = max(max(vecmax(abs(v(xp.cb)-v(xp.fbf1k))*sm), vecmax(abs(v(xp.cb)-v(xp.fbm))*sm)), vecmax(abs(v(xp.cb)-v(xp.vddw))*sm))
let s_xfbt2n = max(max(vecmax(abs(v(xp.ckl)-v(xp.fbmb))*sm), vecmax(abs(v(xp.ckl)-v(xp.sb))*sm)), vecmax(abs(v(xp.ckl)-0)*sm))
let s_xfbt2p = max(max(vecmax(abs(v(xp.cb)-v(xp.fbmb))*sm), vecmax(abs(v(xp.cb)-v(xp.sb))*sm)), vecmax(abs(v(xp.cb)-v(xp.vddw))*sm))
let s_xfbip = max(vecmax(abs(v(xp.sb)-v(xp.nqb))*sm), vecmax(abs(v(xp.sb)-v(xp.vddw))*sm))
let s_xfbin = max(vecmax(abs(v(xp.sb)-v(xp.nqb))*sm), vecmax(abs(v(xp.sb)-0)*sm))
let s_xfbf2p = max(vecmax(abs(v(xp.nqb)-v(xp.fbf2k))*sm), vecmax(abs(v(xp.nqb)-v(xp.vddw))*sm))
let s_xfbf2n = max(vecmax(abs(v(xp.nqb)-v(xp.fbf2k))*sm), vecmax(abs(v(xp.nqb)-0)*sm))
let s_xfbf2tn = max(max(vecmax(abs(v(xp.cb)-v(xp.fbf2k))*sm), vecmax(abs(v(xp.cb)-v(xp.sb))*sm)), vecmax(abs(v(xp.cb)-0)*sm))
let s_xfbf2tp = max(max(vecmax(abs(v(xp.ckl)-v(xp.fbf2k))*sm), vecmax(abs(v(xp.ckl)-v(xp.sb))*sm)), vecmax(abs(v(xp.ckl)-v(xp.vddw))*sm))
let s_xnp1 = max(vecmax(abs(v(xp.qa)-v(xp.pb))*sm), vecmax(abs(v(xp.qa)-v(xp.vddw))*sm))
let s_xnp2 = max(vecmax(abs(v(xp.nqb)-v(xp.pb))*sm), vecmax(abs(v(xp.nqb)-v(xp.vddw))*sm))
let s_xnn1 = max(max(vecmax(abs(v(xp.nqb)-v(xp.pb))*sm), vecmax(abs(v(xp.nqb)-v(xp.nm))*sm)), vecmax(abs(v(xp.nqb)-0)*sm))
let s_xnn2 = max(vecmax(abs(v(xp.qa)-v(xp.nm))*sm), vecmax(abs(v(xp.qa)-0)*sm))
let s_xpp = max(vecmax(abs(v(xp.pb)-v(pump))*sm), vecmax(abs(v(xp.pb)-v(xp.vddw))*sm))
let s_xpn = max(vecmax(abs(v(xp.pb)-v(pump))*sm), vecmax(abs(v(xp.pb)-0)*sm))
let s_and2_input = max(vecmax(abs(v(pump)-v(vddl))*sm), vecmax(abs(v(pump))*sm))
let pump_peak = vecmax(v(pump)*sm)
let pump_low = -vecmax(-v(pump)*sm)
print pump_peak pump_low
meas tran vddw_avg avg v(xp.vddw) from=28.3n to=166n
print vddw_avg
let stress_v = s_and2_input
let stress_v = max(stress_v, s_xmc)
let stress_v = max(stress_v, s_xs1p)
let stress_v = max(stress_v, s_xs1n)
let stress_v = max(stress_v, s_xs2p)
let stress_v = max(stress_v, s_xs2n)
let stress_v = max(stress_v, s_xt1p)
let stress_v = max(stress_v, s_xt1n)
let stress_v = max(stress_v, s_xt2p)
let stress_v = max(stress_v, s_xt2n)
let stress_v = max(stress_v, s_xt3p)
let stress_v = max(stress_v, s_xt3n)
let stress_v = max(stress_v, s_xa1p)
let stress_v = max(stress_v, s_xa1n)
let stress_v = max(stress_v, s_xa2p)
let stress_v = max(stress_v, s_xa2n)
let stress_v = max(stress_v, s_xa3p)
let stress_v = max(stress_v, s_xa3n)
let stress_v = max(stress_v, s_xa4p)
let stress_v = max(stress_v, s_xa4n)
let stress_v = max(stress_v, s_xc0p)
let stress_v = max(stress_v, s_xc0n)
let stress_v = max(stress_v, s_xcrp)
let stress_v = max(stress_v, s_xcrn)
let stress_v = max(stress_v, s_xc1p)
let stress_v = max(stress_v, s_xc1n)
let stress_v = max(stress_v, s_xc2p)
let stress_v = max(stress_v, s_xc2n)
let stress_v = max(stress_v, s_xf0t1n)
let stress_v = max(stress_v, s_xf0t1p)
let stress_v = max(stress_v, s_xf0g1p1)
let stress_v = max(stress_v, s_xf0g1p2)
let stress_v = max(stress_v, s_xf0g1n1)
let stress_v = max(stress_v, s_xf0g1n2)
let stress_v = max(stress_v, s_xf0f1p)
let stress_v = max(stress_v, s_xf0f1n)
let stress_v = max(stress_v, s_xf0f1tn)
let stress_v = max(stress_v, s_xf0f1tp)
let stress_v = max(stress_v, s_xf0t2n)
let stress_v = max(stress_v, s_xf0t2p)
let stress_v = max(stress_v, s_xf0ip)
let stress_v = max(stress_v, s_xf0in)
let stress_v = max(stress_v, s_xf0f2p)
let stress_v = max(stress_v, s_xf0f2n)
let stress_v = max(stress_v, s_xf0f2tn)
let stress_v = max(stress_v, s_xf0f2tp)
let stress_v = max(stress_v, s_xf0cl)
let stress_v = max(stress_v, s_xfat1n)
let stress_v = max(stress_v, s_xfat1p)
let stress_v = max(stress_v, s_xfag1p1)
let stress_v = max(stress_v, s_xfag1p2)
let stress_v = max(stress_v, s_xfag1n1)
let stress_v = max(stress_v, s_xfag1n2)
let stress_v = max(stress_v, s_xfaf1p)
let stress_v = max(stress_v, s_xfaf1n)
let stress_v = max(stress_v, s_xfaf1tn)
let stress_v = max(stress_v, s_xfaf1tp)
let stress_v = max(stress_v, s_xfat2n)
let stress_v = max(stress_v, s_xfat2p)
let stress_v = max(stress_v, s_xfaip)
let stress_v = max(stress_v, s_xfain)
let stress_v = max(stress_v, s_xfaf2p)
let stress_v = max(stress_v, s_xfaf2n)
let stress_v = max(stress_v, s_xfaf2tn)
let stress_v = max(stress_v, s_xfaf2tp)
let stress_v = max(stress_v, s_xfacl)
let stress_v = max(stress_v, s_xq1p)
let stress_v = max(stress_v, s_xq1n)
let stress_v = max(stress_v, s_xfbt1n)
let stress_v = max(stress_v, s_xfbt1p)
let stress_v = max(stress_v, s_xfbg1p)
let stress_v = max(stress_v, s_xfbg1n)
let stress_v = max(stress_v, s_xfbf1p)
let stress_v = max(stress_v, s_xfbf1n)
let stress_v = max(stress_v, s_xfbf1tn)
let stress_v = max(stress_v, s_xfbf1tp)
let stress_v = max(stress_v, s_xfbt2n)
let stress_v = max(stress_v, s_xfbt2p)
let stress_v = max(stress_v, s_xfbip)
let stress_v = max(stress_v, s_xfbin)
let stress_v = max(stress_v, s_xfbf2p)
let stress_v = max(stress_v, s_xfbf2n)
let stress_v = max(stress_v, s_xfbf2tn)
let stress_v = max(stress_v, s_xfbf2tp)
let stress_v = max(stress_v, s_xnp1)
let stress_v = max(stress_v, s_xnp2)
let stress_v = max(stress_v, s_xnn1)
let stress_v = max(stress_v, s_xnn2)
let stress_v = max(stress_v, s_xpp)
let stress_v = max(stress_v, s_xpn)
print s_xmc s_xs1p s_xs1n s_xs2p s_xs2n s_xt1p s_xt1n s_xt2p s_xt2n s_xt3p s_xt3n s_xa1p s_xa1n s_xa2p s_xa2n s_xa3p s_xa3n s_xa4p s_xa4n s_xc0p s_xc0n s_xcrp s_xcrn s_xc1p s_xc1n s_xc2p s_xc2n s_xf0t1n s_xf0t1p s_xf0g1p1 s_xf0g1p2 s_xf0g1n1 s_xf0g1n2 s_xf0f1p s_xf0f1n s_xf0f1tn s_xf0f1tp s_xf0t2n s_xf0t2p s_xf0ip s_xf0in s_xf0f2p s_xf0f2n s_xf0f2tn s_xf0f2tp s_xf0cl s_xfat1n s_xfat1p s_xfag1p1 s_xfag1p2 s_xfag1n1 s_xfag1n2 s_xfaf1p s_xfaf1n s_xfaf1tn s_xfaf1tp s_xfat2n s_xfat2p s_xfaip s_xfain s_xfaf2p s_xfaf2n s_xfaf2tn s_xfaf2tp s_xfacl s_xq1p s_xq1n s_xfbt1n s_xfbt1p s_xfbg1p s_xfbg1n s_xfbf1p s_xfbf1n s_xfbf1tn s_xfbf1tp s_xfbt2n s_xfbt2p s_xfbip s_xfbin s_xfbf2p s_xfbf2n s_xfbf2tn s_xfbf2tp s_xnp1 s_xnp2 s_xnn1 s_xnn2 s_xpp s_xpn s_and2_input
print stress_v
.endc
.end
