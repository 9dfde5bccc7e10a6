Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reading and hand calculation
against the kit's model cards and process specification. Nothing was simulated in the review. Each
finding below changed the plan, and the last column names the bench or run that now covers it.
Benches are the ngspice decks in ``bench/``, run by ``signoff`` at the corners of
``signoff/monitor.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - The NMOS top-plate reset injects about 8 fC onto the 2.1 pF top plate when it opens, 3.9 mV
       (1.1 LSB) at the fast corner. CI applies no trim, so a rail 1 LSB below its threshold reads
       above on every channel.
     - A 1 pF replica on the comparator's other input is reset to vcm on the same edge by a switch
       scaled to its capacitance, so the pedestal and the feedthrough arrive as common mode. What the
       replica leaves is budgeted at 0.4 mV.
     - ``sampler`` bench (differential pedestal), ``fast`` bench
   * - R2
     - blocker
     - A bit buffered into a tri-state inverter puts its complement on the plate. Threshold 71 then
       looks like code 184 and every "above" case reads "below".
     - The plate driver takes the complement of the bit, so a set bit puts vref on its plate.
     - ``fast`` bench, both sides of every threshold
   * - R3
     - major
     - A PMOS StrongARM evaluates while its tail gate is low. Clocked straight from latch_clk it would
       decide after the falling edge, and the register would take the previous channel's result.
     - latch_clk high means evaluate, and the latch makes its own inverted clock. Its delay counts in
       the decision time.
     - ``decision`` bench, ``fast`` bench
   * - R4
     - major
     - With the preamp output at 0.3 V common mode, the gain is at most gm/Id times 0.3 V, about 5 for
       the planned pair. The StrongARM offset then counts twice as much, and the offset sigma can read
       above 1.5 mV over 40 runs.
     - Plan on a gain of 5 (at least 3.5 at the fast corner), a StrongARM pair of at least 2 um^2 each,
       loads of three times the first-cut area.
     - ``offset`` bench (40 runs), ``preamp`` bench (gain)
   * - R5
     - major
     - The tracking loop left out the reset switch and the bench's 1 kOhm on vcm. At the slow corner
       the loop is 10.2 kOhm into 2.35 pF and a 0.38 V step between channels leaves 0.8 mV after 150 ns.
     - The sample instant moved to 200 ns and the loop is held to 8.8 kOhm, which leaves 0.03 mV.
     - ``fast`` bench, thresholds alternating between the ends of the window
   * - R6
     - major
     - 5 kOhm divider units give a Thevenin resistance of 5.33 kOhm at wcs and 125 C, above the
       specification's 5 kOhm.
     - 4.5 kOhm units, 2 um wide, at most 4.8 kOhm. The 0.63 mW of the dividers is reported apart.
     - ``divider`` bench
   * - R7
     - minor
     - 160 % of 3.3 V over 13, 160 % of 1.8 V over 7 and 40 % of 1.2 V over 5 all fall outside the 0.1 to
       0.4 V window.
     - Each rail's monitored window is the image of 0.1 to 0.4 V through its ratio, and the datasheet
       states it.
     - ``divider`` bench (ratios), datasheet (not written yet)
   * - R8
     - major
     - Threshold codes trim the shared offset only to half an LSB, 1.76 mV, on top of 1.9 mV of other
       errors, so a trimmed part 1 LSB below threshold can read above.
     - The dummy unit is split in two halves, and one follows trim_half, which moves the threshold by
       half an LSB. Trim then leaves at most 0.25 LSB.
     - ``fast`` bench round with trim_half set, ``fast.trim_wrong``
   * - R9
     - minor
     - An off mux gate of L = 1 um leaks 20 to 50 nA at the fast corner. Three of them with their rails
       at 0 V pull the selected input 0.3 to 0.7 mV low.
     - Mux gates of L = 0.5 um and a leakage budget of 0.2 mV.
     - ``fast`` bench round with the other three rails at 0 V
   * - R10
     - minor
     - The whole-channel bench runs 6 to 9 us of circuit time. Circuit faults aimed at it would push CI
       past its 30 minute aim.
     - Circuit faults aim at the comparator and DAC benches, and the fast bench's run time is recorded.
     - README (run times)
   * - R11
     - minor
     - On the 400 ns edge the DAC drivers let go while the next channel's sampling gates turn on. For a
       few hundred ps vref or vss can drive the vin bus through a plate.
     - The sampler lets track reach the gates only after dac_drive has fallen.
     - ``sampler`` bench (current at the edge)
   * - S1
     - major
     - A shared trim_half cannot centre four channels whose dividers differ. With no comparator offset,
       an exact divider on channel 0 and a 0.44 % ratio error on channel 1, channel 1 needs half an LSB
       of trim at 0.4 V and channel 0 needs none. One channel is left 1.76 mV off, and with the other
       1.9 mV it exceeds 3.52 mV.
     - trim_half is a pin per channel, trim_half[3:0], and the sequencer drives the selected channel's
       bit to the DAC. The divider's ratio mismatch joins the decision-error budget below.
     - ``fast`` bench round with trim_half = 1010, ``fast.trim_wrong``

