.. ==============================================================================
.. simulation_cost.rst       Cost of honsa_dsm in ngspice
.. ==============================================================================

Simulation cost
===============

The whole modulator on transistors holds 241 PSP devices (two OTAs of 18,
two CMFBs of 10, the first integrator core 81, the second integrator 19, the
comparator 25, the clock generator 46, the bias 14) plus the kit's resistor
and MIM models. Every device is evaluated at every Newton iteration, whether
it switches or not, at about 10 us each on this machine, so the cost of a
clock is the number of Newton iterations it takes times about 2.4 ms.

1. Where the iterations go
--------------------------

A 10-clock profile of ``honsa_dsm`` at tt (``build/speed/profile.sp``, the
conversion deck cut to 10 clocks, with ``rusage everything``) gave the counts
in the following table. Most timepoints fall within 10 ns of a clock edge,
where the comparator regenerates and the switches share charge.

=======================  ==========  ==========  ========  ========
Setting                  Iterations  Timepoints  Accepted  Rejected
=======================  ==========  ==========  ========  ========
reltol 1e-4, trtol 7          13070        3233      2450       805
reltol 1e-4, trtol 20         10339        2228      1725       517
reltol 1e-4, trtol 70          7610        1356      1089       277
reltol 1e-4, trtol 150         4688         965       842       132
=======================  ==========  ==========  ========  ========

The last row includes the slower comparator edges. The sign-off settings
are ``method=gear reltol=1e-4 trtol=150 abstol=1e-10``.

2. Effect of the truncation tolerance
-------------------------------------

The looser truncation control was checked against tighter settings on the
same circuit. On the offset bench (tt, no mismatch, ``signoff sim
signoff/honsa.toml offset --corner tt --samples 0`` with the option changed
in the deck) the offset read 0.468, 0.459 and 0.439 mV and the trim step
0.664, 0.674 and 0.653 mV at trtol 7, 70 and 150. On the agreement bench at
tt the tone gain read -0.2205 dB at trtol 70 and -0.2204 dB at trtol 150.
The high-pass decay constant read 19.53 us at trtol 7 and 19.57 us at
trtol 70. These differences are two orders below the limits they serve.

3. Stops with "timestep too small"
----------------------------------

Four long transients stopped with "timestep too small, trouble with node
vcmi", each 1 to 2 ns after a rising edge of phase 1 (clock 8 of the
agreement bench at ss_cold, clock 119 and clock 398 of the conversion bench
at tt, clock 376 of the high-pass bench at tt). Once a step has been cut to
1e-19 s, the round-off of the current in a picofarad capacitor alone exceeds
the default abstol of 1 pA, so Newton can never converge again. With
``abstol=1e-10`` both the ss_cold case and the clock-119 case ran through
the edge; gmin, itl4 and bypass changed nothing.

4. Cost of the long record
--------------------------

The conversion bench runs 40 clocks of lead-in and 2048 recorded clocks.
Its cost is read from the ``rusage`` lines at the end of its run log
(``build/signoff/honsa/spec/conversion/tt/run.log``) and is given in the
README with the run that made it.
