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

A profile of ``honsa_dsm`` at tt, the conversion deck cut to 10 clocks with
``rusage everything`` at the end of its control block, gave the counts in the
following table, all with gear and reltol 1e-4. Most timepoints fall within
10 ns of a clock edge, where the comparator regenerates and the switches
share charge.

========================  ==========  ==========  ========  ========
Setting                   Iterations  Timepoints  Accepted  Rejected
========================  ==========  ==========  ========  ========
trtol 7                        13070        3233      2450       805
trtol 20                       10339        2228      1725       517
trtol 70                        7610        1356      1089       277
trtol 30, abstol 1e-10          8917        1953      1526       434
trtol 150, abstol 1e-10         5047         963       841       123
========================  ==========  ==========  ========  ========

The first three rows are the first comparator and trim array, the last two
the present circuit (slower comparator edges, shared trim rails, wider fast
inner reset). The sign-off settings are
``method=gear reltol=1e-4 trtol=30 abstol=1e-10``, about 2.2 s a clock.

2. Effect of the truncation tolerance
-------------------------------------

The looser truncation control was checked against tighter settings on the
same circuit. On the offset bench (tt, no mismatch, ``signoff sim
signoff/honsa.toml offset --corner tt --samples 0`` with the option changed
in the deck) the offset read 0.468, 0.459 and 0.439 mV and the trim step
0.664, 0.674 and 0.653 mV at trtol 7, 70 and 150. On the agreement bench at
tt the tone gain read -0.2205 dB at trtol 70 and -0.2204 dB at trtol 150.
The high-pass decay constant read 19.53 us at trtol 7 and 19.57 us at
trtol 70. These differences are two orders below the limits they serve. The
comparator bench (thirteen decisions from +-1 mV to +-200 mV) tells the
settings apart: it counts no wrong decision at tt, ss_cold, ss_hot and
ff_hot with trtol 7, 15 and 30, but loses the SR latch state across a
falling clock with trtol 70 at ff_hot and trtol 150 at tt and ff_hot, even
with its timestep held below 0.5 ns. A lower chgtol did not cure it. The
large settings are therefore not used.

3. Stops with "timestep too small"
----------------------------------

Long transients stopped with "timestep too small, trouble with node vcmi",
each 0.5 to 2 ns after a rising edge of phase 1: the agreement bench at
clock 8 (ss_cold), 113 (tt) and 171 (ss_hot), the conversion bench at clock
119, 398 and 1628 (tt), the high-pass bench at clock 376 (tt). vcmi is the
first node of the matrix, so the name only says that Newton failed
everywhere at once. Each case reproduces exactly, but any change of the
circuit or the options, however small (a wire capacitor 1 ppm larger), moves
or removes the stop, so single passing runs prove little. Once a step has
been cut to 1e-19 s, the round-off of a picofarad's current alone exceeds
the default abstol of 1 pA and Newton cannot converge again. abstol 1e-10
cured the clock-8 and clock-119 cases but not the clock-113 case; gmin 1e-10
cured that one as well. Neither itl4, bypass, KLU, rshunt nor backward Euler
helped. The sign-off settings add both; whether they hold over the whole
record is shown by the sign-off run itself.

4. Cost of the long record
--------------------------

The conversion bench runs 16 clocks of lead-in and 2048 recorded clocks.
In the sign-off run of 2026-12-20 (``.ci/run`` on a clean clone, eight
benches at a time on eight cores) it stopped at 68.0 us, clock 435, after
2225 s of analysis and 812540 Newton iterations: 5.1 s and 1870 iterations a
clock with the machine loaded. The 10-clock profile above, alone on the
machine, gives 2.2 s a clock at the same settings, so the whole record would
take about 76 minutes alone and more beside the other benches. That is past
the 60 minutes that the sign-off run may take; the design review's case R4
stays open with it.
