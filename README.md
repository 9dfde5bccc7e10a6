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

Every block is drawn, and the channel is drawn as one macro over them. Every bench that places the
channel runs the macro's extraction (capacitance only, the routes between the blocks included),
with the sequencer in ngspice through d_cosim. The pedestal and noise benches build the channel
from the extracted leaves with the routes' estimates of `circuit/routes.spice`, the comparator's
own benches run on its extraction, and the preamp bench runs the preamp and latch on the schematic.
The model rows run the channel's real-number model under the sequencer in Icarus, with its
parameters measured from runs of the drawn channel and its blocks at the same corner. The figures
are from `signoff run` on every configuration in the `.ci/run` of a clean clone at commit 5687f58.
An empty cell is a corner at which the row is not run.

| row | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| fast_compare_wrong | 0 decisions | 0 | 0 | 0 | fast | macro |
| fast_compare_cycles | 4 cycles | 4 | 4 | 4 | fast | macro |
| trim_half_wrong | 0 decisions | 0 | 0 | 0 | fast | macro |
| trip_error | 0.1 LSB | 0.045 LSB | 0.017 LSB | 0.084 LSB | fast | macro |
| fast_compare_mismatch_wrong | 0 decisions | 0 (8 samples) | | | fast | macro |
| analog_power | 0.3 mW | 0.062 mW | | | fast | macro |
| conversion_error | 1 LSB | 0.297 LSB | | | convert | macro |
| self_test_fail | 0 | 0 | 0 | 0 | self_test | macro |
| self_test_cycles | 200 cycles | 75 | 75 | 75 | self_test | macro |
| self_test_mismatch_fail | 0 | 0 (8 samples) | | | self_test | macro |
| window_wrong | 0 decisions | 0 | 0 | 0 | window | macro |
| window_first_cycles | 4 cycles | 4 | 4 | 4 | window | macro |
| window_second_cycles | 5 cycles | 5 | 5 | 5 | window | macro |
| window_analog_power | 0.3 mW | 0.065 mW | | | window | macro |
| divider_thevenin, worst of -40 and 125 C | 5 kOhm | 4.36 kOhm | 4.79 kOhm | 3.92 kOhm | divider | attenuators extracted, mux schematic |
| divider_ratio_sigma0 to 3 | 0.5 LSB | 0.24, 0.26, 0.22, 0.24 LSB (40 samples) | | | divider | attenuators extracted, mux schematic |
| comparator_offset_sigma | 1.5 mV | 0.457 mV (40 samples) | | | offset | comparator extracted |
| comparator_decision | 20 ns | | 3.80 ns | | decision | comparator extracted |
| reset_pedestal | 0.4 mV | 0.001 mV | 0.060 mV | 0.078 mV | sampler | leaves extracted, routes estimated |
| preamp_gain | at least 3.5 | 6.62 | 8.45 | 4.90 | preamp | preamp and latch schematic |
| decision_noise, an estimate | 400 uV | 213 uV | 167 uV | 285 uV | noise | leaves extracted, routes estimated |
| model_trip | 0.5 LSB | 0.028 LSB | 0.009 LSB | 0.070 LSB | trip | model against macro |
| dnl | 0.5 LSB | 0.180 LSB (worst of 40 samples) | | | dnl | model, DAC schematic under mismatch |
| drawn_dnl | 0.5 LSB | 0.220 LSB (worst of 40 samples) | | | dnl | model, DAC extracted under mismatch |
| glitch_rejection, stretch | at least 10 | 39.8 | | | glitch | model |
| enob, stretch | at least 7.5 | 7.92 | | | enob | model |
| logic_bench_failures | 0 | 0 | | | logic | RTL in Icarus |
| logic_reset_unknowns | 0 | 0 | | | logic | RTL in Icarus |
| flow_route_violations | 0 | 0 | | | flow | stock flow |
| flow_setup_slack, worst of slow and fast | at least 0 ns | 28.70 ns | | | flow | stock flow |
| flow_hold_slack, worst of slow and fast | at least 0 ns | 0.100 ns | | | flow | stock flow |

