SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all sim test check clean
all: build/monitor_cosim.so build/fast_stimulus.so

include rtl/build.mk

sim: all
	signoff sim signoff/monitor.toml fast --corner tt

test:
	python3 -m unittest discover -s tests

# signoff runs every bench at every corner; its last line is the verdict
check: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
