# Sequencer at 10 MHz, both clock edges in use
source /opt/signoff/sdc.tcl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Input budgets. The comparator's decision settles at least 46 ns before the
# rising edge that registers it. The static pins and the release of rst_n come
# from registers on the same clock.
set outside [at_mean_arrival clk]
set static_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ne "decision"} { lappend static_inputs $port }
}
set_input_delay {*}$outside -max 54 [get_ports decision]
set_input_delay {*}$outside -min 0 [get_ports decision]
set_input_delay {*}$outside -max 20 $static_inputs
set_input_delay {*}$outside -min 0 $static_inputs

# Outputs reach the analog blocks through buffers
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
