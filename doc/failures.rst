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
tolerance is now looser (trtol 30 with reltol 1e-4), the comparator tail and
reset devices are slower, and the trim array shares its clocked switches;
see the simulation cost note for the figures. A clock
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

7. Noise bench operating point at ss_cold
-----------------------------------------

The noise bench closes each CMFB loop at DC through a behavioural source
behind a 1 TH inductor. With a loop gain of ten, gmin and source stepping
failed at ss_cold and the transient fallback left the OTAs off (38 mV of
"noise"). A gain of one converged until the summing-node switches were made
narrower; since then ss_cold again fails to converge and the row stays open
for that corner.

8. Gate leakage on the summing node
-----------------------------------

At ff_hot the noise bench read 55.4 uV from the circuit against 41.5 uV at
tt. A device breakdown of the .noise result showed that most of the rise is
shot noise of gate leakage into the summing nodes: the OTA1 input pair
(49 pA at tt, 178 pA at ff_hot a device, from the thinner oxide of the ff
models) and the integrator's switches on the summing node. The summing-node
switches were halved (Cs1 and Cd1 top to vg 0.5 um, Cr top 0.15 um), which
brought ff_hot to 53.0 uV from the circuit and 62.0 uV in all, still above
60 uV. The row stays open at ff_hot.

9. SR latch flipped at the start of reset
-----------------------------------------

At ff_hot the comparator bench counted ten wrong decisions, and a bit
decided 1 at the rising clock read 0 in phase 2. As the clock falls, the
winning output rises and turns on the latch NMOS of the losing side, which
then dips into its inner node while the weak inner reset has not yet pulled
that node up; the dip sets the other input of the SR latch. The inner reset
devices are now fast (L 0.13 um) while the outer ones stay soft, and the
comparator bench reads no wrong decision at tt, ss_cold, ss_hot and ff_hot.

10. Latch state lost to the timestep control
--------------------------------------------

With trtol 70 or more the comparator bench still failed at ff_hot, and at
tt with trtol 150, although it passed at every corner with trtol 7, 15 and
30. The looser control lets one step of about 0.6 ns span the falling clock,
and Newton then settles the SR latch in its other state, which both inputs
low allow. The sign-off settings use trtol 30, which costs about twice as
much per clock as trtol 150.

11. Stops with "timestep too small"
-----------------------------------

Long runs stopped every few hundred clocks, always just after a rising
edge of phase 1, and always naming vcmi, the first node of the matrix. Once
the step has been cut to 1e-19 s the round-off of the capacitor currents
exceeds the default current tolerance, and Newton never converges again.
``abstol=1e-10`` and ``gmin=1e-10`` are now set for every run. Both are far
below the currents and conductances that matter here (the summing node
leaks well under 1 nA through them, against 0.5 uA of signal current).

12. Offset spread at 1.08 V
---------------------------

The offset bench read 3 sigma of 85.7 mV at ss_cold and 43.1 mV at ss_hot,
against 1.3 mV at tt and 1.5 mV at ff_hot, and at ss_cold the trim step
read anywhere from -50 to +32 mV instead of 0.67 mV. At both slow corners
the operating point converged only by ngspice's transient fallback, and the
16-clock window starts two clocks later, before the integrators and CMFB
loops have settled, so the drift it reads is mostly start-up. The cause is
not mended yet: a longer settling time before the window, and initial
conditions that follow the corner, are the next steps. The row stays open.
