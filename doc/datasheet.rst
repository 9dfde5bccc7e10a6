titer-rail datasheet
====================

titer-rail watches four supply rails and tells, for each rail, whether it is above or below its own
threshold. Each rail is divided down by an rppd attenuator into a window of 0.1 to 0.4 V. One
charge-redistribution SAR path on IHP SG13G2 serves all four rails. In fast-compare mode the DAC
is preset to the channel's 8-bit threshold code, so a single comparison gives the decision 400 ns
after sampling starts. A 10-bit LFSR (1 + x^3 + x^10) delays each sample instant by 0 to 7 clock
cycles, and a deglitch of 8 equal decisions turns the raw decisions into one flag a rail. The same
path makes full 8-step conversions.

The analog path is hand-written SPICE with sg13_lv MOS, rppd and cap_cmim: attenuators, a 4:1
transmission-gate mux, bottom-plate sampling gates with a top-plate reset and a replica, a binary
cap_cmim DAC of 2.09 pF with tri-state plate drivers, a resistor-loaded preamplifier and a StrongARM
latch with an SR latch. Every block is drawn and extracted. The sequencer is
synthesisable SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Pin
     - Dir
     - Function
   * - rail0 to rail3
     - in
     - monitored rails, through attenuators of 1:20, 1:13, 1:7 and 1:5
   * - vdd, vss
     - supply
     - 1.2 V analog and logic supply, ground
   * - vref
     - in
     - 0.9 V DAC reference, from a source of at most 200 Ohm
   * - vcm
     - in
     - 0.3 V common mode for the top plate and the replica, from a source of at most 1 kOhm
   * - ibias
     - in
     - 10 uA bias current into the IP, mirrored to the preamplifier's tail
   * - clk, rst_n
     - in
     - 10 MHz clock, asynchronous active-low reset
   * - mode_convert
     - in
     - 0 for fast compares, 1 for 8-step conversions
   * - random_enable
     - in
     - 1 offsets each sample instant by 0 to 7 cycles from the LFSR
   * - threshold0 to threshold3 [7:0]
     - in
     - threshold code of each channel
   * - trim_half [3:0]
     - in
     - half-LSB trim of each channel
   * - overvoltage [3:0]
     - in
     - 1 when the channel's flag watches for "above", 0 for "below"
   * - flag [3:0]
     - out
     - deglitched out-of-range flag of each channel
   * - above [3:0]
     - out
     - last raw decision of each channel
   * - code [7:0], code_channel [1:0], valid
     - out
     - conversion result or compared code, its channel, and a one-cycle strobe
   * - window [3:0]
     - in
     - 1 compares the channel against threshold and threshold_high on each sample
   * - threshold_high0 to threshold_high3 [7:0]
     - in
     - overvoltage code of each channel in window mode
   * - trim_high [3:0]
     - in
     - half-LSB trim of each channel's overvoltage compare in window mode
   * - hysteresis [2:0]
     - in
     - codes by which a set window flag's code moves into the window
   * - above_high [3:0]
     - out
     - last raw decision of each window channel against its overvoltage code
   * - under [3:0], over [3:0]
     - out
     - deglitched undervoltage and overvoltage flags of each window channel
   * - self_test
     - in
     - a rise asks for a test round at the next channel boundary
   * - test_busy
     - out
     - 1 while the test round runs
   * - test_fail
     - out
     - 1 when a conversion of the last round missed its window, held until the next round
   * - code_test
     - out
     - 1 when code and valid carry a test conversion, whose code_channel is 0

mode_convert, the threshold codes, trim_half and overvoltage are registered when a channel starts,
so a change takes effect at the next channel boundary and never in the middle of a compare.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     -
     - 125 C
   * - Clock
     -
     - 10 MHz
     -
   * - vref, source resistance
     -
     - 0.9 V, 200 Ohm
     -
   * - vcm, source resistance
     -
     - 0.3 V, 1 kOhm
     -
   * - ibias
     -
     - 10 uA
     -

The LSB at the divided input is 0.9 V / 256 = 3.52 mV.

Monitored windows
-----------------

Each attenuator is a string of identical 4.5 kOhm rppd units with one unit to ground, so its ratio
holds over process and temperature. The window of each rail is the image of 0.1 to 0.4 V, where the
mux's transmission gates conduct at the slow corner when cold.