Review of the first landing
---------------------------

The landed channel was read device by device and run at every corner, under mismatch and on small
decks. Each finding below names the run that shows it mended. Runs are ``signoff sim
signoff/monitor.toml BENCH --corner CORNER --samples 0`` unless a row says otherwise. Since the
comparator was drawn, every run uses its extracted netlist, and the other blocks stay schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - major
     - The preamp pair's gate-to-well capacitance puts about 0.69 pF on each comparator input, so
       the comparator sees 0.66 of the sampled difference. The replica sizing and the budget had
       assumed 20 fF, and noise was the largest line nobody had measured.
     - The ``sampler`` bench prints the in-channel gain (0.658, 0.656 and 0.662 at tt, slow and
       fast). The 0.69 pF is a differential figure: the two inputs couple through the tail, which
       follows their common mode, and each input has only 44 fF to ground. The pedestal arrives as
       common mode, so the replica switch stays scaled to capacitance to ground (1.86 um, see
       below). A ``noise`` bench gives the estimate, and the budget below is restated at the divided
       input. The input pair stays as it is (see below).
     - ``sampler`` bench (``gain``), ``noise`` bench (row ``decision_noise``), budget below
   * - L2
     - minor
     - rppd rises with temperature, so the divider's worst Thevenin resistance is at wcs and 125 C,
       which no corner ran.
     - The locked row now runs at -40 and 125 C at every corner. The worst is 4.79 kOhm, at slow and
       125 C.
     - ``divider`` bench, row ``divider_thevenin``
   * - L3
     - minor
     - ``fast.cycles`` added an assumed two cycles to the time from the sample instant, so it could
       not fail.
     - The fast bench has a fifth round at a fixed sample instant, and the cycles run from the rise
       of the channel's select to the edge that registers the decision. A comparator output that
       has not settled 1 ns before that edge (above the kit flop's worst setup time of 0.84 ns)
       costs a cycle. The margin is printed as ``fast.setup_margin_ns``, about 46 ns at every corner.
     - ``fast`` bench, row ``fast_compare_cycles``
   * - L4
     - minor
     - The break-before-make at the 400 ns edge was a timed race on a delayed copy of dac_drive,
       won by 0.6 ns.
     - The sampler's interlock NOR takes the DAC's own enable net, which falls only after the PMOS
       drivers have let go. A skewed NOR (threshold 0.32 to 0.48 V over the corners) keeps the gates
       shut until the NMOS drivers are off too. The gates now open 1.59, 1.97 and 1.46 ns after the
       last driver lets go (tt, slow, fast), and the plate current after they open is the drivers'
       leakage, at most 0.046 uA.
     - ``sampler`` bench (``interlock_ns``, ``overlap_ua``)
   * - L5
     - minor
     - No figure showed how near a corner is to failing.
     - The fast bench prints each channel's trip error from replica minus top 3 ns before latch_clk
       rises, e = (dA + dB) / (dA - dB) over its +1 and -1 LSB compares, positive where the channel
       reads above early, and the worst as ``fast.trip_error_lsb``. The budget line of 0.1 LSB is a
       project row.
     - ``fast`` bench, row ``trip_error``
   * - L6
     - minor
     - The fast corner's trip error is several times typical's, and the mux leakage's share was not
       known.
     - At the fast corner the tracked input of the channels at the bottom of their window sits
       above the divided rail. Operating points of the mux, sampler and DAC at ff, 125 C and 0.1 V in
       split that pull into +0.20 mV from the mux's on path (gate tunnelling of its L = 0.5 um
       NMOS and the leakage of the three off paths), +0.17 mV from the sampling gates and -0.08 mV
       from the plate drivers. The sampling gates were twice as wide as the loop needs, so they are
       now 0.15 um a unit capacitor. The mux keeps its sizes, because its NMOS need L = 0.5 um to
       conduct at the slow corner. The fast bench's sampled input error at the fast corner fell from
       0.091 to 0.067 LSB (0.23 mV), and the trip error from 0.069 to 0.050 LSB. That is the leakage
       line of the budget.
     - ``fast`` bench (``sampled_error_lsb``, row ``trip_error``)
   * - L7
     - minor
     - ``bench/logic_smoke.spice`` was run by nothing, and ``.ci/run`` installed rsync, which nothing
       used.
     - The deck is deleted, and rsync is no longer installed.
     - CI

