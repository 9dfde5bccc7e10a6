SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all sim test check crossings mismatch model-parameters plots clean
all: build/monitor_cosim.so build/fast_stimulus.so layout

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

# The whole channel's mismatch samples at the slow and fast corners, run once
# outside CI, recorded whether they pass or not
MISMATCH_COMMAND := signoff sim signoff/monitor.toml fast --corner slow,fast --samples 8 -j 4 --out build/mismatch/sim
mismatch: all
	mkdir -p build/mismatch
	git describe --always --dirty > build/mismatch/commit
	$(MISMATCH_COMMAND) > build/mismatch/sim.log 2>&1; echo $$? > build/mismatch/status
	python3 doc/mismatch.py build/mismatch/sim.log "$$(cat build/mismatch/status)" "$$(cat build/mismatch/commit)" "$(MISMATCH_COMMAND)" > doc/mismatch.rst

# The model's parameter sets at the three corners. The logic and dnl benches
# read the set at typical. A corner whose bench failed leaves no file to copy,
# so the folder is emptied first.
model-parameters: all
	rm -rf build/parameters
	signoff sim bench/parameters.toml parameters --corner tt,slow,fast --samples 0 -j 3 --out build/parameters
	cp build/parameters/spec/parameters/tt/model.parameters model/typical.parameters
	cp build/parameters/spec/parameters/slow/model.parameters model/slow.parameters
	cp build/parameters/spec/parameters/fast/model.parameters model/fast.parameters

# The datasheet's curves, drawn outside CI from runs made here. Debian's
# matplotlib serves /usr/bin/python3, which is not the python3 on PATH.
PLOTS_PYTHON := /usr/bin/python3
PLOTS_FAST := signoff sim signoff/monitor.toml fast --corner tt,slow,fast --samples 0 -j 3 --out build/plots/fast
PLOTS_DNL := signoff sim signoff/monitor.toml dnl --corner tt --samples 40 -j 3 --out build/plots/dnl
PLOTS_GLITCH := signoff sim signoff/monitor.toml glitch --corner tt --samples 0 --out build/plots/glitch
PLOTS_LOGIC := signoff sim signoff/monitor.toml logic --corner tt --samples 0 --out build/plots/logic

# The curves are drawn whatever signoff's verdict, and doc/plots.txt records
# its exit status. A run that left a figure out fails the plot script.
define plots_run
	echo '$(2)' > build/plots/$(1).command
	$(2) > build/plots/$(1).log 2>&1; echo $$? > build/plots/$(1).status
endef

plots: all
	$(PLOTS_PYTHON) -c "import matplotlib" 2>/dev/null || { \
	    sudo_command=""; [ "$$(id -u)" -eq 0 ] || sudo_command="sudo"; \
	    $$sudo_command apt-get update -q && \
	    $$sudo_command env DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-matplotlib; }
	rm -rf build/plots
	mkdir -p build/plots
	git describe --always --dirty > build/plots/commit
	$(call plots_run,fast,$(PLOTS_FAST))
	$(call plots_run,dnl,$(PLOTS_DNL))
	$(call plots_run,glitch,$(PLOTS_GLITCH))
	$(call plots_run,logic,$(PLOTS_LOGIC))
	$(PLOTS_PYTHON) doc/plots.py build/plots

clean:
	rm -rf build