.. list-table::
   :header-rows: 1
   :widths: 12 14 22 22 30

   * - Rail
     - Ratio
     - Nominal rail
     - Window
     - LSB at the rail
   * - rail0
     - 1:20
     - 5.0 V
     - 2.0 to 8.0 V
     - 70.3 mV
   * - rail1
     - 1:13
     - 3.3 V
     - 1.3 to 5.2 V
     - 45.7 mV
   * - rail2
     - 1:7
     - 1.8 V
     - 0.7 to 2.8 V
     - 24.6 mV
   * - rail3
     - 1:5
     - 1.2 V
     - 0.5 to 2.0 V
     - 17.6 mV

The decision is "above" when the divided rail exceeds (code + trim_half / 2) x LSB. For example,
an overvoltage threshold of 5.5 V on rail0 is 78.2 LSB at the divided input, so code 78 trips at
78 x 70.3 mV = 5.48 V on the rail. At test, the code and trim_half are set from each part's
measured trip point.

Sequence and timing
-------------------

The sequencer visits the channels in turn. Each channel starts with its offset cycles, 0 to 7 from
the LFSR when random_enable is 1, during which the channel is already selected and tracking with the
top plate reset. A fast compare then takes four cycles.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event
   * - 0
     - start of the two sample cycles: select, track and top-plate reset high, DAC drivers off
   * - 200 ns (rise)
     - top-plate reset low, the sample instant
   * - 250 ns (fall)
     - track and select low
   * - 300 ns (rise)
     - DAC drivers on with the threshold code
   * - 350 ns (fall)
     - latch clock high, the StrongARM decides
   * - 400 ns (rise)
     - decision registered, valid pulsed, drivers off; the next channel starts

A conversion replaces the last three rows by eight bit trials, one a cycle, and its result is known
11 cycles after its start. The sampling gates and the DAC drivers meet at the 400 ns edge, so the
sampler lets the gates open only once the drivers' own enable has fallen.

A flag moves on the eighth decision in a row of that channel that disagrees with it, and any
agreeing decision restarts the count. In fast compares one channel decides every 16 to 44 cycles,
depending on the four offsets drawn, so a flag follows a lasting change of its rail within 8 x 1.6 us
= 12.8 us to 8 x 4.4 us = 35.2 us. Flags reset to 1, the fail-safe state: until the monitor has seen
eight good decisions of a rail, it cannot vouch for it. A change of overvoltage restarts the count
and leaves the flag as it is.

Window mode
-----------

A channel whose window bit is set is compared against two codes on each sample: threshold, its
undervoltage code, and threshold_high, its overvoltage code. The top plate holds its charge between
the two compares as it does between a conversion's bit trials, and the StrongARM resets between
them, so the second compare costs one cycle. The first compare is against the code that the
channel's overvoltage pin names and is registered 400 ns after sampling starts, as in a fast
compare. The second is registered at 500 ns, where the channel's valid strobe comes.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event in window mode
   * - 0 to 250 ns
     - sampling as in a fast compare
   * - 300 ns (rise)
     - DAC drivers on with the first code and its trim
   * - 350 ns (fall)
     - latch clock high, the first compare
   * - 400 ns (rise)
     - first decision registered, DAC bits move to the second code and its trim
   * - 450 ns (fall)
     - latch clock high, the second compare on the same held charge
   * - 500 ns (rise)
     - second decision registered, under, over, above and above_high updated, valid pulsed

Each code has its own trim bit, because a divider's ratio error is a gain error and differs
between the two ends of a window. trim_half trims the undervoltage compare and trim_high the
overvoltage compare. under follows "below the undervoltage code" and over follows "above the
overvoltage code", each through its own deglitch of eight equal decisions, and flag is under or
over. Both reset to 1.

Hysteresis acts on the codes that the DAC receives, so it is exact to the code. While under is set
the undervoltage code moves up by hysteresis codes, and while over is set the overvoltage code moves
down by as many, so a rail must recover past the moved code to clear its flag. The moved codes
saturate at 0 and 255, and neither passes the middle of the window, (threshold + threshold_high) / 2
rounded down, with the moved overvoltage code at least one above it. Without that clamp a rail
between two close codes could hold both flags set for ever: with codes 65 and 72 and a hysteresis
of 4, both flags set and rail3 at 1.2 V (68.3 codes after division), the moved codes would be 69
and 68. Clamped they are 68 and 69, and both flags clear.