Replica and input pair
----------------------

The replica switch is scaled to the charge per farad of the top-plate reset, counting capacitance to
ground only, which gives 1.95 um. The split of the switch's channel charge moves the balance to 1.84
to 1.86 um, and 1.86 um stays. Hand runs of the ``sampler`` bench with the schematic comparator give
these differential pedestals:

.. list-table::
   :header-rows: 1

   * - Replica switch
     - Reason
     - tt (mV)
     - slow (mV)
     - fast (mV)
   * - 2.42 um
     - ratio with 0.69 pF added to each input
     - 1.03
     - 0.64
     - 1.53
   * - 1.95 um
     - ratio of capacitance to ground
     - 0.20
     - 0.12
     - 0.28
   * - 1.86 um
     - measured balance
     - 0.040
     - 0.025
     - 0.043

A pair of half the gate area at the same W/L would halve the 0.69 pF. From the measured gain of
0.66, the rest of the load on the top plate is about 0.42 pF, so the in-channel gain would rise to
about 0.74. The pair's own offset share would grow by the square root of two at the comparator's
pins and by about 1.26 at the divided input, while the preamp's noise share there would fall by
about 11 %. Neither trade is worth a new layout against limits that the present pair meets, so we
keep the pair of 96 um by 0.75 um, whose twelve fingers fit the cross-quad of the drawn comparator.

Divider spread
--------------

The ``divider`` bench over 40 fixed-seed mismatch samples at tt (``signoff sim signoff/monitor.toml
divider --corner tt --samples 40``) gives these ratio error sigmas:

.. list-table::
   :header-rows: 1

   * - Attenuator
     - Sigma (%)
     - Sigma at the top of the window (LSB)
   * - 0 (1:20)
     - 0.19
     - 0.21
   * - 1 (1:13)
     - 0.25
     - 0.28
   * - 2 (1:7)
     - 0.18
     - 0.21
   * - 3 (1:5)
     - 0.17
     - 0.19

Twice the unit area would take these to about 0.15 LSB. We keep the units, because each channel's
threshold codes and trim_half bit absorb its ratio error at test, and CI's untrimmed mismatch run
of the whole channel (row ``fast_compare_mismatch_wrong``, 8 samples) makes no wrong decision. The
rows ``divider_ratio_sigma0`` to ``divider_ratio_sigma3`` hold each sigma to half an LSB, one
trim_half step.

Decision-error budget
---------------------

The budget is restated at the divided input, at the worst corner without mismatch, against the
3.52 mV LSB. The comparator's offset and noise reach the divided input through the in-channel gain
of 0.66. Measured lines come from the runs named in the table above.

