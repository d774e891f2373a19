# mk/merge.mk: a drawn cell's extraction with its parallel MOS fingers merged (build/merged/CELL.spice).

# Once a cell names this file as its 'extracted', signoff extract hands that file back instead of Magic's
# netlist. We extract through a copy of the cell's configuration without the key to break the loop.
build/merged/%.spice: build/mag/%.mag build/xschem/%.spice signoff/%.toml tools/merge_fingers.py
	@mkdir -p build/merged
	sed '/^extracted *=/d' signoff/$*.toml > build/merged/$*_magic.toml
	signoff extract build/merged/$*_magic.toml $* -j 1 --to build/merged/magic --out build/merged/extract_$*
	python3 tools/merge_fingers.py build/merged/magic/$*.spice -o $@.tmp
	mv $@.tmp $@

all: build/merged/verda_gc.spice build/merged/verda_bias.spice
