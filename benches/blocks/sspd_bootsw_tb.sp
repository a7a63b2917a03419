ks_bootsw: switch and dummy on one AC-coupled input, step, mean, load by half, tracking, stress
* Corner: change the .lib section, .temp and supply together (tt 1.8 V 27 C; ss 1.71 V 125 C;
* ff 1.89 V -40 C). Tank sine through 50 ohm and the SSPD's coupling and bias; CK and CKB from
* their own inverter chains (sk: CK's delay against CKB). ts: the source's rising crossing, by default
* near the lock phase at tt (the sampling instant 10 ps from IN's crossing of VDD/2).
* force=1 holds OUT at vpre before each switch-on (held difference), released at the CK edge.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ks_bootsw.spice
.param supply=1.8
.temp 27
.param tref=8.163265n half={tref/2} t0=1n tr=100p sk=0 famp=0.48 fvco={32/tref}
.param ts={t0+half+170p} force=0 vpre=0.5
.option method=trap

VDD VDD 0 {supply}
VSS VSS 0 0

* TANK SIDE, one input of the SSPD
VSRC SRC 0 sin({supply/2} {famp} {fvco} 0 0 {-360*fvco*ts})
RSRC SRC T 50
VAM T TC 0
XCC IN TC sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ coupling, bottom plate on the tank side
XRT VDD IN VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
XRB IN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ 20 kohm
Cw_in IN VSS 10f $ wire estimate, 100 um of input routing

* PUMP BIAS DIODE
IB VDD NB 20u
XMB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCKS, reference and its inverse, each through two sized inverters
VREF R 0 pulse({supply} 0 {t0} {tr} {tr} {half-tr} {tref})
VREFB RB 0 pulse(0 {supply} {t0+sk} {tr} {tr} {half-tr} {tref})
XB1N B1 R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1P B1 R VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N CKB B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
XB2P CKB B1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XC1N C1 RB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1P C1 RB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2N CK C1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
XC2P CK C1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
Cw_ck CK VSS 8f $ wire estimate, 80 um to switch and dummy
Cw_ckb CKB VSS 8f $ wire estimate, 80 um to switch and dummy

* SWITCH AND DUMMY on the same input, clocks swapped
XSW IN OUT CK CKB NB VDD VSS ks_bootsw
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ hold, the pump's input
Cw_out OUT VSS 2f $ wire estimate, 20 um to the pump
XDUM IN OUTD CKB CK NB VDD VSS ks_bootsw
XCHD OUTD VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ dummy hold, as the pump's input
Cw_outd OUTD VSS 2f $ wire estimate, 20 um

* HELD DIFFERENCE, forced before each switch-on from the third on
VFORCE FORCE 0 pwl(0 0 {t0+2*tref-0.4n} 0 {t0+2*tref-0.39n} {force} {t0+2*tref} {force} {t0+2*tref+10p} 0
+ {t0+3*tref-0.4n} 0 {t0+3*tref-0.39n} {force} {t0+3*tref} {force} {t0+3*tref+10p} 0)
VPRE PRE 0 {vpre}
SPRE PRE OUT FORCE 0 SWMOD
.model SWMOD sw vt=0.5 vh=0.01 ron=100 roff=1e12

.tran 1p {t0+4*tref+0.3n} 0 2p
.control
run
let tvco = 1/3.92e9
* main switch-on (CK rise) and sampling (CKB rise) in the last reference period
meas tran ton find time when v(ck)=0.9 rise=4
meas tran tsamp find time when v(ckb)=0.9 rise=4
meas tran tckb_fall find time when v(ckb)=0.9 fall=4
let ta = ton - tvco
let tb = ton + tvco
meas tran m_before avg v(in) from=$&ta to=$&ton
meas tran m_after avg v(in) from=$&ton to=$&tb
let step_on = m_after - m_before
let tc = tsamp - tvco
let td = tsamp + tvco
meas tran d_before avg v(in) from=$&tc to=$&tsamp
meas tran d_after avg v(in) from=$&tsamp to=$&td
let step_dummy = d_after - d_before
let tp = ton + 8.163265e-9
meas tran in_mean avg v(in) from=$&ton to=$&tp
let mean_err = in_mean - 0.5*v(vdd)[0]
meas tran in_min min v(in) from=$&ton to=$&tp
meas tran in_max max v(in) from=$&ton to=$&tp
* tracking: end of track and held value
let te = tsamp - 5e-12
meas tran vin_end find v(in) at=$&te
meas tran vout_end find v(out) at=$&te
let track_err = abs(vin_end - vout_end)
let th1 = tsamp + 0.2e-9
let th2 = tsamp + 4.0e-9
meas tran vhold1 find v(out) at=$&th1
meas tran vhold2 find v(out) at=$&th2
let droop = vhold2 - vhold1
* load seen through the coupling capacitor, 14 VCO cycles inside each half
let w = 2*pi*3.92e9
let cs = cos(w*time)
let sn = sin(w*time)
let vr = v(t)*cs
let vi = -v(t)*sn
let ir = i(vam)*cs
let ii = -i(vam)*sn
let t1 = ton + 0.3e-9
let t2 = t1 + 14*tvco
meas tran vr_t integ vr from=$&t1 to=$&t2
meas tran vi_t integ vi from=$&t1 to=$&t2
meas tran ir_t integ ir from=$&t1 to=$&t2
meas tran ii_t integ ii from=$&t1 to=$&t2
let t3 = tsamp + 0.3e-9
let t4 = t3 + 14*tvco
meas tran vr_h integ vr from=$&t3 to=$&t4
meas tran vi_h integ vi from=$&t3 to=$&t4
meas tran ir_h integ ir from=$&t3 to=$&t4
meas tran ii_h integ ii from=$&t3 to=$&t4
* i(vam) runs from T into the capacitor; Y = I/V
let c_track = (ii_t*vr_t - ir_t*vi_t)/(vr_t^2 + vi_t^2)/w
let c_hold = (ii_h*vr_h - ir_h*vi_h)/(vr_h^2 + vi_h^2)/w
let c_diff = c_track - c_hold
let ampin = in_max - in_min
print step_on step_dummy mean_err in_min in_max track_err vhold1 droop c_track c_hold c_diff
print ton tsamp tckb_fall
write sspd_bootsw.raw
.endc
.end
