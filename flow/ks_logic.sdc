# Constraints of the control logic (ks_logic) for the stock OpenROAD flow on sky130hd.
# Times in ns, loads in pF. The crossings are described in doc/logic.md, "Clocks for the flow".
current_design ks_logic

# ---- Clocks ------------------------------------------------------------------------------------
# CKLOG, half the reference: 60-62.5 MHz
create_clock -name clk -period 16.0 [get_ports clk]
# TAP16, the VCO over 16. The band search runs the VCO in every band, up to 4.56 GHz
# (vco.f_hi_ghz at ff), so 285 MHz rather than the 250 MHz of the top of the tuning range.
create_clock -name tap16 -period 3.5 [get_ports tap16]
# DIVCK, the VCO over 32: it clocks only the first stage of ks_activity's divide-by-eight.
create_clock -name divck -period 7.0 [get_ports divck]

# The later stages of both ripple counters are clocked by the stage before them and carry no
# clock here: they only toggle, and their value is read in the clk domain once it is at rest.

# The three clocks are unrelated until the loop locks, and every crossing between them is built
# for that: clk to tap16, the window (gate) through two tap16 flops, and the counter's clear,
# which changes only while that window is closed; tap16 to clk, the count, read 3 clk after the
# window closes, when it has been at rest for two tap16 periods and the ripple; divck to clk, the
# divided DIVCK through a two-flop synchroniser (ks_activity). The synchronised reset also reaches
# the tap16 and divck flops: the window's flops hold 0 on either side of its release, and the
# divider runs free, so a late release only moves its phase.
set_clock_groups -asynchronous -group {clk} -group {tap16} -group {divck}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Ports ------------------------------------------------------------------------------------
set clk_period 16.0
set data_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set async_inputs [get_ports {rst_n pfd_up pfd_dn}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The register port is written on the clk edge (doc/logic.md): a quarter of the period each side
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
# The outputs are registered (reg_rdata and band through a mux) and read by the host on clk
# or held as levels by the analog blocks
set_output_delay -clock clk -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n asserts at once and is released through ks_reset_sync's two flops; pfd_up and pfd_dn
# reach only the asynchronous set of one flop each (ks_pulse_catch), read through two flops.
set_false_path -from $async_inputs
