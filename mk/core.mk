# mk/core.mk: the analog core's top level, placed and routed over the leaf layouts (build/mag/verda_core.mag).
build/mag/verda_core.mag: mag/verda_core.tcl $(LAYOUTS)
	@mkdir -p build/mag
	rm -f $@
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../mag/verda_core.tcl < /dev/null > verda_core.log 2>&1
	@test -f $@ || { echo "layout: magic wrote no $@, see build/mag/verda_core.log" >&2; exit 1; }

# VCAS route resistance: the core's bench on a copy of its configuration with wire resistance extracted,
# and without its row. Only the route figures of that run are read. Magic's resistance extraction of this
# core joins some gate fingers and some pieces of VSS through megohms, which takes those gates off the
# shunt nodes and moves the cells' currents.
.PHONY: core-vcas-r
core-vcas-r: build/mag/verda_core.mag
	@mkdir -p build/core_rc
	sed -e '/^schematic *=/a parasitics = "rc"' -e '/^\[\[spec\]\]/,$$d' signoff/verda_core.toml > build/core_rc/verda_core_rc.toml
	signoff sim build/core_rc/verda_core_rc.toml core_nodes --corner tt --samples 0 --out build/core_rc/run \
	  > build/core_rc/run.log 2>&1 || { echo "core-vcas-r: the run failed, see build/core_rc/run.log" >&2; exit 1; }
	@grep -o -E "vcas_r[123]_ohm=[^,]+" build/core_rc/run.log || { echo "core-vcas-r: no route figures, see build/core_rc/run.log" >&2; exit 1; }

# Magic's full rules on the core, hierarchical: the stand-in for the signoff run's flattened Magic DRC of
# the core while that run can crash. Writes the GDS from build/mag, reads it back and fails on any error
# or on a run that prints no count.
MAGICDRC = magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/tools/core_drc.tcl < /dev/null
.PHONY: core-drc
core-drc: build/mag/verda_core.mag
	@mkdir -p build/core_drc
	cd build/core_drc && CORE_DRC_STEP=write CORE_DRC_MAG=$(CURDIR)/build/mag CORE_DRC_GDS=verda_core.gds \
	  CORE_DRC_TOP=verda_core $(MAGICDRC) > write.log 2>&1
	@grep -q "^WRITTEN" build/core_drc/write.log || { echo "core-drc: no GDS written, see build/core_drc/write.log" >&2; exit 1; }
	cd build/core_drc && CORE_DRC_STEP=check CORE_DRC_GDS=verda_core.gds CORE_DRC_TOP=verda_core \
	  $(MAGICDRC) > check.log 2>&1 || { echo "core-drc: magic failed, see build/core_drc/check.log" >&2; exit 1; }
	@grep "^RULE" build/core_drc/check.log || true
	@grep -q "^DRC_COUNT 0$$" build/core_drc/check.log || { echo "core-drc: FAIL, see build/core_drc/check.log" >&2; exit 1; }
	@echo "core-drc: PASS, no error in Magic's full rules on the hierarchical core"
