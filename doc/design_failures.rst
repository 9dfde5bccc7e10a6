Design failures
===============

Each failure below was met while building the channel, with its cause and the fix that now stands.

Sequencer model built under the wrong name
------------------------------------------

ngspice's vlnggen names the library after the first source ending in ``.v``. With only ``.sv``
sources it wrote a bare ``.so``, and the benches loaded nothing. ``rtl/build.mk`` now links the top
source into a clean folder under a ``.v`` name and checks that the library appears.

Vectors wider than 32 bits
--------------------------

The sequencer's wrapper first had one 41-bit input vector. ngspice's Verilator shim sets and reads
port bits with a 32-bit shift, so every bit above 31 landed in the wrong place. The wrapper now has
a 9-bit control vector and a 32-bit threshold vector. The generated model sorts ports by width, so
the build compares the generated headers with the expected port list and stops on any change.

Two Verilator models in one run
-------------------------------

The fast bench runs the sequencer and its stimulus as two d_cosim instances. Every vlnggen library
has the same class names and d_cosim loads them with ``RTLD_GLOBAL``, so the stimulus called into
the sequencer's code and ngspice died with signal 11. The build links each library again with only
``Cosim_setup`` exported. The second instance also needs an ``irreversible`` value other than 1.

Channel read on the same edge as the strobe
-------------------------------------------

``valid`` and ``code_channel`` change on the same clock edge, so a stimulus that reads the channel
on the rising edge of ``valid`` races with it. The stimulus reads the channel on the falling edge of
``valid``.

Operating point at the slow and fast corners
--------------------------------------------

The DAC plates float at DC while their sampling gates and drivers are both off, and the whole-channel
benches failed their operating point at the slow and fast corners, then stopped with a time step
too small at the reset edge. A 1 TOhm shunt on every node (``rshunt`` in ``[spice] options``) lets
them converge and is far too weak to move a held plate within a conversion.

Leakage into the tracked input at the fast corner
-------------------------------------------------

Hand runs of the mux, sampler and DAC at the fast corner, with the kit's corner models, showed three
off mux inputs pulling the selected input by 0.14 mV, the L = 0.5 um sampling
NMOS added about 0.5 mV of gate tunnelling, and the oversized DAC drivers leaked 0.4 mV through
their off devices. The inner mux gates were narrowed, the sampling NMOS went to L = 0.13 um and the
plate drivers to a quarter of their width. The same hand runs still show 0.28 to 0.33 mV of pull at
0.1 V in at the fast corner, mostly gate tunnelling in the mux's on path, which the plan's leakage
budget of 0.2 mV does not hold.

Preamp gain in moderate inversion
---------------------------------

The first preamp pair (22 um by 0.75 um) sat in moderate inversion and gave a gain of 3.7 at tt and
2.9 at the fast corner, below the 3.5 that the offset budget assumes. The pair is now 96 um by
0.75 um (W/L 128) and the loads 16.6 kOhm, which puts the output common mode at 0.33 V. The
``preamp`` bench prints 6.6 at tt and 4.9 at the fast corner.

Decision memory through the SR latch
------------------------------------

The NOR SR latch loaded the StrongARM outputs differently in each of its states. Near the trip
point each decision leaned towards the opposite of the last one by about 0.2 mV at the input. Two
inverters a side now sit between the StrongARM and the SR latch, and the ``offset`` bench, which
searches from both states of q, reads no hysteresis.

Offset spread of the first latch
--------------------------------

Mismatch runs by hand on the first cut gave an offset sigma of 1.3 to 1.45 mV (8 and 16 samples).
Shifting one gate at a time showed the minimum-size cross-coupled pairs, the NMOS pair most, setting
most of it. The cross-coupled pairs are now 2 um^2 each, and a weak tail lets the input pair
integrate longer before they take over. The tail change also cut the systematic offset from kickback
into the unequal input loads (1 pF against 2.2 pF) from 0.36 mV to 0.03 mV.

