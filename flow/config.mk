# ORFS configuration of the sequencer, read by flow/run.sh (make -f $FLOW_HOME/Makefile).
export DESIGN_NAME = verda_seq
export PLATFORM    = sky130hd

# The flow starts from the netlist of syn/verda_seq.ys (make seq), which is
# also the one written to SPICE for the transistor-level benches.
export SYNTH_NETLIST_FILES = $(VERDA_ROOT)/build/seq/verda_seq.v
export SDC_FILE            = $(VERDA_ROOT)/flow/constraint.sdc
# The platform's grid with the macro's supply names (written by flow/run.sh)
export PDN_TCL             = $(WORK_HOME)/pdn.tcl
export PWR_NETS_VOLTAGES   = VPWR 1.8
export GND_NETS_VOLTAGES   = VGND 0.0
export PRE_FLOORPLAN_TCL   = $(VERDA_ROOT)/flow/keep.tcl

# Slow and fast corners for repair, each at its colder Liberty (flow/run.sh
# also times the hot ones)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The ports connect to the macro's own blocks. PD must reach READY through
# exactly one gate, so no port buffers.
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.50
export TNS_END_PERCENT  = 100

# No clock tree: u_cg drives the 20 flops itself, as in the synthesised
# netlist. Given CLK alone, TritonCTS skips it (one sink). A tree on gclk put
# its fall edge 0.3 to 0.4 ns behind its rise at the slow corner, and the
# half-cycle paths from the falling-edge flops missed by up to 0.12 ns.
export CTS_ARGS = -clk_nets CLK