.. list-table::
   :header-rows: 1

   * - Line
     - Budget (mV)
     - Measured or estimated (mV)
     - Source
   * - what reaches the comparator's inputs: tracking, leakage, pedestal, DAC and vref settling
     - 0.35
     - 0.18 (0.050 LSB, fast)
     - ``fast`` bench, ``trip_error_lsb``
   * - comparator systematic offset, with its kickback into the bench's source loads
     - 0.30
     - 0.16 (0.107 mV at the pins at every corner)
     - ``offset`` bench at tt, slow and fast
   * - noise, 3.5 sigma
     - 1.40
     - 1.01 (0.288 mV rms, fast)
     - ``noise`` bench, an estimate
   * - trim residual of the product
     - 0.88
     - 0.88
     - one trim_half step over two
   * - total
     - 2.93
     - 2.23
     -

CI applies no trim, so there the mismatch takes the trim residual's place: the comparator's offset
sigma over the gain and each divider's ratio sigma, both measured over mismatch. In the product each
channel's threshold codes and its own trim_half bit absorb that channel's offset, which is the
comparator's offset plus the ratio error of its divider at the threshold, to within 0.25 LSB.

The noise estimate comes from ``.noise`` of the preamp with the array and replica on its inputs,
plus the kT/C of the top plate and replica, all referred to the divided input. ngspice has no
periodic noise analysis, so the StrongARM's share is assumed: 0.5 mV rms at its inputs, carried
through the simulated gain. At tt, slow and fast the estimate is 215, 169 and 288 uV rms, of which
the preamp gives 155, 118 and 214 uV, kT/C 95, 81 and 114 uV, and the assumed latch share 115, 90
and 154 uV. The deck checks that the kit's rppd makes its thermal noise in ``.noise`` before it
prints a figure.

Review of the drawn blocks and the model
----------------------------------------

The plan for drawing the other four blocks, and the landing that drew the comparator and added the
model, were reviewed again. These findings changed the design. Each row names the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B4
     - major
     - Once the DAC's layout key is in the monitor's configuration, a bench that lists the DAC
       simulates its extraction, so a schematic patch of the DAC moves no figure of the ``dnl``
       bench. The specification's DNL row also names the schematic's weights.
     - The ``dnl`` bench reads ``circuit/dac.spice`` itself for the row's weights under the kit's
       mismatch, and runs the extraction that signoff hands it under the same sample for a figure
       of its own, the drawn DAC's DNL (row ``drawn_dnl``). A first try that read only the
       schematic was refused by signoff, which wants the netlist it hands a command bench read.
       The schematic patch of a missing bit 6 unit is planted on ``dnl``, and the layout patch of
       a missing via under one bit 6 unit on ``dac_dnl`` in the DAC's own configuration.
     - faults checks of ``signoff/monitor.toml`` (row ``dnl``) and ``signoff/dac.toml`` (row
       ``dac_dnl``)
   * - B1
     - major
     - Every plain test conversion ends on an exact tie: converting pattern P, the trial at P's
       lowest set bit is P itself on the same capacitors, so offset and noise alone decide between
       P and P - 1.
     - No test conversion is set up on a tie. The carries have one unit of margin, and the two
       pattern conversions are held half a unit above their codes by the trim half during the
       reset and judged against a window of a code either side.
     - logic bench (good channel at each corner's parameters and at plus and minus three sigma of
       offset), rows ``self_test_fail`` and ``self_test_mismatch_fail``
   * - B2
     - blocker
     - A pattern converted by the capacitors that made it comes back as itself whatever the
       weights, so a round of plain patterns passes a DAC whose bit 7 has half its units.
     - The round checks each major carry: bit k alone charged during the reset, converted by bits
       k-1 to 0, which must all come out set. A heavy bit 7 is not seen, and the datasheet says so.
     - planted open of bit 3's driver (``tests/faults/dac_open_bit3.patch``) caught by
       ``self_test_fail``; logic bench cases of light, open and heavy bits
   * - B3
     - major
     - One trim_half bit per channel cannot serve both window codes, because a divider's ratio
       error is a gain error: a 0.59 % error leaves 0 LSB at code 28 and 0.50 LSB at code 114.
     - trim_high trims the overvoltage compare and trim_half the undervoltage compare.
     - ``window`` bench, channels 1 and 2 with the two trims set differently in every round
   * - B5
     - minor
     - Hysteresis can push the moved codes past each other: codes 65 and 72 with hysteresis 4 and
       both flags set give moved codes 69 and 68, and rail3 at 1.2 V holds both flags for ever.
     - Moved codes saturate at 0 and 255, and neither passes the middle of the window, so the
       moved undervoltage code stays below the moved overvoltage code.
     - logic bench, window case with codes 65 and 72 and hysteresis 4
   * - B6
     - minor
     - In window mode the second decision lands at 500 ns, past the 400 ns of the main figure.
     - The first compare is against the code that the overvoltage pin names, so that decision keeps
       its 400 ns, and the datasheet states the 500 ns of the second.
     - rows ``window_first_cycles`` and ``window_second_cycles``
   * - B7
     - minor
     - Two half units with their Metal5 plates and enclosure need 4.89 um, and one unit's slot is
       3.48 um.
     - The half units sit in the dummy ring's west and east columns, beside core rows 7 and 8, the
       switched one in the west slot away from the top plate's bus. Both are 2.21 um wide, so that
       the trim step is half an LSB with the half unit's perimeter and wiring counted.
     - ``weights`` bench of ``signoff/dac.toml`` (trim step), row ``dac_dnl`` (extracted)
   * - M1
     - minor
     - At the fast corner the model's trip point drifted from the transistors' with the code, to
       0.09 LSB at the top of the windows (``signoff sim signoff/monitor.toml trip --corner fast``
       on commit a727abf with the wire loads already moved into the channel: -0.089 LSB at code
       110 on channel 0, +0.002 at code 30).
     - The drift is leakage, not the rppd. In a hand run of the attenuators loaded by the mux's
       schematic, at tt and slow, the ratio moves by less than 0.002 LSB across the window, so the
       resistor's voltage and temperature dependence does not show. At 125 C the gate tunnelling of the mux's on path and of the sampling gates, and the
       off paths, push current into the tracked input, and that current falls as the input rises.
       The front end is therefore affine, and a ratio measured at the nominal rail cannot follow it.
       ``bench/tracking.spice`` holds the whole channel in its tracking state at codes 30 and 112,
       and the model takes each channel's ratio and input offset from it. The same run at commit
       882d006 gave -0.037 to -0.045 LSB at all eight codes, with no drift. What is left is the
       constant share of the pedestal and kickback, which the model does not carry.
     - row ``model_trip``, with each channel's worst printed
   * - M3
     - minor
     - The whole channel ran under mismatch only at typical, and a run of the same 8 samples at slow
       and fast was recorded nowhere.
     - ``make mismatch`` runs the 8 fixed-seed samples of the fast bench at the slow and fast
       corners once, outside CI, and writes ``doc/mismatch.rst`` with its command, commit and
       status, failures included.
     - ``doc/mismatch.rst``

