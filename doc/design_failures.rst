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
