# mk/seq.mk: the wake-up sequencer verda_seq.
#   make seq       build/seq/verda_seq.v (gate level) and build/seq/verda_seq.spice
#                  (.subckt of kit cells) from rtl/verda_seq.sv through syn/verda_seq.ys
#   make seq-test  self-checking Icarus bench on the RTL and on the gate-level netlist
#   make seq-tran  transistor-level transient of build/seq/verda_seq.spice (ngspice, tt)
#   make seq-bench the sign-off's seq bench by hand (seq.failures, seq.reset_unknowns)
#   make seq-flow  the sign-off's flow bench by hand (OpenROAD, sky130hd, slow and fast)
# Needs PDK_ROOT in the environment (PDK defaults to sky130A). Run from the
# repository root; everything generated goes to build/seq.

PDK        ?= sky130A
SEQ_B      := build/seq
SEQ_HD     := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
SEQ_LIB    := $(SEQ_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLSP := $(SEQ_HD)/spice/sky130_fd_sc_hd.spice
SEQ_CELLBB := $(SEQ_HD)/verilog/sky130_fd_sc_hd__blackbox.v
SEQ_CELLV  := $(SEQ_HD)/verilog/primitives.v $(SEQ_HD)/verilog/sky130_fd_sc_hd.v
SEQ_MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/combined
SEQ_PORTS  := CLK PD RST_N READY KICK KICKR PDA VPWR VGND

.PHONY: seq seq-test seq-tran seq-kit seq-bench seq-flow

# Every kit file the flow reads must exist: a missing one stops the build.
seq-kit:
	@test -n "$(PDK_ROOT)" || { echo "seq: PDK_ROOT is not set" >&2; exit 1; }
	@for f in $(SEQ_LIB) $(SEQ_CELLSP) $(SEQ_CELLBB) $(SEQ_CELLV) $(SEQ_MODELS)/sky130.lib.spice; do \
	  test -f $$f || { echo "seq: missing kit file $$f" >&2; exit 1; }; done

$(SEQ_B):
	mkdir -p $@

# Links to the kit (not copies), so that the Yosys script and the ngspice deck
# can name fixed paths inside build/seq.
$(SEQ_B)/kit_tt.lib: | seq-kit $(SEQ_B)
	ln -sfn $(SEQ_LIB) $@
$(SEQ_B)/kit_cells.spice: | seq-kit $(SEQ_B)
	ln -sfn $(SEQ_CELLSP) $@
$(SEQ_B)/kit_models: | seq-kit $(SEQ_B)
	ln -sfn $(SEQ_MODELS) $@

# Kit cell views for write_spice, generated from the kit itself:
#  kit_spice_stubs.v  blackbox of each cell with its ports in the order of the
#                     kit's .subckt line (inputs, VGND VNB VPB VPWR, outputs);
#  kit_pwr_map.v      techmap that gives every cell instance VPWR = VPB = 1 and
#                     VGND = VNB = 0; write_spice names those nets VPWR and VGND.
# Port directions come from the kit's Verilog blackboxes; cells with any other
# supply pin (the lpflow cells) are left out, and synthesis does not use them.
define SEQ_KIT_AWK
FNR == NR {
  if ($$1 == "module") { m = $$2; sub(/\(.*/, "", m) }
  if ($$1 == "output" || $$1 == "input") { p = $$2; sub(/;.*/, "", p); dir[m "," p] = $$1 }
  next
}
$$1 == ".subckt" && $$2 ~ /^sky130_fd_sc_hd__/ {
  c = $$2; np = 0; ok = 1; ports = ""; body = ""; conn = ""
  for (i = 3; i <= NF; i++) {
    p = $$i
    if (p == "VPWR" || p == "VPB") { d = "pwr1" }
    else if (p == "VGND" || p == "VNB") { d = "pwr0" }
    else if ((c "," p) in dir) { d = dir[c "," p] }
    else { ok = 0; break }
    kind[i] = d
  }
  if (!ok) next
  if (mode == "stub") {
    printf "(* blackbox *)\nmodule %s (", c
    for (i = 3; i <= NF; i++) printf "%s%s", (i > 3 ? ", " : ""), $$i
    printf ");\n"
    for (i = 3; i <= NF; i++) printf "  %s %s;\n", (kind[i] ~ /^pwr/ ? "inout" : kind[i]), $$i
    printf "endmodule\n\n"
  } else {
    printf "module %s (", c; sep = ""
    for (i = 3; i <= NF; i++) if (kind[i] !~ /^pwr/) { printf "%s%s", sep, $$i; sep = ", " }
    printf ");\n"
    for (i = 3; i <= NF; i++) if (kind[i] !~ /^pwr/) printf "  %s %s;\n", kind[i], $$i
    printf "  (* techmap_chtype = \"%s\" *)\n  _TECHMAP_PLACEHOLDER_ _TECHMAP_REPLACE_ (", c; sep = ""
    for (i = 3; i <= NF; i++) {
      printf "%s.%s(%s)", sep, $$i, (kind[i] == "pwr1" ? "1'b1" : (kind[i] == "pwr0" ? "1'b0" : $$i)); sep = ", "
    }
    printf ");\nendmodule\n\n"
  }
}
endef
export SEQ_KIT_AWK

$(SEQ_B)/kit_spice_stubs.v: mk/seq.mk | seq-kit $(SEQ_B)
	awk -v mode=stub "$$SEQ_KIT_AWK" $(SEQ_CELLBB) $(SEQ_CELLSP) > $@.tmp
	grep -q "module sky130_fd_sc_hd__dfrtp_1 (CLK, D, RESET_B, VGND, VNB, VPB, VPWR, Q)" $@.tmp
	mv $@.tmp $@
$(SEQ_B)/kit_pwr_map.v: mk/seq.mk | seq-kit $(SEQ_B)
	awk -v mode=map "$$SEQ_KIT_AWK" $(SEQ_CELLBB) $(SEQ_CELLSP) > $@.tmp
	grep -q "module sky130_fd_sc_hd__dfrtp_1 (CLK, D, RESET_B, Q)" $@.tmp
	mv $@.tmp $@

# Synthesis. The checks after Yosys stop the build if the .subckt line is not
# the macro's pin order, if a cell line has an unconnected pin other than a tie
# cell's unused output, or if write_spice had to join two nets with a source.
seq: $(SEQ_B)/verda_seq.v $(SEQ_B)/verda_seq.spice

$(SEQ_B)/verda_seq.v $(SEQ_B)/verda_seq.spice &: rtl/verda_seq.sv syn/verda_seq.ys \
    $(SEQ_B)/kit_tt.lib $(SEQ_B)/kit_spice_stubs.v $(SEQ_B)/kit_pwr_map.v
	rm -f $(SEQ_B)/verda_seq.v $(SEQ_B)/verda_seq.spice
	TMPDIR=/tmp yosys -q -l $(SEQ_B)/yosys.log -s syn/verda_seq.ys
	@grep -qx '.SUBCKT verda_seq $(SEQ_PORTS)' $(SEQ_B)/verda_seq.spice || \
	  { echo "seq: .subckt pins are not: $(SEQ_PORTS)" >&2; rm -f $(SEQ_B)/verda_seq.spice; exit 1; }
	@! grep -n '^V' $(SEQ_B)/verda_seq.spice || \
	  { echo "seq: write_spice joined nets with a source" >&2; rm -f $(SEQ_B)/verda_seq.spice; exit 1; }
	@! grep -n '_NC' $(SEQ_B)/verda_seq.spice | grep -v 'sky130_fd_sc_hd__conb_1$$' || \
	  { echo "seq: unconnected cell pin" >&2; rm -f $(SEQ_B)/verda_seq.spice; exit 1; }
	@echo "seq: $$(grep -c '^X' $(SEQ_B)/verda_seq.spice) kit cells in $(SEQ_B)/verda_seq.spice"

# Icarus bench on the RTL (kit models for the named cells, zero delay) and on
# the gate-level netlist (kit functional models, 1 ns flop delay).
SEQ_TB := tests/rtl/tb_verda_seq.sv
seq-test: $(SEQ_B)/verda_seq.v | seq-kit
	iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions -DFUNCTIONAL -DUNIT_DELAY= \
	  -o $(SEQ_B)/tb_rtl.vvp $(SEQ_TB) rtl/verda_seq.sv $(SEQ_CELLV) 2> $(SEQ_B)/tb_rtl.build.log || \
	  { cat $(SEQ_B)/tb_rtl.build.log >&2; exit 1; }
	vvp -N $(SEQ_B)/tb_rtl.vvp > $(SEQ_B)/tb_rtl.log; rc=$$?; tail -n 1 $(SEQ_B)/tb_rtl.log; \
	  test $$rc -eq 0 || { grep FAIL $(SEQ_B)/tb_rtl.log >&2; exit 1; }
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -DSEQ_GATE_LEVEL \
	  -o $(SEQ_B)/tb_gl.vvp $(SEQ_TB) $(SEQ_B)/verda_seq.v $(SEQ_CELLV) 2> $(SEQ_B)/tb_gl.build.log || \
	  { cat $(SEQ_B)/tb_gl.build.log >&2; exit 1; }
	vvp -N $(SEQ_B)/tb_gl.vvp > $(SEQ_B)/tb_gl.log; rc=$$?; tail -n 1 $(SEQ_B)/tb_gl.log; \
	  test $$rc -eq 0 || { grep FAIL $(SEQ_B)/tb_gl.log >&2; exit 1; }

# Transistor-level check of the synthesised netlist (tt, 1.8 V, one thread).
seq-tran: $(SEQ_B)/verda_seq.spice $(SEQ_B)/kit_cells.spice $(SEQ_B)/kit_models
	tests/cases/run_seq_tran.sh

seq-bench: $(SEQ_B)/verda_seq.v | seq-kit
	sh tools/seq_bench.sh
seq-flow: $(SEQ_B)/verda_seq.v | seq-kit
	sh flow/run.sh