"macro" means the drawn channel's extraction and "model" the model with parameters from the same
runs. trip_error is read from the comparator's input difference, replica minus top, so it leaves
out the drawn comparator's own offset, which is there without mismatch. The offset bench, in the
runs on the extracted comparator that make the model's parameters, puts it at 0.107 mV at the pins
at every corner, which through the in-channel gain of 0.66 moves each channel's trip by 0.046 LSB
toward reading above early. The attenuators draw 0.478 mW from the rails at tt, printed apart from
analog_power. That is the fast bench's average over three rounds, two with the rails at 2.04, 5.12,
0.74 and 1.95 V and one with rails 1 to 3 at 0 V. At the nominal rails of 5.0, 3.3, 1.8 and 1.2 V
the four strings draw about 0.63 mW, a hand calculation from the 4.5 kOhm units, not a bench figure.
model_trip is the worst of eight codes; on the macro the transistors trip 0.07 LSB above the model at
fast, where the leaves with estimated routes gave 0.005 LSB, and the trip error at fast rose from
0.041 to 0.084 LSB on the macro, all four channels moving the same way, a cause we have not traced.
The self-test round's least carry margin, replica minus top at the last compare of the carries, is
2.13, 2.23 and 0.78 mV at tt, slow and fast; the 0.78 mV is bit 7's carry at fast, below three sigma
of the comparator's offset (1.37 mV at the pins), and it stands in `signoff/pending`. The logic
bench reports 5 of its self-test cases as listed misses below the round's resolution. signoff's own
table marks the rows of deck benches "met on the schematic" and those of command benches as run on
the configured netlists, although every run folder's `cells.spice` holds the blocks as "extracted by
Magic". It also notes that the kit's sg13g2_buf_1 in those benches is simulated from its SPICE
netlist.

Each drawn block, and the channel, has a configuration of kind analog of its own, where it passes
DRC, LVS and extraction and meets one row on its extracted netlist alone:

| block | configuration | area | row | limit | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| channel | `signoff/channel.toml` | 26901 um^2 | top_coupling, the nets that switch before the latch | 0.28 fF | 0.101 fF | | |
| comparator | `signoff/comparator.toml` | 2952 um^2 | comparator_decision | 20 ns | | 3.80 ns | |
| DAC | `signoff/dac.toml` | 6446 um^2 | dac_dnl, layout alone | 0.5 LSB | 0.059 LSB | 0.054 LSB | 0.065 LSB |
| sampler | `signoff/sampler.toml` | 2162 um^2 | reset_pedestal, DAC schematic | 0.4 mV | 0.109 mV | 0.115 mV | 0.106 mV |
| mux | `signoff/mux.toml` | 372 um^2 | off_path_error | 0.1 mV | 1.3e-4 mV | 1.7e-7 mV | 0.085 mV |
| attenuators | `signoff/divider.toml` | 6716 um^2 | divider_thevenin, worst of -40 and 125 C | 5 kOhm | 4.36 kOhm | 4.79 kOhm | 3.92 kOhm |

The channel also passes signoff's lef check on the abstract that Magic writes at build time. The
trim step of the drawn DAC is 0.500, 0.499 and 0.502 LSB at tt, slow and fast (weights bench of
`signoff/dac.toml`). off_path_error is three quarters of four off paths' leakage times the impedance
at vin, with the other rails at 0 V.