.. image:: window_hysteresis.png

Flags against the divided rail for a slow sweep down and back up through one channel's window,
codes 40 and 52 with a hysteresis of 3 (model under the sequencer, parameters measured at typical).

mode_convert applies to a window channel too: it converts, and both flags judge the code. Window,
the codes, the trims and hysteresis are registered at a channel's start, like the other settings.
A channel whose window bit is clear works as without the window mode, and its under and over hold.

Self-test
---------

A rise of self_test asks for a test round, which the sequencer runs at the next channel boundary,
between the decision of one channel and the start of the next. In the round the sampling gates
stay shut and the DAC's own drivers make the charge: for two cycles they hold a pattern on the
bottom plates while the top plate and the replica are reset, the reset opens, and from the next
edge the SAR converts what is held, one trial a cycle. test_busy is high for the round's 75 cycles
(7.5 us), and every channel's flag and deglitch count hold through it, so the channels resume where
they left off. A rise of self_test during a round is ignored, a level held high asks for one round
only, and self_test high at reset release starts a round at the first edge. Each of the ten test
conversions goes out on code with valid, and code_test high tells it from a rail's. test_fail is
cleared when a round starts and rises at the first conversion that misses its window, so it holds
the last round's verdict.

A pattern converted by the capacitors that made it comes back as itself whatever their weights, so
the round converts no plain pattern. Steps 0 to 6 check the major carries: bit k alone is charged,
and bits k-1 to 0 convert it, which must all come out set, because bit k weighs one unit more than
the bits below it. Step 7 compares bit 0 alone against code 0. Steps 8 and 9 convert two
complementary patterns, each held half a unit above its code by the trim half during the reset, so
that no conversion ends on a tie. Every bit is set in one of them and clear in the other, and a
bit stuck at either level moves one of the two codes by its weight.

.. list-table::
   :header-rows: 1
   :widths: 10 22 16 16 22 14

   * - Step
     - Charged during the reset
     - Trial bits
     - Cycles
     - Passes with
     - Margin
   * - 0 to 6
     - bit k alone, k = 7 to 1
     - k-1 to 0
     - k + 3
     - code 2^k - 1
     - one unit
   * - 7
     - bit 0
     - one compare with code 0
     - 4
     - "above"
     - one unit
   * - 8
     - 0x55 and the trim half
     - 7 to 0
     - 11
     - 0x54 to 0x56
     - half a unit to the code
   * - 9
     - 0xAA and the trim half
     - 7 to 0
     - 11
     - 0xA9 to 0xAB
     - half a unit to the code

The comparator's offset enters every test conversion, and the round does not measure it, so its
margins are fixed. Referred to the DAC through the in-channel gain of 0.66, the offset sigma of
0.457 mV at the comparator's pins is 0.20 units, so a carry step passes a good channel for any
offset above minus one unit, five sigma, and the patterns allow a code either side. A carry fails
once a weight error passes one unit plus the offset, which is 1.6 units at three sigma. The round
therefore finds a light or open bit 7 to 1, or a heavy bit 6 to 0, of two units or more at every
corner, a comparator stuck at either level, and a stuck bit 7 to 1. A one-unit error (bit 0's plate
open, one unit of a larger bit open, or bit 0 stuck) is found only when the offset is negative. A
heavy bit 7 has no bit above it and is never seen. The round checks the DAC, the comparator and the
SAR, not the attenuators, the mux or the sampling gates.

The logic bench runs the round on the model for each case below, at the model's parameters of
typical, and reports whether test_fail rose; the good channel also runs with the parameters of the
slow and fast corners and with the offset moved by plus and minus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - Expected
     - Seen
   * - good channel at typical, slow and fast, offset nominal and plus and minus three sigma
     - pass
     - passed, 9 of 9
   * - bit 1 to 7 light by two units, bit 1 to 7 open, bit 0 to 6 heavy by two units
     - found
     - found, 21 of 21
   * - comparator stuck at 0 or at 1, DAC bit 1 to 7 stuck at 0 or at 1
     - found
     - found, 16 of 16
   * - bit 1 to 7 light by one unit, bit 0 open, DAC bit 0 stuck at 0 or at 1
     - below the resolution
     - found 5 of 10 (bits 2, 3, 5, 6 and 7 light by one unit); the rest are listed misses

