# Verda: build the netlists, run the amplifier at typical, run the tests.
#   make            netlists of every leaf cell and the sequencer
#   make typical    the main job: the whole amplifier at the typical corner, every bench, figures printed
#   make test       the project's tests and the whole sign-off run (what CI runs)
#   make zvdd       the passive cells' block bench at every corner, with the VDD impedance at the core (R4)
#   make mismatch-corners  wake and sp mismatch at ss_cold and ff_hot, wakecold at ff_hot (R8; too long for CI)
#   make crossings  each block's shortest bench at the specification's crossings
#   make awake-range  the sp bench's awake state over process, supply and temperature
#   make core-drc   Magic's full rules on the core with its hierarchy kept (stands in for the flattened run, see pending)
#   make core-vcas-r  the VCAS routes' resistance in the drawn core (resistance extraction, tt)
#   make model-records  the model at every corner: Touchstone, group delay and S21 spread in build/model/
#   make datasheet-plots  the datasheet's benches into build/datasheet/, then the plots in doc/img/
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp
CONFIG   := signoff/verda.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := verda_gc verda_bias verda_decap verda_term_g verda_term_d verda_trim_g verda_trim_d
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := verda_gc verda_bias verda_decap verda_term_g verda_term_d verda_trim_g verda_trim_d
LAYOUTS  := $(DRAWN:%=build/mag/%.mag)
BENCHES  := sp lf nodes vcas noise pwr pd burst wake wakecold loop model

.PHONY: all netlists layouts typical test pytest signoff signoff-macro signoff-blocks clean zvdd mismatch-corners crossings awake-range model-records datasheet-plots
all: netlists layouts seq build/seq/seq_awake.spice build/seq/seq_cold_done.spice build/mag/verda_core.mag

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# Each xschem leaf cell becomes a SPICE subcircuit (generated, not committed).
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

include mk/seq.mk
include mk/layout.mk
include mk/core.mk
include mk/merge.mk

# The sequencer's awake state for the small-signal benches' operating point (generated).
build/seq/seq_awake.spice: build/seq/verda_seq.spice rtl/verda_seq.sv tools/seq_nodeset.py
	python3 tools/seq_nodeset.py build/seq/verda_seq.spice rtl/verda_seq.sv > $@.tmp && mv $@.tmp $@

# The cold start's flops, done, as an .ic: the wake bench's runs that start powered down (generated).
build/seq/seq_cold_done.spice: build/seq/verda_seq.spice rtl/verda_seq.sv tools/seq_nodeset.py
	python3 tools/seq_nodeset.py --ic build/seq/verda_seq.spice rtl/verda_seq.sv > $@.tmp && mv $@.tmp $@

typical: all
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt --samples 0 || exit 1; done

pytest:
	python3 -m pytest -q tests

# The macro's configuration, and in a second lane beside it each drawn block's own and the core's, so
# the blocks' DRC, LVS and extraction run while the macro's benches do, not after them. Each
# run gets a clean MAKEFLAGS: the sequencer's flow runs the kit's Makefiles, which fail under a jobserver.
NO_JOBSERVER := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL
signoff: all
	$(MAKE) --no-print-directory -j 2 --output-sync=target signoff-macro signoff-blocks

signoff-macro:
	$(NO_JOBSERVER) signoff run $(CONFIG)

signoff-blocks:
	@for c in $(DRAWN) verda_core; do $(NO_JOBSERVER) signoff run signoff/$$c.toml || exit 1; done

test: all pytest seq-test core-drc signoff

