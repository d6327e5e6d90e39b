Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix now in place.

Bias mirror ratios set by width
-------------------------------
The first bias block scaled its outputs by width at a fixed length. At tt the 20 nA amplifier reference came out at 11 nA and the 5 nA detector references at 8 nA. A 1/8 pfet carries about half the current per um of a 4/8 one in this kit, so narrow devices do not scale with W. The outputs are now whole units repeated with m, and every output lands within 1% of its design value at the three corners.

vlnggen library name
--------------------
vlnggen names the library after the first ``*.v`` source. With only ``.sv`` sources it wrote a hidden file named ``.so``, and it exits with 0 even when Verilator or g++ fails. The make fragment renames the file and fails when it is missing.

Two d_cosim instances crashed ngspice
-------------------------------------
Two or more d_cosim instances with the default ``irreversible=1`` printed "Duplicate value 1 in cm_irreversible()" and ngspice then stopped on a segmentation fault, even with separate library copies. Each correlator subcircuit now has its own ``irreversible`` value.

One co-simulation library shared by four instances
--------------------------------------------------
The shim that vlnggen builds keeps the last outputs in a static array, so instances that load one library disturb each other. Two of four never pulsed and one stuck high for milliseconds. ``make cosim`` now builds four real copies, since dlopen treats a link as the same library.

Parameter inside the library path
---------------------------------
numparam turned ``{index}`` inside the quoted ``simulation=`` path into a spaced number and dropped the quotes. There are four correlator subcircuits instead of one with a parameter.

d_cosim output delay
--------------------
With the default output delay of 1 ns each output edge cut the step short after the other instances had already run to its end, which gave 36 "XSPICE time is behind vtime" warnings. An output delay of 100 ns removes them.

A missing library passes silently
---------------------------------
A missing or unloadable co-simulation library only prints "d_cosim failed to load simulation binary", and ngspice still exits with 0. The correlator test scans the log for that message. In a chain bench the WAKE outputs then stay low, so the wake rows fail rather than pass.
