two-level hierarchy for the flattener and ngspice naming
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include two_level_cells.spice
.temp 27

VDD vdd 0 1.8
VA a 0 pulse(0 1.8 0.1n 20p 20p 0.5n 1n)
VB boot 0 1.2
XTOP a y boot vdd 0 ks_outer wn=2

.option method=trap
.save all
.tran 5p 1n
.control
run
write two_level.raw
.endc
.end
