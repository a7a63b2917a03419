ks_vco: the amplitude loop's two amplifiers, input offset (DC, ss, 125 C)
* Each amplifier as in ks_vco, its output held at the tail gate's running level (1.02 V at ss), the
* detector input swept about the replica's. The offset is where the output current crosses zero. The
* search amplifier on its 60 uA (an ideal source), the lock amplifier on its own tail from ks_vco's
* lock mirror. The two offsets apart are how far the lock amplifier moves the held amplitude after the
* hand-over (design note on the amplitude loop at the hand-over). Other corners: change the .lib
* section, .temp, supply, vrep and the held output (tt: 27 C, 1.8 V, 0.97 V, 1.073 V; ff: -40 C,
* 1.89 V, 1.06 V, 1.160 V).
* Run: cd benches/blocks && ngspice -b vco_amp_offset_tb.sp
.param supply=1.71
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125

vdd vdd 0 {supply}
vrep vrep 0 0.9146
epk vpk vrep dv 0 1
vdv dv 0 0

* LOCK AMPLIFIER: its tail from the loop bias as in ks_vco
iin ibvco 0 100u
XMD ibvco ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMB6 nlock ibvco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB7 nlock nlock 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBL ota_tail nlock lock_s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBM lock_s nlock 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA1 ota_d1 vpk ota_tail 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMA2 lock_o vrep ota_tail 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMA3 ota_d1 ota_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 lock_o ota_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlock lock_o 0 1.0207

* SEARCH AMPLIFIER
itail srch_tail 0 60u
XMQ1 srch_d1 vpk srch_tail 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMQ2 srch_o vrep srch_tail 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMQ3 srch_d1 srch_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ4 srch_o srch_d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsrch srch_o 0 1.0207

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
dc vdv -0.08 0.08 0.0005
let ilock = -i(vlock)
let isrch = -i(vsrch)
meas dc lock_offset find v(dv) when ilock=0
meas dc search_offset find v(dv) when isrch=0
let apart = lock_offset - search_offset
print apart
.endc
.end
