# Each block's layout: Magic draws it from the kit's generators, and a KLayout
# step adds the EXTBlock that Magic leaves off the rppd resistors.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := comparator dac sampler mux divider
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout layout-image
layout: $(LAYOUT_GDS) build/layout/channel.gds

# Magic waits on stdin after an error, so it reads /dev/null, and a missing
# GDS fails the rule. Each cell has a work folder of its own, so the scripts
# can run side by side.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl layout/extblock.py
	mkdir -p build/layout/$*
	rm -f build/layout/$*_magic.gds
	cd build/layout/$* && LAYOUT_GDS=../$*_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/$*_magic.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/$*_magic.gds $@

# The channel places the blocks' own GDS read-only and writes its LEF
# abstract beside its GDS.
build/layout/channel.gds: layout/channel.tcl layout/draw.tcl layout/extblock.py $(LAYOUT_GDS)
	mkdir -p build/layout/channel
	rm -f build/layout/channel_magic.gds build/layout/channel.lef
	cd build/layout/channel && LAYOUT_GDS=../channel_magic.gds LAYOUT_LEF=../channel.lef magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/channel.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/channel_magic.gds
	test -s build/layout/channel.lef
	$(PYTHON_EXE) layout/extblock.py build/layout/channel_magic.gds $@

layout-image: $(LAYOUT_CELLS:%=doc/%_layout.png) doc/channel_layout.png

doc/%_layout.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
