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
