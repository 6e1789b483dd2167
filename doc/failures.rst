.. ==============================================================================
.. failures.rst              Design failures met and their fixes
.. ==============================================================================

Design failures
===============

Each failure met while building the modulator is kept here with its cause
and fix, in the order it was met.

1. Whole-modulator operating point
----------------------------------

The first transient of ``honsa_dsm`` stopped with "timestep too small" at
``vcmi`` after gmin and source stepping had failed. Both bench phases started
low, so every sampling plate, the summing nodes and the CMFB nodes had no DC
path. The bench clock now starts in phase 1, which gives every sampling
capacitor a path, and ``.ic`` holds the summing nodes at VCMI, the OTA
outputs at VCMO and the CMFB nodes near their bias. The operating point then
converges by gmin stepping.

2. Every analysis ran twice
---------------------------

A deck whose ``.control`` block holds ``run`` is simulated by that command
and then once more by ngspice's batch mode. The first long runs cost twice
their time. Every such block now ends with ``quit``.

3. Cost per clock
-----------------

A 20-clock profile of ``honsa_dsm`` (229 PSP devices) took 3.8 s a clock:
250 accepted and 80 rejected timepoints a clock, at five to seven Newton
iterations each. Most of them fall within a few ns of the clock edges, where
the comparator regenerates and the switches share charge. The truncation
tolerance is now ngspice's default product (``reltol=1e-4 trtol=70``), the
comparator tail and reset devices are slower, and the trim array shares its
clocked switches; see the simulation cost note for the figures. A clock
source built from ``tanh`` of a cosine, tried to avoid the breakpoints of
the pulse sources, stopped with "timestep too small" and was dropped.

4. Offset measure on a node pair
--------------------------------

``.meas tran ... find v(x1_p,x1_n)`` is refused by ngspice's batch measure.
The offset bench now finds each side and subtracts in a ``param`` measure.

5. Noise band cut short
-----------------------

A ``dec`` sweep from 20 to 50 kHz ends at 47.4 kHz, and the noise script
refused the spectrum because it did not reach the band edge. The sweep is now
linear, 61 points from 20 to 50 kHz.

6. Noise row missed
-------------------

The first OTA1 (input pair 130 um / 2 um a side) gave 26 nV/rtHz and put
1.3 pF of gate capacitance on each summing node, so its noise reaches the
input with a weight of about 11.8 instead of 9. The noise bench read
56.2 uV from the circuit and 30.2 uV of kT/C, 63.8 uV in all at tt against
60 uV. The fix moves noise out of the top PMOS sources and the fold sinks,
which do not load the summing node.
