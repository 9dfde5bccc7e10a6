# titer-rail

titer-rail is a four-channel supply-level monitor IP on IHP SG13G2. Each rail is divided down by an
rppd attenuator into a 0.1 to 0.4 V window and compared against its own 8-bit threshold code by one
shared charge-redistribution SAR path. In fast-compare mode the DAC is preset to the channel's
threshold, so a single comparison gives the under- or overvoltage decision 400 ns after sampling
starts. A 10-bit LFSR (1 + x^3 + x^10) delays each sample instant by 0 to 7 clock cycles, so a
disturbance periodic in the clock cannot alias to a steady wrong answer. The same path makes full
8-step conversions.

```
rail0 -[divider 1:20]-+
rail1 -[divider 1:13]-+  4:1 TG   vin    bottom-plate     bot7..bot0, dummy   top   +--------+  +-----------+  +----------+
rail2 -[divider 1:7 ]-+---mux--------+--- sampling TGs ----[ 8-bit cap_cmim DAC ]---+--| preamp |--| StrongARM |--| SR latch |-- decision
rail3 -[divider 1:5 ]-+  sel[3:0]       track               tri-state inverters     |  +--------+  +-----------+  +----------+
                                                            on vref/vss             |   ibias       latch_clk
                                                                                    +-- NMOS reset to vcm (reset_top)
                                                      replica 1 pF, reset to vcm -------- other preamp input

monitor_ctrl (SystemVerilog): sequencer, SAR register, LFSR, deglitch and flags
```

The supply is 1.08 to 1.32 V, the clock 10 MHz. The bench supplies vref = 0.9 V through 200 Ohm,
vcm = 0.3 V through 1 kOhm and a 10 uA bias current, so the LSB is 3.52 mV. Each channel's flag
moves after 8 equal decisions of that channel. `doc/datasheet.rst` is the datasheet.

## Results

The whole channel runs its blocks on the schematic (hand-written SPICE with estimated wire loads)
and the comparator on the netlist extracted from its drawn layout, with the sequencer running in
ngspice through d_cosim. The comparator's own benches run on that extracted netlist too, and the
preamp bench runs the preamp and latch on the schematic. The model rows run the channel's
real-number model under the sequencer in Icarus, with its parameters measured from block runs at
the same corner. The figures are from `signoff run` on both configurations in the `.ci/run` of a
clean clone at commit 263aa32. An empty cell is a corner at which the row is not run.

| row | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| fast_compare_wrong | 0 decisions | 0 | 0 | 0 | fast | channel |
| fast_compare_cycles | 4 cycles | 4 | 4 | 4 | fast | channel |
| trim_half_wrong | 0 decisions | 0 | 0 | 0 | fast | channel |
| trip_error | 0.1 LSB | 0.011 LSB | 0.011 LSB | 0.050 LSB | fast | channel |
| fast_compare_mismatch_wrong | 0 decisions | 0 (8 samples) | | | fast | channel |
| analog_power | 0.3 mW | 0.062 mW | | | fast | channel |
| divider power, printed apart | | 0.478 mW | 0.439 mW | 0.520 mW | fast | channel |
| conversion_error | 1 LSB | 0.297 LSB | | | convert | channel |
| divider_thevenin, worst of -40 and 125 C | 5 kOhm | 4.36 kOhm | 4.79 kOhm | 3.92 kOhm | divider | schematic |
| divider_ratio_sigma0 to 3 | 0.5 LSB | 0.21, 0.28, 0.21, 0.19 LSB (40 samples) | | | divider | schematic |
| comparator_offset_sigma | 1.5 mV | 0.457 mV (40 samples) | | | offset | extracted |
| comparator_decision | 20 ns | | 3.80 ns | | decision | extracted |
| reset_pedestal | 0.4 mV | 0.041 mV | 0.026 mV | 0.045 mV | sampler | channel |
| preamp_gain | at least 3.5 | 6.62 | 8.45 | 4.90 | preamp | schematic |
| decision_noise, an estimate | 400 uV | 215 uV | 169 uV | 288 uV | noise | channel |
| model_trip | 0.5 LSB | 0.064 LSB | 0.064 LSB | 0.103 LSB | trip | model against channel |
| dnl | 0.5 LSB | 0.170 LSB (worst of 40 samples) | | | dnl | model, DAC from the schematic |
| glitch_rejection, stretch | at least 10 | 39.8 | | | glitch | model |
| enob, stretch | at least 7.5 | 7.92 | | | enob | model |
| logic_bench_failures | 0 | 0 | | | logic | RTL in Icarus |
| logic_reset_unknowns | 0 | 0 | | | logic | RTL in Icarus |
| flow_route_violations | 0 | 0 | | | flow | stock flow |
| flow_setup_slack, worst of slow and fast | at least 0 ns | 27.85 ns | | | flow | stock flow |
| flow_hold_slack, worst of slow and fast | at least 0 ns | 0.096 ns | | | flow | stock flow |

"channel" means the schematic blocks with the extracted comparator, and "model" the model with
parameters from those blocks. signoff's own table marks every row "met on the schematic", also
where the comparator is extracted, and notes that the kit's sg13g2_buf_1 in those benches is
simulated from its SPICE netlist. The run folders' `cells.spice` hold the comparator as "extracted by
Magic". In `signoff/comparator.toml` the drawn comparator passes DRC, LVS and extraction
(2952 um^2), and comparator_decision is 3.80 ns at slow on the extracted netlist.

