# The comparator's layout: Magic draws it from the kit's generators, and a
# KLayout step adds the EXTBlock that Magic leaves off the rppd loads.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-image
layout: build/layout/comparator.gds

# Magic waits on stdin after an error, so it reads /dev/null, and a missing
# GDS fails the rule.
build/layout/comparator.gds: layout/comparator.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f build/layout/comparator_magic.gds
	cd build/layout && LAYOUT_GDS=comparator_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/comparator_magic.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/comparator_magic.gds $@

layout-image: doc/comparator_layout.png

doc/comparator_layout.png: build/layout/comparator.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