On transistors the round runs on the drawn channel's extraction with the sequencer in d_cosim
(``bench/self_test.spice``), from reset release with self_test high. The least carry margin,
replica minus top before the last latch clock of the carries, is 2.13, 2.23 and 0.78 mV at tt,
slow and fast; the 0.78 mV is bit 7's carry at fast, below the 1.37 mV of three sigma of offset,
so at the fast corner the round does not yet hold the margin it is meant to, and we have not traced
why. CI runs the round under mismatch at tt only. Its rows are in the
table below. A via left out on bit 3's route in the DAC's layout script, which opens its eight
units, is planted and caught by self_test_fail.

Specification and results
-------------------------

Every row of the specification and the project's own rows, from ``signoff run`` on every
configuration in the ``.ci/run`` of a clean clone at commit 5687f58. "Macro" is the whole channel
on transistors, the drawn channel's extraction with its routes, and the sequencer in the loop.
"Model" is the real-number model with its parameters measured from the same blocks at the same
corner. An empty cell is a corner at which the row is not run. The drawn blocks' own rows are under
"Layout".

.. list-table::
   :header-rows: 1
   :widths: 24 11 15 10 10 20 10

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Bench
   * - fast_compare_wrong
     - 0 decisions
     - 0
     - 0
     - 0
     - transistors, macro
     - fast
   * - fast_compare_cycles
     - 4 cycles
     - 4
     - 4
     - 4
     - transistors, macro
     - fast
   * - trim_half_wrong
     - 0 decisions
     - 0
     - 0
     - 0
     - transistors, macro
     - fast
   * - trip_error
     - 0.1 LSB
     - 0.045 LSB
     - 0.017 LSB
     - 0.084 LSB
     - transistors, macro
     - fast
   * - fast_compare_mismatch_wrong
     - 0 decisions
     - 0 (8 samples)
     -
     -
     - transistors, macro
     - fast
   * - conversion_error
     - 1 LSB
     - 0.297 LSB
     -
     -
     - transistors, macro
     - convert
   * - analog_power
     - 0.3 mW
     - 0.062 mW
     -
     -
     - transistors, macro
     - fast
   * - divider power (apart), rails at 2.04, 5.12, 0.74 and 1.95 V, and rails 1 to 3 at 0 V in one
       round of three
     -
     - 0.478 mW
     - 0.439 mW
     - 0.520 mW
     - transistors, macro
     - fast
   * - self_test_fail
     - 0
     - 0
     - 0
     - 0
     - transistors, macro
     - self_test
   * - self_test_cycles
     - 200 cycles
     - 75
     - 75
     - 75
     - transistors, macro
     - self_test
   * - self_test_mismatch_fail
     - 0
     - 0 (8 samples)
     -
     -
     - transistors, macro
     - self_test
   * - window_wrong
     - 0 decisions
     - 0
     - 0
     - 0
     - transistors, macro
     - window
   * - window_first_cycles
     - 4 cycles
     - 4
     - 4
     - 4
     - transistors, macro
     - window
   * - window_second_cycles
     - 5 cycles
     - 5
     - 5
     - 5
     - transistors, macro
     - window
   * - window_analog_power
     - 0.3 mW
     - 0.065 mW
     -
     -
     - transistors, macro
     - window
   * - divider_thevenin (-40 and 125 C)
     - 5 kOhm
     - 4.36 kOhm
     - 4.79 kOhm
     - 3.92 kOhm
     - extracted attenuators
     - divider
   * - divider_ratio_sigma0 to 3
     - 0.5 LSB
     - 0.24, 0.26, 0.22, 0.24 LSB (40 samples)
     -
     -
     - extracted attenuators
     - divider
   * - comparator_offset_sigma
     - 1.5 mV
     - 0.457 mV (40 samples)
     -
     -
     - extracted comparator
     - offset
   * - comparator_decision
     - 20 ns
     -
     - 3.80 ns
     -
     - extracted comparator
     - decision
   * - reset_pedestal
     - 0.4 mV
     - 0.001 mV
     - 0.060 mV
     - 0.078 mV
     - extracted leaves, estimated routes
     - sampler
   * - preamp_gain
     - at least 3.5
     - 6.62
     - 8.45
     - 4.90
     - schematic preamp and latch
     - preamp
   * - decision_noise (estimate)
     - 400 uV
     - 213 uV
     - 167 uV
     - 285 uV
     - extracted leaves, estimated routes
     - noise
   * - model_trip
     - 0.5 LSB
     - 0.028 LSB
     - 0.009 LSB
     - 0.070 LSB
     - model against macro
     - trip
   * - dnl
     - 0.5 LSB
     - 0.180 LSB (worst of 40 samples)
     -
     -
     - model, DAC schematic under mismatch
     - dnl
   * - drawn_dnl
     - 0.5 LSB
     - 0.220 LSB (worst of 40 samples)
     -
     -
     - model, extracted DAC under mismatch
     - dnl
   * - glitch_rejection (stretch)
     - at least 10
     - 39.8
     -
     -
     - model
     - glitch
   * - enob (stretch)
     - at least 7.5
     - 7.92
     -
     -
     - model
     - enob
   * - logic_bench_failures
     - 0
     - 0
     -
     -
     - RTL in Icarus
     - logic
   * - logic_reset_unknowns
     - 0
     - 0
     -
     -
     - RTL in Icarus
     - logic
   * - flow_route_violations
     - 0
     - 0
     -
     -
     - stock flow
     - flow
   * - flow_setup_slack (slow and fast)
     - at least 0 ns
     - 28.70 ns
     -
     -
     - stock flow
     - flow
   * - flow_hold_slack (slow and fast)
     - at least 0 ns
     - 0.100 ns
     -
     -
     - stock flow
     - flow