Four planted faults are caught: a crossed finger in the input quad by LVS, a preamp pair typed
9.6 um wide by preamp_gain, a DAC bit 6 one unit short by dnl, and a deglitch that moves a flag
after 7 decisions by logic_bench_failures.

The flow's route figure is the detailed router's own count. The router skips some enclosure rules
on Cont and Via1 (its warning DRT-0349), and no DRC was run on the GDS that the flow writes, which
the IP does not use.

The crossings of supply, temperature and passives, run once outside CI by `make crossings`, are in
`doc/crossings.rst`. Rows still open, with their reasons, are in `signoff/pending`, which CI prints.

## Blocks

| block | file | what it does |
|---|---|---|
| attenuators | `circuit/divider.spice` | identical 4.5 kOhm rppd units, 1:20, 1:13, 1:7 and 1:5 |
| mux | `circuit/mux.spice` | 4:1 transmission gates, NMOS of L = 0.5 um |
| sampler | `circuit/sampler.spice` | bottom-plate sampling gates, top-plate reset to vcm, 1 pF replica, interlock on the DAC's driver enable |
| DAC | `circuit/dac.spice` | 256 unit cap_cmim, dummy unit split for trim_half, tri-state plate drivers on vref and vss, their enable out to the sampler |
| preamp | `circuit/preamp.spice` | PMOS pair, rppd loads in four segments each, tail mirrored from ibias |
| latch | `circuit/latch.spice` | PMOS StrongARM with its own inverted clock, NOR SR latch |
| comparator | `circuit/comparator.spice`, `layout/comparator.tcl` | preamp and latch, drawn in Magic from the kit's generators (75.7 um by 39.0 um) |
| channel | `circuit/channel.spice` | the level above, included by the benches |
| model | `model/monitor_channel.sv` | real-number model of the channel, its parameter set in one file |
| sequencer | `rtl/monitor_ctrl.sv` | fast compares and conversions channel by channel, LFSR sample offsets, deglitch and flags |
| flow | `flow/run.sh` | the stock OpenROAD flow over the sequencer at 10 MHz, slow and fast corners with a 5 % derate |

### Sequencer ports

| port | direction | meaning |
|---|---|---|
| clk, rst_n | in | 10 MHz clock, active-low reset |
| mode_convert | in | 0 for fast compares, 1 for 8-step conversions |
| random_enable | in | 1 offsets each sample instant by 0 to 7 cycles |
| threshold0..3[7:0] | in | threshold code of each channel |
| trim_half[3:0] | in | half-LSB trim of each channel, set at test with the codes |
| overvoltage[3:0] | in | 1: the channel's flag follows "above", 0: "below" |
| decision | in | comparator output |
| sel[3:0], track, reset_top, dac_drive, dac_bits[7:0], dac_trim, latch_clk | out | analog controls |
| above[3:0], code[7:0], code_channel[1:0], valid | out | raw decisions, conversion result and its strobe |
| flag[3:0] | out | deglitched out-of-range flags, 8 equal decisions to move, 1 from reset |

A fast compare takes 4 cycles from the start of its two sample cycles to the edge that registers
the decision, and a conversion 11. trim_half is a bit per channel because each channel's divider has
its own ratio error, which the threshold codes and that bit absorb at test.

## Using it

Two commands set up and check everything:

```
make check    # builds the d_cosim models and the comparator's layout, then runs signoff on every configuration in signoff/
make test     # known-answer tests of the project's own measurements
```

`make sim` runs the fast-compare bench at typical and prints each decision. `make crossings` runs
it at the crossings of the specification's ranges and writes `doc/crossings.rst`, and `make
layout-image` draws `doc/comparator_layout.png`. `make plots` draws the datasheet's curves from runs
of its own and installs Debian's python3-matplotlib for them. `make model-parameters` writes
`model/typical.parameters`, the model's parameter set at typical, which the logic bench uses.

The build needs ngspice 45 with vlnggen, Verilator, Icarus Verilog 13 (Debian's 12 stops on the
model), g++, Python 3, Magic, KLayout with its Python module under `$PYTHON_EXE`, Yosys with
read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, with the IHP SG13G2 kit under
`$PDK_ROOT`.

The `signoff` command is a required tool. It runs every bench at the tt, slow and fast corners of
`signoff/monitor.limits.toml`, checks the drawn comparator's DRC, LVS and extraction in
`signoff/comparator.toml`, and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in
`signoff/pending`.

## Run times

In the `.ci/run` of a clean clone at commit 263aa32, the whole run took 1106 s on 8 cores, 946 s of
it in the monitor's spec checks and 103 s in its planted faults. Earlier clean-clone runs gave the fast
bench 107 s of one core at tt for its 13.75 us of circuit time, the convert bench 67 s and each
offset sample 90 s. In the run at 263aa32, each trip bench took about 290 s of
one core, most of it in the block runs that measure the model's parameters, the glitch and enob
benches about 205 s, and the flow 117 s on two cores.

## Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` keeps the review of the plan and of
the first landing, the divider spread and the decision-error budget. `doc/design_failures.rst` keeps the failures met while building the
channel, and `doc/crossings.rst` the crossings run.
