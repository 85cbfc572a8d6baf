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