Comparisons in ngspice control code
-----------------------------------

In a ``.control`` block, ``<`` and ``>`` are read as redirection, so the first offset search took
every trial as a 1. Control code in the benches uses ``lt`` and ``gt``.

Edges lost in a resampled table
-------------------------------

The fast bench first wrote its table after ``linearize`` on the 5 ns grid of the transient. The
clock edge and the ``valid`` strobe that follows it 0.4 ns later then crossed their thresholds at the
same interpolated moment, so the registering edge was taken one cycle early and the cycles to a
decision read 5. The fast and convert benches now write ngspice's own time points, which keep
every edge's breakpoints.

Input read at the sample instant
--------------------------------

The first reading of the sampled input took ``vin`` at the fall of ``reset_top``. As the reset switch
opens, its charge kicks the vin bus by about 3 LSB for some 30 ns, so every channel seemed to sample
3 LSB low. The kick comes after the top plate is floating and does not reach the held charge. The
fast bench now reads the input 1 ns before the sample instant.

Offset from the clock route in the drawn comparator
---------------------------------------------------

The first extraction of the drawn comparator had -0.58 mV of offset at tt against -0.05 mV on the
schematic. The StrongARM's inverted clock ran up past the riser of one preamp output and coupled
0.75 fF to it and almost nothing to the other. It now runs up the cell's edge, crosses above both
risers and comes down the axis, feeding both halves alike, and the extracted offset is -0.11 mV.

Shorts and unrecognised resistors in the first layout
-----------------------------------------------------

The first clock wire shared a metal level with the StrongARM's crossing wire and later crossed the
SR latch's output. LVS found both, and the wire moved to a free level. Magic writes rppd without
its EXTBlock layer, so the loads extracted as plain poly until ``layout/extblock.py`` added the block
over each body and its heads. The generators' own vias on the 0.13 um latch devices broke metal2
and via spacing, so those devices are drawn without them and get placed vias.

Gain read at the wrong moment
-----------------------------

The sampler bench first took the in-channel gain from just before dac_drive rises and read -0.43.
When track falls, the sampling gates' channel charge lands on the floating bottom plates and the top
plate drops about 50 mV, which the drivers take back when they drive the plates. The step is now
read from just before track falls.

Interlock NOR on the DAC enable
-------------------------------

Fed with the DAC's enable net, the first interlock NOR switched at 0.65 to 0.73 V, above the
threshold of the NMOS drivers it waits for, and held by only 0.06 to 0.18 ns. The NOR is now skewed
(2 um NMOS, 0.5 um by 1 um PMOS) so that it switches at 0.32 to 0.48 V.

Replica scaled with the differential input capacitance
------------------------------------------------------

Scaling the replica switch with the 0.69 pF added to each node gave 2.42 um and a pedestal of up to
1.53 mV, above its 0.4 mV budget. That capacitance only acts on a difference, and the pedestal is
common mode, so the switch is scaled with capacitance to ground.

Noise vectors with spaces
-------------------------

ngspice names each device's noise vector with spaces and a trailing space, and ``$var.suffix``
splits at the dot, so the noise deck reached the rppd's thermal noise only by its quoted full name.

Settings registered a channel early
-----------------------------------

Once the sequencer registered each channel's threshold, trim and polarity at the channel's start,
the fast bench's stimulus, which moved its round on channel 3's valid, presented channel 0's code
one edge late, and channel 0 compared against the previous round's code. The stimulus now takes
channel 0's code from the coming round while channel 3 runs, as it already did for random_enable.

String cases in Icarus
----------------------

The model first read its parameter file with a case statement on the parameter's name. Icarus 13
compiles it and then stops at run time on a width mismatch, so the names are matched in a loop.

Wire resistance in the first attenuator layout
----------------------------------------------

