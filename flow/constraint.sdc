# Sequencer timing: CLK at 200 MHz, gated by u_cg, with a 5% derate.
current_design verda_seq

create_clock -name clk -period 5.0 [get_ports CLK]

# The gated clock is the master of every flop. OpenSTA would otherwise trace
# its latency through the enable's registers.
create_generated_clock -name gclk -source [get_ports CLK] -combinational [get_pins u_cg/X]

# Note that the enable comes from flops on gclk, so OpenSTA breaks that loop
# at u_cg_en and leaves the enable path to u_cg/A untimed here. flow/enable.tcl
# times it on a copy with the loop cut at u_cg/A.

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PD and RST_N are asynchronous. Their releases are retimed by the reset
# synchronisers, and the clock gate takes a runt that only the first stage can see.
set_false_path -from [get_ports {PD RST_N}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {CLK PD RST_N}]
set_load 0.02 [get_ports {READY KICK KICKR}]
# PDA: the analog blocks' power-down gates and the core's wiring to them
set_load 1.0 [get_ports PDA]