Seven planted faults are caught: a crossed finger in the comparator's input quad by LVS, a preamp
pair typed 9.6 um wide by preamp_gain, bit 6 of the DAC's schematic one unit short by dnl, a via
left out under one bit 6 unit of the drawn DAC by dac_dnl in the DAC's configuration, a via left out
between bit 3's plate driver and its bus by self_test_fail, track drawn beside the replica's route in
the channel by trip_error (and by top_coupling in the channel's configuration), and a deglitch that
moves a flag after 7 decisions by logic_bench_failures.

The flow's route figure is the detailed router's own count. The router skips some enclosure rules
on Cont and Via1 (its warning DRT-0349), and no DRC was run on the GDS that the flow writes, which
the IP does not use. The hold path with the least slack is from the mode_convert input to its
register at the fast corner.

The crossings of supply, temperature and passives and the mismatch samples at the slow and fast
corners, each run once outside CI on the drawn channel at commit f71b319, are in `doc/crossings.rst`
and `doc/mismatch.rst`. At the crossings no decision went wrong and the worst trip error was 0.064
LSB, at the fast corner with low supply. Over the 8 samples at slow and at fast no decision went
wrong, and the worst trip error of a sample was 0.32 LSB at slow and 0.40 LSB at fast, from divider
and comparator mismatch. Rows still open, with their reasons, are in `signoff/pending`, which CI
prints.

## Blocks

| block | file | what it does |
|---|---|---|
| attenuators | `circuit/divider.spice`, `layout/divider.tcl` | identical 4.5 kOhm rppd units, 1:20, 1:13, 1:7 and 1:5, each string in a row with its tap at the centre |
| mux | `circuit/mux.spice`, `layout/mux.tcl` | 4:1 transmission gates, NMOS of L = 0.5 um, four identical paths in a row |
| sampler | `circuit/sampler.spice`, `layout/sampler.tcl` | bottom-plate sampling gates, top-plate reset to vcm, 1 pF replica, interlock on the DAC's driver enable |
| DAC | `circuit/dac.spice`, `layout/dac.tcl` | 256 unit cap_cmim in a common-centroid array with a dummy ring, dummy unit split for trim_half, tri-state plate drivers on vref and vss, their enable out to the sampler |
| preamp | `circuit/preamp.spice` | PMOS pair, rppd loads in four segments each, tail mirrored from ibias |
| latch | `circuit/latch.spice` | PMOS StrongARM with its own inverted clock, NOR SR latch |
| comparator | `circuit/comparator.spice`, `layout/comparator.tcl` | preamp and latch, drawn in Magic from the kit's generators (75.7 um by 39.0 um) |
| channel | `circuit/channel.spice`, `layout/channel.tcl` | the level above, included by the benches: the five drawn blocks placed and wired as one macro of 171.4 um by 157.0 um, with its LEF abstract; `circuit/routes.spice` holds the routes' estimates for decks built from the leaves |
| layout procs | `layout/draw.tcl`, `layout/rows.tcl` | rectangles, vias, placed cells, turned or flipped, and ports, shared by the block scripts, and the MOS rows of the sampler and mux |
| model | `model/monitor_channel.sv` | real-number model of the channel, its parameter set in one file |
| sequencer | `rtl/monitor_ctrl.sv` | fast compares, window compares and conversions channel by channel, LFSR sample offsets, deglitch and flags, hysteresis, the converter's test round |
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
| flag[3:0] | out | deglitched out-of-range flags, 8 equal decisions to move, 1 from reset; in window mode under or over |
| window[3:0] | in | 1: the channel is compared against threshold and threshold_high on each sample |
| threshold_high0..3[7:0] | in | overvoltage code of each channel in window mode |
| trim_high[3:0] | in | half-LSB trim of the overvoltage compare; trim_half trims the undervoltage compare |
| hysteresis[2:0] | in | codes by which a set window flag's code moves into the window |
| above_high[3:0] | out | raw decisions against the overvoltage codes in window mode |
| under[3:0], over[3:0] | out | deglitched undervoltage and overvoltage flags, 1 from reset and out of window mode |
| self_test | in | a rise starts a test round at the next channel boundary; a rise during a round is ignored |
| test_busy, test_fail | out | test round running; 1 when a conversion of the last round missed its window, held until the next round |
| code_test | out | 1 when code and valid carry a test conversion |

A fast compare takes 4 cycles from the start of its two sample cycles to the edge that registers
the decision, a window compare 5 (its first decision registered after 4), and a conversion 11. A
test round takes 75 cycles between two channels. trim_half is a bit per channel because each channel's divider has
its own ratio error, which the threshold codes and that bit absorb at test.

## Using it

Two commands set up and check everything:

```
make check    # builds the d_cosim models and every block's layout, then runs signoff on every configuration in signoff/
make test     # known-answer tests of the project's own measurements
```

`make sim` runs the fast-compare bench at typical and prints each decision. `make crossings` runs
it at the crossings of the specification's ranges and writes `doc/crossings.rst`. `make mismatch`
runs it under the 8 mismatch samples at the slow and fast corners and writes `doc/mismatch.rst`.
`make layout` draws the five blocks and the channel macro, with its LEF, into build/layout/, and
`make layout-image` renders each into `doc/CELL_layout.png`. `make plots` draws the datasheet's curves from runs
of its own and installs Debian's python3-matplotlib for them. `make model-parameters` writes
`model/typical.parameters`, `model/slow.parameters` and `model/fast.parameters`, the model's
parameter sets at the three corners, which the logic bench uses.

The build needs ngspice 45 with vlnggen, Verilator, Icarus Verilog 13 (Debian's 12 stops on the
model), g++, Python 3, Magic, KLayout with its Python module under `$PYTHON_EXE`, Yosys with
read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, with the IHP SG13G2 kit under
`$PDK_ROOT`.

The `signoff` command is a required tool. It runs every bench at the tt, slow and fast corners of
`signoff/monitor.limits.toml`, checks each drawn block's DRC, LVS and extraction in its own
configuration (`signoff/comparator.toml`, `dac.toml`, `sampler.toml`, `mux.toml` and
`divider.toml`), and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in
`signoff/pending`.

## Run times

The `.ci/run` of a clean clone at commit 5687f58 took 62 minutes on 8 cores, 2500 s of it in the
monitor's spec checks and 904 s in its planted faults, above the 30 minutes that CI aims at. That
run found the planted open of bit 3's driver unmeasured, because the channel's extraction lost the
top plate's and the replica's names where the fault breaks LVS; the channel script now labels
both nets, and the fault was checked again by hand on the self_test bench at tt, not by a whole
CI run. The other configurations took under 4 minutes together, most of it the sampler's bench.
We did not time the single benches on the drawn channel in that run.

## Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` keeps the reviews of the plan, of
the first landing and of the drawn blocks and the model, with the divider spread and the
decision-error budget. `doc/design_failures.rst` keeps the failures met while building the channel,
`doc/crossings.rst` the crossings run and `doc/mismatch.rst` the mismatch samples at the slow and
fast corners.
