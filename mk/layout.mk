# mk/layout.mk: drawn leaf cells, one Magic Tcl script each (mag/CELL.tcl -> build/mag/CELL.mag).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/mag/%.mag: mag/%.tcl
	@mkdir -p build/mag
	rm -f $@
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../mag/$*.tcl < /dev/null > $*.log 2>&1
	@test -f $@ || { echo "layout: magic wrote no $@, see build/mag/$*.log" >&2; exit 1; }