Review of the drawn blocks
--------------------------

The landing with all five blocks drawn was run again from a clean clone and read block by block.
These findings changed the design. Each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - major
     - The specification asks for two planted faults in circuits, one moving a figure of the model.
       With the DAC's fault in its layout script, the only circuit fault was the preamp's, which
       moves a schematic bench's figure.
     - The ``dnl`` bench takes the row's weights from ``circuit/dac.spice`` again, and the
       schematic patch of a missing bit 6 unit (``tests/faults/dac_schematic_missing_unit.patch``)
       moves the model's DNL past its limit.
     - faults check of ``signoff/monitor.toml``, row ``dnl``
   * - D2
     - moderate
     - The ``dnl`` row's about line names schematic weights, and the bench judged the extracted DAC.
     - As D1. The drawn DAC's DNL under the same mismatch is the row ``drawn_dnl``.
     - rows ``dnl`` and ``drawn_dnl``
   * - D3
     - major
     - With a trim step of 0.54 LSB and a three-sigma offset of 0.59 LSB referred to the DAC, a
       carry step cannot pass a good channel at plus three sigma and fail a one-unit open at minus
       three sigma.
     - The round keeps one unit of margin on every carry and does not measure the offset. It finds
       weight errors above one unit plus the offset, 1.6 units at three sigma, and a one-unit
       error only when the offset is negative. The logic bench runs light bits of one and two
       units, and the one-unit cases that pass are listed as misses. The planted open takes eight
       units.
     - logic bench (``self_test_misses``), row ``self_test_fail`` with the planted open
   * - D4
     - minor
     - The trim half unit was 0.54 LSB, not 0.5, because botd1 carried 0.40 fF of wiring against
       botd0's 0.20 fF.
     - The switched half moved to the west slot with a vss shield down the east column, and both
       half units are 2.21 um wide.
     - ``weights`` bench of ``signoff/dac.toml`` and the ``dnl`` bench (trim steps printed)
   * - D5
     - minor
     - The top-plate reset switch's two fingers were mirrored and the replica's switch was one
       finger, so an implant-angle asymmetry did not cancel, and extraction cannot show it.
     - The replica's switch is drawn as two mirrored fingers of 0.93 um, 1.86 um in all as
       measured, beside the reset switch in one row between two dummies.
     - ``sampler`` layout picture, row ``reset_pedestal`` of ``signoff/sampler.toml``
   * - D6
     - minor
     - ``bench/tracking.spice`` held the DAC's bits at 0 while the sequencer leaves the last code
       on them as the next channel tracks, and the model stayed 0.04 LSB from the transistors.
     - The tracking bench holds the other end's code. That moved the fast corner by 0.006 LSB and
       did not close the gap, which was the comparator's offset, left out of the transistors'
       trip point (``doc/design_failures.rst``). The trip bench now adds the offset measured at
       the same corner.
     - row ``model_trip``, with each channel's worst printed
   * - D7
     - minor
     - Every route in the channel was estimated to ground, so coupling into the top plate and the
       replica, the one route error that moves the trip point, had no estimate.
     - The channel is one drawn macro, and every bench that places it runs its extraction.
     - row ``top_coupling`` of ``signoff/channel.toml``, row ``trip_error`` on the macro
   * - D8
     - minor
     - ``signoff/pending`` listed nothing while the self-test was not built.
     - The self-test is built, and ``signoff/pending`` lists what it does not yet hold: bit 7's carry
       margin at the fast corner.
     - ``signoff/pending``

