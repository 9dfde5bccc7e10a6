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

monitor_ctrl (SystemVerilog): sequencer, SAR register, LFSR
```

The supply is 1.08 to 1.32 V, the clock 10 MHz. The bench supplies vref = 0.9 V through 200 Ohm,
vcm = 0.3 V through 1 kOhm and a 10 uA bias current, so the LSB is 3.52 mV.

## Results

Every figure comes from the schematic (hand-written SPICE with estimated wire loads), with the
sequencer running in ngspice through d_cosim. None comes from an extracted layout or from the model,
which are not built yet. The figures are from `signoff run signoff/monitor.toml` in the `.ci/run` of
a clean clone. An empty cell is a corner at which the row is not run.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| fast_compare_wrong | 0 decisions | 0 | 0 | 0 | fast |
| fast_compare_cycles | 4 cycles | 4 | 4 | 4 | fast |
| trim_half_wrong | 0 decisions | 0 | 0 | 0 | fast |
| analog_power | 0.3 mW | 0.062 mW | | | fast |
| divider power, printed apart | | 0.478 mW | 0.439 mW | 0.520 mW | fast |
| conversion_error | 1 LSB | 0.297 LSB | | | convert |
| divider_thevenin | 5 kOhm | 4.27 kOhm | 4.66 kOhm | 3.92 kOhm | divider |
| comparator_offset_sigma | 1.5 mV | 0.450 mV (40 runs) | | | offset |
| comparator_decision | 20 ns | | 3.85 ns | | decision |
| reset_pedestal | 0.4 mV | 0.040 mV | 0.025 mV | 0.043 mV | sampler |
| preamp_gain | at least 3.5 | 6.62 | 8.45 | 4.90 | preamp |

Rows still open, with their reasons, are in `signoff/pending`, which CI prints.

## Blocks

| block | file | what it does |
|---|---|---|
| attenuators | `circuit/divider.spice` | identical 4.5 kOhm rppd units, 1:20, 1:13, 1:7 and 1:5 |
| mux | `circuit/mux.spice` | 4:1 transmission gates, NMOS of L = 0.5 um |
| sampler | `circuit/sampler.spice` | bottom-plate sampling gates, top-plate reset to vcm, 1 pF replica, interlock with dac_drive |
| DAC | `circuit/dac.spice` | 256 unit cap_cmim, dummy unit split for trim_half, tri-state plate drivers on vref and vss |
| preamp | `circuit/preamp.spice` | PMOS pair, rppd loads, tail mirrored from ibias |
| latch | `circuit/latch.spice` | PMOS StrongARM with its own inverted clock, NOR SR latch |
| comparator | `circuit/comparator.spice` | preamp and latch |
| channel | `circuit/channel.spice` | the level above, included by the benches |
| sequencer | `rtl/monitor_ctrl.sv` | fast compares and conversions channel by channel, LFSR sample offsets |

### Sequencer ports

| port | direction | meaning |
|---|---|---|
| clk, rst_n | in | 10 MHz clock, active-low reset |
| mode_convert | in | 0 for fast compares, 1 for 8-step conversions |
| random_enable | in | 1 offsets each sample instant by 0 to 7 cycles |
| threshold0..3[7:0] | in | threshold code of each channel |
| trim_half[3:0] | in | half-LSB trim of each channel, set at test with the codes |
| decision | in | comparator output |
| sel[3:0], track, reset_top, dac_drive, dac_bits[7:0], dac_trim, latch_clk | out | analog controls |
| above[3:0], code[7:0], code_channel[1:0], valid | out | raw decisions, conversion result and its strobe |

A fast compare takes 4 cycles from the start of its two sample cycles to the edge that registers
the decision, and a conversion 11. trim_half is a bit per channel because each channel's divider has
its own ratio error, which the threshold codes and that bit absorb at test.

## Using it

Two commands set up and check everything:

```
make check    # builds the d_cosim models, then runs signoff on every configuration in signoff/
make test     # known-answer tests of the project's own measurements
```

`make sim` runs the fast-compare bench at typical and prints each decision. The build needs ngspice
45 with vlnggen, Verilator, g++ and Python 3, and the IHP SG13G2 kit under `$PDK_ROOT`.

The `signoff` command is a required tool. It runs every bench at the tt, slow and fast corners of
`signoff/monitor.limits.toml` and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in
`signoff/pending`.

## Run times

Run by `signoff sim` at tt, the fast bench took 73 s of one core for its 12.4 us of circuit time, and the convert
bench 51 s. A whole `.ci/run` on a clean clone took 374 s on 8 cores, 355 s of it in the signoff
spec checks.

## Documents

`doc/design_review.rst` keeps the review of the plan, and `doc/design_failures.rst` the failures met
while building it.
