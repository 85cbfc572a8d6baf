# Comparator slice, drawn by Magic from the kit's device generators
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/comparator.gds

# Magic returns 0 even when the script fails, so the GDS is removed first and must be there after.
build/layout/comparator.gds: layout/comparator.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/comparator.tcl \
		< /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@test -s $@ || (tail -20 build/layout/magic.log; exit 1)
	@grep '^comparator:' build/layout/magic.log

# Extracted slice for the converter's benches, capacitance only, with parallel MOSFETs merged
SIGNOFF ?= signoff
PYTHON ?= python3
SLICE_SCHEMATIC := circuits/comparator.sp circuits/input_switch.sp circuits/preamp.sp circuits/latch.sp

.PHONY: extracted

extracted: build/layout/comparator.merged.spice

# signoff extract matches the layout to the schematic first, and writes nothing if they differ.
build/layout/comparator.spice: build/layout/comparator.gds signoff/comparator.toml $(SLICE_SCHEMATIC)
	rm -f $@
	$(SIGNOFF) extract signoff/comparator.toml comparator --to build/layout

build/layout/comparator.merged.spice: build/layout/comparator.spice tools/merge_extracted.py
	$(PYTHON) tools/merge_extracted.py $< $@

# Picture of the drawn slice for the docs, from the kit's KLayout layer colours
.PHONY: layout-plot

layout-plot: build/layout/comparator.gds
	$(PYTHON) tools/plot_layout.py $< doc/plots/comparator_layout.png