trip_error is read from the comparator's input difference and leaves out the comparator's own
offset, whose share "Accuracy and trim" gives.

Seven planted slips are caught: a crossed finger in the comparator's input quad (by LVS), a preamp
pair typed ten times too narrow (by preamp_gain), bit 6 of the DAC's schematic one unit short (by
dnl, a figure of the model), a via left out under one bit 6 unit of the drawn DAC (by dac_dnl in the
DAC's own configuration), a via left out between bit 3's plate driver and its bus in the drawn DAC
(by self_test_fail), track drawn beside the replica's route in the channel (by trip_error, and by
top_coupling in the channel's configuration) and a deglitch that moves a flag after 7 decisions (by
logic_bench_failures). In the run above the open of bit 3's driver gave no figure, because the
channel's extraction lost the names of the top plate and the replica where the fault breaks LVS.
The channel script now labels both nets; that fault was then checked by hand on the self_test bench
at tt, not by a whole CI run.

The dnl row's weights are those of the DAC's schematic under the kit's mismatch, as the
specification names them. The same bench runs the extracted DAC under the same sample for the row
drawn_dnl, the drawn DAC's DNL under mismatch with the layout's own error on top.

The model's trip point is compared with the transistors' where both decide: the transistors' is
taken where the comparator's input difference, plus the offset that the offset bench measures at
the same corner, crosses zero between a compare 1 LSB above and one 1 LSB below the code. The model
takes each channel's front end as a ratio and an input offset, measured in the tracking state at
codes 30 and 112 with the other end's code on the DAC's bits, as the sequencer leaves it, because the
leakage into the tracked input at 125 C falls as the input rises. What is left is mostly the reset
pedestal, which the model does not carry. The flow's route figure is the detailed router's own
count; no DRC was run on the flow's GDS.

Accuracy and trim
-----------------

CI applies no trim. Without mismatch the row trip_error is within 0.09 LSB at every corner on the
drawn channel. It is read from the comparator's input difference, replica minus top, so it leaves
out the offset that the drawn comparator has without any mismatch. The offset bench, in the runs on
the extracted comparator that make the model's parameters, puts that offset at 0.107 mV at the pins
at every corner. Referred to the divided input through the in-channel gain of 0.66, it moves each
channel's trip by 0.046 LSB toward reading above early. Mismatch adds the spread of that offset, a
sigma of 0.69 mV (0.20 LSB) at the divided input shared by all channels, and each attenuator's ratio
error, 0.22 to 0.26 LSB sigma at the top of its window on the extracted strings. Untrimmed, a
channel's error is then about 0.35 LSB sigma. Over the 8 mismatch samples of the whole channel at tt
in the run above, no fast compare at 1 LSB from its threshold went wrong, and the worst trip error
of a sample was 0.41 LSB in the run at commit f6731bc. The same samples at the slow and fast
corners, run once outside CI on the drawn channel (``doc/mismatch.rst``), made no wrong decision
either, with a worst of 0.32 and 0.40 LSB.

