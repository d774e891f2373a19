# Setup and hold of the clock gate's enable (cg_en into u_cg/A) at one corner.
# The enable comes from flops on gclk, so the full netlist has a loop through u_cg and OpenSTA leaves
# this path untimed. We cut u_cg/A from cg_en, hold it at 1 so gclk still runs, and time cg_en at an
# output port against CLK's edges at u_cg/B: it must settle before CLK rises and change only after
# CLK has fallen.
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# cut
set block [ord::get_db_block]
set gate [$block findInst u_cg]
set enable [$gate findITerm A]
set net [$block findNet cg_en]
if {$gate eq "NULL" || $enable eq "NULL" || $net eq "NULL" || [$enable getNet] ne $net} {
  error "enable.tcl: u_cg/A is not on net cg_en"
}
$gate setDoNotTouch 0
$net setDoNotTouch 0
$enable disconnect
set tied [odb::dbNet_create $block cg_tied]
[odb::dbBTerm_create $tied cg_tied] setIoType INPUT
$enable connect $tied
[odb::dbBTerm_create $net cg_en_out] setIoType OUTPUT

read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_case_analysis 1 [get_ports cg_tied]
set_load [get_property [get_lib_pins */sky130_fd_sc_hd__and2_2/A] capacitance] [get_ports cg_en_out]

# CLK's own edges at the gate (the first search builds the graph)
sta::worst_slack_cmd max
set clk_pin [get_pins u_cg/B]
set rise_early [get_property $clk_pin arrival_min_rise]
set fall_late [expr {[get_property $clk_pin arrival_max_fall] - 2.5}]
set_output_delay -max [expr {-$rise_early}] -clock clk [get_ports cg_en_out]
set_output_delay -min [expr {-$fall_late}] -clock clk -clock_fall -add_delay [get_ports cg_en_out]

report_checks -path_delay max -to [get_ports cg_en_out] -format full_clock_expanded
report_checks -path_delay min -to [get_ports cg_en_out] -format full_clock_expanded
foreach delay {max min} {
  set paths [find_timing_paths -to [get_ports cg_en_out] -path_delay $delay]
  if {[llength $paths] != 1} {
    error "enable.tcl: [llength $paths] $delay paths to cg_en_out"
  }
  puts "enable slack $delay [format %.4f [get_property [lindex $paths 0] slack]]"
}
