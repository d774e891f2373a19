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
