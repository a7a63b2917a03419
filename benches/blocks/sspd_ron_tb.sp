ks_bootsw: on-resistance across the input swing, and the aperture from slow ramps
* Corner: change the .lib section, .temp and supply together (tt 1.8 V 27 C; ss 1.71 V 125 C;
* ff 1.89 V -40 C). IN from an ideal source. Periods 1-10: IN held at supply/2 - 0.45 V up to
* supply/2 + 0.45 V in 0.1 V steps, 10 uA drawn from OUT from 1 ns into each track; ron read at the
* end of each track. Periods 11-12: a 0.5 V/ns ramp rising, then falling, through supply/2 at
* CKB's rise; the held value against the ramp gives the sampling instant.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ks_bootsw.spice
.param supply=1.8
.temp 27
.param tref=8.163265n half={tref/2} t0=1n tr=100p sk=0 slope=0.5e9
.option method=trap

VDD VDD 0 {supply}
VSS VSS 0 0
IB VDD NB 20u
XMB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCKS as in sspd_bootsw_tb.sp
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
Cw_ck CK VSS 8f $ wire estimate
Cw_ckb CKB VSS 8f $ wire estimate

* INPUT: ten levels, then the two ramps
VIN IN 0 pwl(0 {supply/2-0.45}
+ {t0+1*tref-1n} {supply/2-0.45} {t0+1*tref-0.9n} {supply/2-0.35}
+ {t0+2*tref-1n} {supply/2-0.35} {t0+2*tref-0.9n} {supply/2-0.25}
+ {t0+3*tref-1n} {supply/2-0.25} {t0+3*tref-0.9n} {supply/2-0.15}
+ {t0+4*tref-1n} {supply/2-0.15} {t0+4*tref-0.9n} {supply/2-0.05}
+ {t0+5*tref-1n} {supply/2-0.05} {t0+5*tref-0.9n} {supply/2+0.05}
+ {t0+6*tref-1n} {supply/2+0.05} {t0+6*tref-0.9n} {supply/2+0.15}
+ {t0+7*tref-1n} {supply/2+0.15} {t0+7*tref-0.9n} {supply/2+0.25}
+ {t0+8*tref-1n} {supply/2+0.25} {t0+8*tref-0.9n} {supply/2+0.35}
+ {t0+9*tref-1n} {supply/2+0.35} {t0+9*tref-0.9n} {supply/2+0.45}
+ {t0+10*tref+half-0.3/slope} {supply/2+0.45} {t0+10*tref+half-0.3/slope+1p} {supply/2-0.3}
+ {t0+10*tref+half+0.3/slope} {supply/2+0.3} {t0+11*tref+half-0.3/slope} {supply/2+0.3}
+ {t0+11*tref+half+0.3/slope} {supply/2-0.3})

XSW IN OUT CK CKB NB VDD VSS ks_bootsw
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ hold, the pump's input
Cw_out OUT VSS 2f $ wire estimate
* test current in each of the ten tracks, from 1 ns after switch-on to 0.2 ns before sampling
ITEST OUT VSS pwl(0 0
+ {t0+0*tref+1n} 0 {t0+0*tref+1.2n} 10u {t0+0*tref+half-0.2n} 10u {t0+0*tref+half-0.1n} 0
+ {t0+1*tref+1n} 0 {t0+1*tref+1.2n} 10u {t0+1*tref+half-0.2n} 10u {t0+1*tref+half-0.1n} 0
+ {t0+2*tref+1n} 0 {t0+2*tref+1.2n} 10u {t0+2*tref+half-0.2n} 10u {t0+2*tref+half-0.1n} 0
+ {t0+3*tref+1n} 0 {t0+3*tref+1.2n} 10u {t0+3*tref+half-0.2n} 10u {t0+3*tref+half-0.1n} 0
+ {t0+4*tref+1n} 0 {t0+4*tref+1.2n} 10u {t0+4*tref+half-0.2n} 10u {t0+4*tref+half-0.1n} 0
+ {t0+5*tref+1n} 0 {t0+5*tref+1.2n} 10u {t0+5*tref+half-0.2n} 10u {t0+5*tref+half-0.1n} 0
+ {t0+6*tref+1n} 0 {t0+6*tref+1.2n} 10u {t0+6*tref+half-0.2n} 10u {t0+6*tref+half-0.1n} 0
+ {t0+7*tref+1n} 0 {t0+7*tref+1.2n} 10u {t0+7*tref+half-0.2n} 10u {t0+7*tref+half-0.1n} 0
+ {t0+8*tref+1n} 0 {t0+8*tref+1.2n} 10u {t0+8*tref+half-0.2n} 10u {t0+8*tref+half-0.1n} 0
+ {t0+9*tref+1n} 0 {t0+9*tref+1.2n} 10u {t0+9*tref+half-0.2n} 10u {t0+9*tref+half-0.1n} 0)

.tran 2p {t0+11*tref+half+1n} 0 5p
.control
run
let ron = (v(in) - v(out))/10e-6
let rv = vector(10)
let vv = vector(10)
let k = 0
while k < 10
  let tt = 1e-9 + k*8.163265e-9 + 4.0816e-9 - 0.3e-9
  meas tran rk find ron at=$&tt
  meas tran vk find v(in) at=$&tt
  let rv[k] = rk
  let vv[k] = vk
  let k = k + 1
end
print vv[0] vv[9] rv[0] rv[1] rv[2] rv[3] rv[4] rv[5] rv[6] rv[7] rv[8] rv[9]
let rmean = mean(rv)
let spread_pct = (vecmax(rv) - vecmin(rv))/rmean*100
print rmean spread_pct
* aperture: sampling instants of the rising and falling ramps
let vmid = v(vdd)[0]/2
meas tran tck1 find time when v(ckb)=$&vmid rise=11
meas tran tck2 find time when v(ckb)=$&vmid rise=12
let th1 = tck1 + 0.5e-9
let th2 = tck2 + 0.5e-9
meas tran vh1 find v(out) at=$&th1
meas tran vh2 find v(out) at=$&th2
let t1a = tck1 - 0.6e-9
let t2a = tck2 - 0.6e-9
meas tran ts1 find time when v(in)=$&vh1 rise=1 from=$&t1a
meas tran ts2 find time when v(in)=$&vh2 fall=1 from=$&t2a
let tap_rise = ts1 - tck1
let tap_fall = ts2 - tck2
let tap = (tap_rise + tap_fall)/2
* pedestal: held value against the input at the mean instant
let tm1 = tck1 + tap
let tm2 = tck2 + tap
meas tran vi1 find v(in) at=$&tm1
meas tran vi2 find v(in) at=$&tm2
let ped_rise = vh1 - vi1
let ped_fall = vh2 - vi2
print tap_rise tap_fall tap ped_rise ped_fall
write sspd_ron.raw
.endc
.end
