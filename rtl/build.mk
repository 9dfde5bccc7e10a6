# d_cosim models of the sequencer and of the fast-compare stimulus, built with
# ngspice's vlnggen. Paths are relative to the project root, where make runs.

.PHONY: cosim
cosim: build/monitor_cosim.so build/fast_stimulus.so

# Port layout, inputs then outputs, as the generated headers list it. The
# generated model sorts ports by width, narrow first.
monitor_cosim_ports := control,24,0 thresholds,31,0 thresholds_high,31,0 status,6,0 outputs,31,0
fast_stimulus_ports := inputs,3,0 settings,8,0 thresholds,31,0

# vlnggen names the library and its object folder after the first argument
# ending in .v, and gives a bare .so when there is none. The top source is
# linked into a clean work folder under a .v name so that the output name is
# known. d_cosim maps nodes to bits in the order of the generated headers, so
# that order is checked before the library is used.
#
# Every model vlnggen builds has the same class names, and d_cosim loads
# libraries with RTLD_GLOBAL, so a second model in the same run would call
# into the first one's code and crash. The library is linked again with only
# Cosim_setup exported.
define vlnggen_build
	rm -rf build/$(1)
	mkdir -p build/$(1)
	ln -s $(abspath $(2)) build/$(1)/$(1).v
	cd build/$(1) && ngspice vlnggen -- --top-module $(1) $(1).v $(abspath $(3)) </dev/null
	test -f build/$(1)/$(1).so
	printf '{ global: Cosim_setup; local: *; };\n' > build/$(1)/exports.map
	cd build/$(1) && g++ -shared -Wl,--version-script=exports.map \
	    $(1)_obj_dir/verilator_shim.o $(1)_obj_dir/verilated.o \
	    $(1)_obj_dir/verilated_threads.o $(1)_obj_dir/Vlng__ALL.a \
	    -pthread -lpthread -o $(1).so
	test "$$(echo $$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' \
	    build/$(1)/$(1)_obj_dir/inputs.h build/$(1)/$(1)_obj_dir/outputs.h))" = "$($(1)_ports)"
	cp build/$(1)/$(1).so $@
endef

build/monitor_cosim.so: rtl/monitor_cosim.sv rtl/monitor_ctrl.sv rtl/build.mk
	$(call vlnggen_build,monitor_cosim,rtl/monitor_cosim.sv,rtl/monitor_ctrl.sv)

build/fast_stimulus.so: bench/fast_stimulus.sv rtl/build.mk
	$(call vlnggen_build,fast_stimulus,bench/fast_stimulus.sv)