The first drawn attenuators stacked their rows and returned every tap through a 0.6 um metal4
strap with single via cuts. That passed DRC, LVS and ``divider_thevenin`` on the capacitance-only
extraction, but a diagnostic run with Magic's resistance extraction showed ratio errors of 0.70 to
0.88 % (0.79 to 1.00 LSB at tt), and each string's error moved with the other rails. The cuts were
about 9 Ohm each and the strap was shared by all four taps. The rows now stand side by side on a
common vss bus of metal3, metal4 and metal5, with via arrays throughout, which leaves at most
0.05 LSB from the wiring in the same diagnostic run. The signed-off extraction is capacitance only
and cannot show this, so the diagnostic is not part of CI.

Top-plate fringe on the DAC's bottom-plate tracks
-------------------------------------------------

The DAC's first bottom-plate tracks ran on metal4 and crossed the 0.24 um gaps between the rows of
top plates, where each crossing picked up about 5 aF of the top plate's fringe. Bits 5 and 4 gained
0.3 to 0.4 fF, the bit 6 step ran short, and the DNL from layout was 0.125 LSB. The tracks now run
on metal3 with a vss metal4 strip under every row gap, and the DNL from layout is 0.059 LSB at tt.

Floating plates in the first DAC layout
---------------------------------------

A 0.42 um TopVia1 box drawn in Magic makes no cut, because Magic keeps cuts 0.1 um inside the box,
so the dummies' top plates floated. They now have 1.46 um boxes of four cuts each. With the
generator's default 0.2 um surround, the half unit's Vmim cut did not fit either, so its top plate
floated and MIM.h failed. The half units are generated with ``cap_surround 0 ccov 82``, which fits
one Vmim with 0.36 um of enclosure.

DNL bench on the DAC's schematic
--------------------------------

To keep the planted bit 6 fault visible with the DAC's layout key in place, the ``dnl`` bench first
read ``circuit/dac.spice`` in place of the netlist that signoff hands it. signoff refuses a command
bench that never reads that netlist, and the row gave no value in any of its 40 samples. The bench
now reads the extraction, whose 256 units each draw their own mismatch, and the fault is planted in
the layout script, where both DNL rows catch it.

Reset pedestal of the first sampler layout
------------------------------------------

The first drawn sampler gave a pedestal of 0.23, 0.19 and 0.29 mV at tt, slow and fast on its own
bench, against 0.03 mV on the schematic. Hand runs of the extracted netlist, changing one thing at
a time, found the reset_top riser beside the top plate's riser. It coupled 0.41 fF into top and
0.06 fF into the replica, where the switches' charge cancels only for about 2.1 times the
replica's share. reset_top now leaves the reset row on metal3 towards the west edge, which leaves
0.18 fF on top. Magic also extracts the reset switch's two fingers as two devices, which the kit's
model charges a little differently from one device of two fingers; that alone moves the schematic
pedestal from 0.032 to 0.115 mV and stays.

Driver current once the sampling gates open
-------------------------------------------

With the DAC extracted, the sampler bench can no longer read the drivers' own currents by device
name. Sensing the DAC's vref and vss pins instead read 32.8 uA, which is the plates charging
through junctions and wiring, not driver current. The bench now runs a second DAC whose plates and
top plate follow the first's and whose drivers let go 10 ns earlier, and overlap_ua is the first
DAC's current beyond it. A hand run with the drivers letting go 1.4 ns late reads 558 uA. In the
whole channel with every block extracted (the clean-clone run at f6731bc), the gates open 1.53,
1.91 and 1.40 ns after the last driver lets go at tt, slow and fast, and overlap_ua reads 2.5, 1.7
and 2.9 uA for a fraction of a nanosecond, against about 0.2 uA with the DAC's schematic. We have
not traced that residue to a device.

Generator vias on short fingers
-------------------------------

Fingers under 0.9 um drawn with the generator's own vias failed metal1 and metal2 spacing, Via1
spacing and minimum area in the sampler and the mux, because the vias crowd the gate pads. Those
fingers are drawn without the generator's vias, and their strips reach out on metal1 away from the
pads to take their vias there.

