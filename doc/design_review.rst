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

Decision-error budget
---------------------

The plan's budget at the worst corner, without mismatch, is 1.9 mV against the 3.52 mV LSB. CI applies
no trim, so all of it counts there. In the product each channel's threshold codes and its own
trim_half bit absorb that channel's offset, which is the comparator's offset plus the ratio error of
its divider at the threshold. A ratio error of 0.44 % is 1.76 mV at 0.4 V, half an LSB, which a
shared trim bit could not follow on every channel. With a bit per channel each channel is trimmed to
within 0.25 LSB (0.88 mV) of its own error, so the product total stays at 2.8 mV whatever the
dividers do. The spread of the ratios over mismatch has not been run yet; it comes with the
40-run mismatch work on the divider bench.
