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

Three off mux inputs pulled the selected input by 0.14 mV at the fast corner, the L = 0.5 um sampling
NMOS added about 0.5 mV of gate tunnelling, and the oversized DAC drivers leaked 0.4 mV through
their off devices. The inner mux gates were narrowed, the sampling NMOS went to L = 0.13 um and the
plate drivers to a quarter of their width. The sampler bench still shows 0.28 to 0.33 mV of pull at
0.1 V in at the fast corner, mostly gate tunnelling in the mux's on path, which the plan's leakage
budget of 0.2 mV does not hold.
