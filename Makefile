SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all sim test check crossings clean
all: build/monitor_cosim.so build/fast_stimulus.so build/layout/comparator.gds

include rtl/build.mk
include layout/layout.mk

sim: all
	signoff sim signoff/monitor.toml fast --corner tt

test:
	python3 -m unittest discover -s tests

# signoff runs every bench at every corner; its last line is the verdict
check: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The crossings run once, outside CI, and their figures go to doc/ whether
# they pass or not.
CROSSINGS := fast_low_supply,slow_fast_passives,fast_slow_passives
CROSSINGS_COMMAND := signoff sim bench/crossings.toml fast --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings/sim
crossings: all
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	$(CROSSINGS_COMMAND) > build/crossings/sim.log 2>&1; echo $$? > build/crossings/status
	python3 doc/crossings.py build/crossings/sim.log "$$(cat build/crossings/status)" "$$(cat build/crossings/commit)" "$(CROSSINGS_COMMAND)" > doc/crossings.rst

clean:
	rm -rf build