# The passives' block bench (tests/cases/passives.sp) at tt, ss (res and cap high) and ff (low): each
# element's value and the worst VDD impedance of the damped C_DD with the package, 0.1 to 3 GHz.
zvdd: netlists
	@for c in tt:tt:27 ss_cold:hh:-40 ss_hot:hh:85 ff_hot:ll:85; do n=$${c%%:*}; r=$${c#*:}; s=$${r%%:*}; t=$${r#*:}; \
	  echo "corner = $$n"; sed -e "s/^\.lib \(.*\) tt$$/.lib \1 $$s/" -e "s/^\.temp 27$$/.temp $$t/" tests/cases/passives.sp \
	  > build/zvdd_$$n.sp && ngspice -b build/zvdd_$$n.sp > build/zvdd_$$n.log 2>&1 && grep -q "passives: PASS" build/zvdd_$$n.log \
	  || { echo "zvdd: $$n failed, see build/zvdd_$$n.log"; exit 1; }; grep -E "^(z_vdd|r_tg_ohm|c_gb)" build/zvdd_$$n.log; done

# Mismatch at the corners (design review R8): 20 wake and 30 sp samples at ss_cold and ff_hot, and 20
# wakecold samples at ff_hot, where the cold start sets the worst margin. About 40 wake runs of 2 minutes
# and 20 wakecold runs of 5: run it outside CI and record its result in doc/design_review.rst.
MM_JOBS ?= 8
mismatch-corners: all
	@mkdir -p build/signoff
	@for r in wake:ss_cold:20 sp:ss_cold:30 wake:ff_hot:20 sp:ff_hot:30 wakecold:ff_hot:20; do \
	  b=$${r%%:*}; c=$${r#*:}; n=$${c#*:}; c=$${c%%:*}; \
	  signoff sim $(CONFIG) $$b --corner $$c --samples $$n -j $(MM_JOBS) --out build/signoff/mm_$${b}_$$c \
	    > build/signoff/mm_$${b}_$$c.log 2>&1; grep -E "^row" build/signoff/mm_$${b}_$$c.log; done

# Crossings: slow and cold, fast and hot at low supply, each with the passives at the other extreme.
CROSSINGS := ss_cold_rclow ff_lowv_hot ss_hot_rclow ff_rchigh
CROSS_BENCHES := sp lf nodes vcas wake wakecold gc_gm term_g_r term_d_r trim_g_c trim_d_c decap_z
crossings: all
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do for b in $(CROSS_BENCHES); do \
	  signoff sim tests/cases/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$${c}_$$b \
	    > build/crossings/$${c}_$$b.log 2>&1; grep -E "^$$b |^row" build/crossings/$${c}_$$b.log; done; done

# The sp bench's awake state at every process, supply and temperature the specification allows.
awake-range: all
	@mkdir -p build/awake
	@for c in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) sp --corner $$c --samples 0 --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 \
	    --out build/awake/$$c > build/awake/$$c.log 2>&1; grep -E "^row|not awake" build/awake/$$c.log; done

# The model at every corner, from each corner's block simulations (too long for a datasheet sweep in CI).
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
model-records: all
	@mkdir -p build/model
	@for c in $(MODEL_CORNERS); do rm -rf build/model/run_$$c; \
	  signoff sim $(CONFIG) model --corner $$c --samples 0 --out build/model/run_$$c > build/model/run_$$c.log 2>&1 \
	    || { echo "model-records: $$c failed, see build/model/run_$$c.log"; exit 1; }; done
	python3 -m verda.model_bench records build/model $(MODEL_CORNERS)

# The datasheet's curves: every bench they need, one run folder each in build/datasheet/, then the plots.
# signoff sim also exits non-zero on a missed row (wake at tt), so the generator checks each run again.
DS_DIR  ?= build/datasheet
DS_IMG  ?= doc/img
DS_RUNS := sp_tt sp_ss_cold sp_ss_hot sp_ff_hot model_tt model_ss_cold model_ss_hot model_ff_hot lf_tt wake_tt nrz_tt
datasheet-plots: all
	@mkdir -p $(DS_DIR)
	@for r in $(DS_RUNS); do b=$${r%%_*}; c=$${r#*_}; rm -rf $(DS_DIR)/$$r; \
	  signoff sim tests/cases/datasheet.toml $$b --corner $$c --samples 0 --out $(DS_DIR)/$$r \
	    > $(DS_DIR)/$$r.log 2>&1 || echo "datasheet-plots: signoff sim $$b at $$c exited non-zero, see $(DS_DIR)/$$r.log"; \
	  grep -E "^row|^nrz " $(DS_DIR)/$$r.log; done
	python3 tools/plot_datasheet.py $(DS_DIR) $(DS_IMG)

clean:
	rm -rf build spec
