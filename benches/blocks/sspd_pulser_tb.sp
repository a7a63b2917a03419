ks_pulser: track pulse, gap and pump window from REFCK
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_pulser.spice
.param supply=1.8
.temp 27
.option method=trap

VDD VDD 0 {supply}
VSS VSS 0 0
RH1 VDD HALF 1meg
RH2 HALF 0 1meg

* REFCK from a kit inverter driven with 50 ps edges
VREF REFIN 0 pulse({supply} 0 1n 50p 50p {4.0815n-50p} 8.163n)
XREF REFIN VSS VSS VDD VDD REFCK sky130_fd_sc_hd__inv_4

XP REFCK SAMP PUMP VDD VSS ks_pulser
* LOADS: two switch clock inputs and the CKB inverter on SAMP, the pump's enable gate on PUMP
XLCKB SAMP VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_4
XLS1 SAMP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XLP PUMP SSEN VSS VSS VDD VDD PEN sky130_fd_sc_hd__and2_1
VSSEN SSEN 0 {supply}

.tran 2p 10n
.control
run
meas tran t_ref when v(refck)=v(half) rise=1
meas tran t_samp_r when v(samp)=v(half) rise=1
meas tran t_samp_f when v(samp)=v(half) fall=1
meas tran t_pump_r when v(pump)=v(half) rise=1
meas tran t_pump_f when v(pump)=v(half) fall=1
let track_ns = (t_samp_f - t_samp_r) * 1e9
let samp_delay_ns = (t_samp_f - t_ref) * 1e9
let gap_ns = (t_pump_r - t_samp_f) * 1e9
let pump_ns = (t_pump_f - t_pump_r) * 1e9
print track_ns samp_delay_ns gap_ns pump_ns
meas tran idd avg i(vdd) from=1n to=9.163n
write sspd_pulser.raw
.endc
.end