At test, each channel's threshold code and trim_half bit absorb its own offset and ratio error to
within a quarter LSB, 0.88 mV at the divided input.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the decision
noise is an estimate. The noise bench adds the preamplifier's noise from .noise, the kT/C of the
held top plate and replica, and an assumed share of 0.5 mV rms at the StrongARM's inputs, all
referred to the divided input. The model takes the same estimate and adds it to each decision.

Power
-----

The analog power from vdd, vref and vcm during continuous fast compares is the row analog_power.
The attenuators draw their power from the rails, apart from it. At the nominal rails of 5.0, 3.3,
1.8 and 1.2 V the four strings draw about 0.63 mW, a hand calculation from the 4.5 kOhm units, not a
bench figure.

Layout
------

The channel is one macro, ``layout/channel.tcl``, which places the five drawn blocks and draws the
routes between them at stated places with the procs of ``layout/draw.tcl``. It passes DRC and LVS
against ``circuit/channel.spice`` in its own configuration, ``signoff/channel.toml``, and its
extraction (capacitance only, routes included) stands in every bench that places the channel. Magic
writes its LEF abstract at build time, with each pin on its own net's metal and the rest under
obstructions, and signoff's lef check reads it. The pedestal and noise benches build the channel
from the extracted leaves with the routes' estimates of ``circuit/routes.spice``.

.. image:: channel_layout.png

The macro is 171.4 um by 156.95 um (26,901 um^2). The DAC sits at the centre, turned a quarter
clockwise, so that its bit inputs face the west edge and its top-plate exit its east edge, 7 um
above its bottom. The sampler lies under the DAC with its reset switch and the replica's switch at
its north-east corner, under that exit, and the comparator, flipped top to bottom, stands east of the
sampler with its inputs level with the exit. The mux sits in the band under the sampler's rows, and
the attenuators along the south edge, where the rails enter. The top plate runs about 21 um from
the reset switch to the comparator's inn, and the replica about 11.5 um to its inp, both with vss
beside them on their own metal and on the metals above and below. No digital route comes within
about 30 um of either.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Pin
     - Metal
     - Edge
     - Position (um)
   * - rail0, rail1, rail2, rail3
     - Metal3
     - south
     - x 14.2, 67.1, 108.3, 134.6
   * - vss, vdd, vref
     - Metal4
     - south
     - x 2.15, 6.0, 9.55
   * - vcm, ibias
     - Metal4
     - south
     - x 160.0, 163.0
   * - sel0, sel1, sel2, sel3
     - Metal3
     - west
     - y 59.5, 60.1, 60.7, 61.3
   * - track, reset_top
     - Metal5
     - west
     - y 77.3, 78.3
   * - bit7, bit6, bit5, bit4
     - Metal2
     - west
     - y 96.5, 104.3, 110.05, 114.8
   * - bit3, bit2, bit1, bit0
     - Metal2
     - west
     - y 119.5, 124.3, 129.2, 134.0
   * - trim_half, dac_drive
     - Metal2
     - west
     - y 138.85, 148.1
   * - latch_clk, decision
     - Metal4
     - west
     - y 156.1, 156.75