Trim half unit heavier than half an LSB
---------------------------------------

The trim step should be half an LSB, but with the half units at half a unit's area (2.28 by 1.14 um)
the extracted DAC gave 0.539 LSB at tt. The switched half sat in the east column beside the top
plate's bus, and its Metal4 riser coupled to the bus, so botd1 carried 0.40 fF of wiring against
botd0's 0.20 fF. The switched half now takes the west slot, and a vss Metal4 track down the east
column shields the other half's riser, which left 0.515 LSB. The rest was the half unit's own
perimeter, more than half a unit's, and about 0.2 fF that TopMetal1 picks up over its Metal5 rim.
Both half units are now 2.21 by 1.14 um in the schematic and the layout, still within MIM.a and
MIM.f, and the extracted trim step is 0.500, 0.499 and 0.502 LSB at tt, slow and fast in the weights
bench of ``signoff/dac.toml``. The schematic's step is 0.496 LSB without mismatch.

Model trip gap taken for the pedestal
-------------------------------------

The model tripped 0.035 to 0.043 LSB below the channel at every corner and code, and we had put
that down to the reset pedestal and kickback. Holding the code that the sequencer leaves on the DAC's
bits in ``bench/tracking.spice`` did not close it: tt and slow did not move, and fast grew from
0.042 to 0.049 LSB, because the drivers' leakage into the tracked input at 125 C adds about 0.006
LSB in the same direction. The gap was the comparator's offset. The transistors' trip point was
taken where the comparator's input difference crosses zero, 3 ns before the latch, which leaves
out the comparator's own offset, while the model decides on that difference plus the offset, 0.107
mV at the pins or 0.046 LSB at the divided input. The trip bench now adds the offset that the offset
bench measures at the same corner to the transistors' differences, so both sides decide on the
same quantity. With the offset left out of both, what remains is 0.010 to 0.014 LSB at tt and 0.011
to 0.023 LSB at slow, which matches the reset pedestal of 0.023 to 0.051 mV that the model does not
carry, and -0.003 to 0.005 LSB at fast.

Window flags cleared by a switch into window mode
-------------------------------------------------

The first window sequencer held under and over while a channel was out of window mode, and took
its flag from them from the first window decision on. A channel whose single-compare flag stood set
on a low rail, with under and over clear from an earlier window run, lost its flag at the switch
into window mode and kept it clear for seven decisions, the unsafe direction. The logic bench
followed the RTL and passed. Under and over now stand set while a channel is out of window mode,
so a switch into window mode leaves the flag set until eight window decisions clear it, and the
logic bench checks that.

Top plate shorted to vss in the first channel macro
---------------------------------------------------

The vss shields beside the top plate's metal3 run reached 0.6 um into the comparator, where its
inn line is 0.9 um wide rather than the run's 0.3 um, so they touched it, and LVS found top merged
with vss. Every shield now stops 0.4 um short of the comparator's edge.

Resistors lost when the blocks were read into the channel
---------------------------------------------------------

A stand-in channel cell that only placed the drawn blocks, made to see how signoff serves a drawn
parent over drawn children, read them with a plain ``gds read`` and lost every rppd: Magic dropped
the PolyRes and EXTBlock layers, and the extraction held no resistors and gave no error.
``layout/channel.tcl`` reads the blocks after ``gds readonly true``, which keeps their GDS as drawn,
and its extraction holds all 63.

Net names lost under a planted fault that breaks LVS
----------------------------------------------------

In the clean-clone run at commit 5687f58 the planted open of bit 3's plate driver gave no figure:
the self_test bench stopped on "no such vector xchannel.replica". The fault breaks the channel's
LVS, and the flat extraction then names its inner nets by coordinates, because those names come
from the match. ``layout/channel.tcl`` now labels the top plate and the replica on their routes,
and a hand run of the self_test bench at tt on a patched copy reads the round as failed.