Review of the assembled channel's plan
--------------------------------------

The plan to draw the channel as one macro was read against the landed blocks and their port places,
by reading and hand calculation. These findings changed the plan, and the last one the datasheet's
words on the landed channel. Each row names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - major
     - A planted latch_clk route over the top plate has no edge between the sample instant and the
       trip error's read 3 ns before the latch, so the trip error would not move.
     - The planted slip is track drawn beside the replica's route, coupling only, so LVS still
       matches and the edge at 250 ns moves the held difference.
     - faults check of ``signoff/monitor.toml`` (``tests/faults/channel_track_beside_replica.patch``,
       row ``trip_error``)
   * - E2
     - major
     - The top plate and the replica move the difference at the pins by 0.31 and 0.63 mV per fC, so
       equal coupling into both is not common mode, and 0.2 fF into the replica alone would take the
       trip error past its 0.1 LSB at 1.32 V.
     - Both routes run with vss on every side and no switching neighbour, and the budget is on
       C_top - 2.05 C_replica, under 0.28 fF for the nets that switch before the latch.
     - row ``top_coupling`` of ``signoff/channel.toml``, with each net's share printed
   * - E3
     - major
     - With a bare ``circuit/channel.spice``, benches that list only the leaves would compare the
       model with leaves joined by bare nets while the fast bench runs the macro.
     - Every whole-channel bench places the channel, the command benches list it, and the route
       estimates moved to ``circuit/routes.spice``, which only the pedestal and noise decks include;
       their rows say that they run on leaves with estimated routes.
     - ``signoff/monitor.toml``, row ``model_trip`` on the macro
   * - E4
     - major
     - The DAC's top-plate exit and the sampler's reset switch and replica sat at opposite edges, so
       the top plate would have run 155 to 196 um, past the controls.
     - The sampler is redrawn with its reset row under the DAC's exit, the comparator stands beside
       it, and ``place`` turns and flips cells. The top plate runs about 21 um and the replica about
       11.5 um.
     - channel layout picture, rows ``top_coupling`` and ``reset_pedestal``
   * - E5
     - minor
     - trip_error read as the whole trip, though it leaves out the comparator's own offset, and
       divider power lacked its rails.
     - The datasheet and README give the offset's share and the bench's rails and rounds.
     - ``fast`` and ``offset`` benches