Charge reaches the comparator's inputs unequally: the top plate carries about 2.2 pF and the replica
1.07 pF, joined through the input pair's 0.69 pF, so 1 fC into the replica moves the difference at
the pins about 2.05 times as far as 1 fC into the top plate. A net whose edge falls between the
sample instant and the latch therefore moves the decision by C_top - 2.05 C_replica. The channel's
own row, top_coupling, sums the magnitude of that over every such net, from the capacitors of the
macro's extraction, against 0.28 fF, 0.05 LSB at 1.32 V. The table gives each net's share
(``signoff sim signoff/channel.toml coupling --corner tt``, extracted macro). reset_top falls at
the sample instant itself; what it leaves is the pedestal, which the replica cancels and the
pedestal rows measure, so it is printed and not added.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Net
     - Into top (fF)
     - Into replica (fF)
     - C_top - 2.05 C_replica (fF)
   * - track
     - 0.0016
     - 0.0178
     - -0.035
   * - sel3
     - 0
     - 0.0263
     - -0.054
   * - dac_enable (the DAC's driver enable)
     - 0
     - 0.0055
     - -0.011
   * - latch_clk
     - 0.0013
     - 0
     - 0.0013
   * - dac_drive, bit7 to bit0, trim_half, sel0 to sel2
     - 0
     - 0
     - 0
   * - sum of magnitudes (row top_coupling)
     -
     -
     - 0.101
   * - reset_top, printed apart
     - 0.167
     - 0.124
     - -0.087

sel3, track and dac_enable reach the replica as fringe of the replica capacitor's TopMetal1 plate,
3 to 4 um away, not along its route. The top plate and the replica couple 4.2 fF to each other, all
of it inside the comparator.

Each leaf block is drawn in Magic from the kit's generators by a script of its own in ``layout/``,
with wires at stated places and every port labelled on metal. Each passes DRC and LVS in its own
configuration. The sizes, areas and rows below come from the clean-clone run named under
"Specification and results", on the extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 14 16 10 38 22

   * - Block
     - Size (um)
     - Area (um^2)
     - Matching
     - Its own row at tt, slow and fast
   * - comparator
     - 75.7 x 39.0
     - 2952
     - input pair as a cross-quad, ABBA over BAAB with end dummies; rppd loads interdigitated in
       four segments each
     - comparator_decision, 3.80 ns at slow (at most 20 ns)
   * - DAC
     - 74.6 x 86.5
     - 6446
     - 16 by 16 units in a ring of dummies, each bit point-symmetric about the centre, bit 7 a
       checkerboard, the spare slot a dummy, the half units in the ring beside the core
     - dac_dnl, 0.059, 0.054 and 0.065 LSB (at most 0.5 LSB)
   * - sampler
     - 79.2 x 27.3
     - 2162
     - the reset switch and the replica's switch, each two mirrored fingers, in one row between two
       dummies at the north-east corner under the replica capacitor's grounded plate, each sampling
       gate beside its bit's route
     - reset_pedestal with the DAC's schematic, 0.109, 0.115 and 0.106 mV (at most 0.4 mV)
   * - mux
     - 40.0 x 9.3
     - 372
     - four identical paths in a row, each clamp beside its middle node
     - off_path_error, 1.3e-4, 1.7e-7 and 0.085 mV (at most 0.1 mV)
   * - attenuators
     - 144.4 x 46.5
     - 6716
     - each string in one row, its tap unit at the centre and a dummy at each end
     - divider_thevenin, 4.36, 4.79 and 3.92 kOhm (at most 5 kOhm)

The sampler's own row loads it with the DAC's schematic, which lacks the drawn units' wiring, so
its pedestal there is larger than the channel's row reset_pedestal above, where the drawn DAC and
the drawn sampler's wiring on the top plate nearly cancel.

The DAC's 256 unit slots sit at a 3.72 um pitch. Each core row's top plates are joined by a
TopMetal1 strap to a bus that runs down the east side, between the core and the ring, and leaves at
the north edge. Each column carries one metal3 track per bit that it holds, under the plates, to
that bit's metal2 bus, and a vss metal4 strip lies under every gap between rows, so no bottom-plate
track sees the top plate's fringe. The plate drivers form one row along the south edge, a slice a
plate with its complement inverter and its stack. The layout alone leaves its DNL at code 63 at every corner, against 0.0003 LSB for the same bench
on the schematic. Wiring adds about 0.33 fF to each 8.16 fF unit, and the units at the array's edges and
beside the top plate's bus carry a little more.

The sampler's gates run in bit order along the edge that faces the DAC, each with its PMOS over its
NMOS and its bit's metal4 route beside it. The reset row sits at its north-east corner, under the
DAC's top-plate exit, with the top plate and the replica leaving upwards. reset_top leaves under the
replica capacitor, about 30 um from the top plate's riser, because a first route beside it coupled
four times more of the switches' edge into top than into the replica.

The mux's four paths sit in a row at a 10 um pitch, inputs on the south edge, selects on the north
edge and vin leaving on the east. In each path the NMOS row holds the select inverter and the
outer and inner gates, and the PMOS row holds the inverter, the outer gate, the clamp and the inner
gate, the clamp between the two PMOS halves so that the middle node's strap runs through it.

The attenuators' four rows stand side by side, string 0 at the west, over one vss bus of metal3,
metal4 and metal5. The order along each row is a dummy, the upper units, the tap, the upper units
and a dummy: D U1..U9 T U10..U19 D for the 1:20 string, and alike for the others. The 1:20 string
has an even number of upper units, so its tap sits half a pitch (1.24 um) from the string's
centroid, and a gradient along that row moves its ratio at first order over those 1.24 um. Outputs
leave on the north edge towards the mux, and the rails enter from the south.

.. image:: comparator_layout.png

.. image:: dac_layout.png

.. image:: sampler_layout.png

.. image:: mux_layout.png

.. image:: divider_layout.png

Curves
------

The curves below are drawn by ``make plots``, which runs the benches named under each one and
records its commit and commands in ``doc/plots.txt``.

.. image:: trip_error.png

Trip error of each channel at the three corners, from the fast bench on transistors with every
block extracted, no mismatch.

.. image:: dnl.png

DNL of the model over 40 capacitor-mismatch samples of the extracted DAC at typical.

.. image:: false_trips.png

Share of decisions at which a flag stood falsely set, against the phase of the disturbance, for
fixed-instant and random sampling (model, parameters measured at typical).

The model
---------

``model/monitor_channel.sv`` is a real-number model of the channel. The selected rail is divided by
its ratio, shifted by its channel's input offset, and tracked. The offset is the leakage that the
mux and the sampling gates push into the tracked input through the attenuator when hot, and it falls
as the input rises, so each channel's front end is affine rather than proportional. When the top-
plate reset opens, the sampled input is held and kT/C noise of the top plate and of the replica is
drawn from a seeded generator. With the drivers on, the top plate moves by charge sharing, gain x
(VDAC - vin), where VDAC is vref times the set bits' share of the array (the dummy halves included)
and the gain is the array over the array plus the top plate's parasitic. At each rise of the latch
clock the comparator decides on replica minus top plus its offset and noise. It runs under
``rtl/monitor_ctrl.sv`` exactly as the transistors do.

Its parameters come as one set, a file of name and value lines. Each model bench measures the set at
its corner from block runs (each channel's ratio and input offset from the whole channel held in
its tracking state at codes 30 and 112, DAC capacitances by an AC run, the in-channel gain, the
comparator's offset by bisection, its noise estimate and decision delay), so the model never runs on
numbers from another corner. ``model/typical.parameters``, ``model/slow.parameters`` and
``model/fast.parameters`` hold the sets at the three corners for the logic bench and are made by
``make model-parameters``. In a test round the drivers hold a pattern on the plates while the top
plate is reset, and the model then holds that pattern's charge instead of the input's.

What changed from the published monitor
---------------------------------------

The random-sampling monitor of "A Multi-Channel Voltage Level Monitoring Concept for Automotive
Environments by Means of Random Sampling" was shown only by a digital simulation of its converter,
scheduler and deglitch (part III of that thesis). We carry it to transistors.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Why
   * - Transistors at 1.2 V on SG13G2
     - The thesis stops at a behavioural simulation. Every analog row here is judged on sg13_lv
       transistors at three corners.
   * - rppd attenuators that place each window in 0.1 to 0.4 V
     - The 1.2 V switches conduct only at low input at the slow corner when cold. Identical units keep
       each ratio exact over process and temperature, in place of the multiplexed capacitive input
       divider of the thesis (its figure 5.6).
   * - Bottom-plate sampling with a replica on the comparator's other input
     - The top-plate sampling of the thesis (its figure 5.3) puts the switches' charge on the
       compared node. Bottom-plate sampling fixes the top plate's charge at one instant, and the
       replica turns the reset pedestal into common mode.
   * - An 8-bit DAC with a 3.52 mV LSB
     - 8 bits over a 0.9 V reference give the 1 LSB decision that the rails need, with 256 unit
       capacitors of 8.2 fF, so kT/C stays near 45 uV and the array at 2.09 pF.
   * - Reference and common mode from the bench
     - The 0.9 V reference and the 0.3 V common mode come from outside through 200 Ohm and 1 kOhm, so
       the IP holds no reference of its own, and the benches drive them through that impedance.
