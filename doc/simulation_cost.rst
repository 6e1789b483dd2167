.. ==============================================================================
.. simulation_cost.rst       Cost and accuracy of honsa_dsm in ngspice
.. ==============================================================================

Simulation cost
===============

The whole modulator on transistors holds 255 PSP devices (two OTAs of 18,
two CMFBs of 10, the first integrator core 93, the second integrator 21, the
comparator 25, the clock generator 46, the bias 14), 15 resistors of the
kit's r3 model and the MIM capacitors. Every device is evaluated at every
Newton iteration, whether it switches or not, so the cost of a clock is the
number of Newton iterations it takes times about 2.6 to 3 ms.

1. Stops and the front end
--------------------------

Long transients of the first cut stopped with "timestep too small". When
Newton fails on a step, ngspice 45 divides the step by 8 and starts the retry
from the iterate that failed, and the PSP devices linearize at that iterate.
A diverged attempt now and then leaves NaN there, and every smaller retry
inherits it until the step reaches delmin. The tolerances only moved the
stops.

``honsa/frontend.py`` runs a deck through libngspice's synchronous interface.
At every accepted step it copies the solution arrays of the circuit, and
when a step is retried it puts them back, so the retry starts from the last
accepted solution. It checks the layout of the circuit structure at the
first callback and refuses to run when any check fails, and it fails a run
that stops inside its record or whose operating point fell back to a
transient one. Through the library, ngspice prints "timestep too small" at
exactly the stop time of every run (its clamp of the final step); the front
end accepts that line only when the last accepted time equals the stop time,
so such a line in a front end's log is not a stop. The following table gives
the runs that show it.

==================================================  =========================  ==========================================
Run                                                 ngspice binary             Front end
==================================================  =========================  ==========================================
Clock generator and comparator of the first cut,    stops in clock 30          runs to its end, 3 retried steps
seeded inputs, gear, reltol 1e-4, trtol 30, tt                                 repaired, 1 NaN event
Same circuit, a pattern that stops in neither,      31.2 s (7 runs)            31.6 s (7 runs), same accepted steps
40 clocks, mean analysis time
==================================================  =========================  ==========================================

Both rows are from ``tests/test_frontend.py`` and its case
``tests/cases/comparator_stop.spice``. Every long transient that holds the
comparator (conversion, agreement, highpass and soak) runs through the
front end, and so does the accuracy run below.

2. Cost of a clock
------------------

The following table gives the Newton iterations of ``honsa_dsm`` at tt over
the conversion deck cut short (16 clocks of lead-in and 8 or 24 recorded
clocks), with gear, abstol and gmin of 1e-10, counted by ``rusage`` through
the front end. Iterations do not depend on the load of the machine; seconds
do.

=======================  ==========  ==========  ======
Setting                  Iterations  Accepted    Clocks
                         a clock     steps a
                                     clock
=======================  ==========  ==========  ======
reltol 1e-4, trtol 30    888         156         40
reltol 3e-4, trtol 30    565         102         40
reltol 1e-3, trtol 30    390         73          40
reltol 1e-3, trtol 60    334         65          24
reltol 1e-3, trtol 100   315         60          24
=======================  ==========  ==========  ======

The sign-off settings are gear, reltol 1e-3, trtol 60, abstol and gmin of
1e-10. Timepoints gather around the four edges of the bench's two phases:
each 1 ns edge and the ns after it take about ten. Backward Euler and a
larger vntol change nothing useful; chgtol 1e-13 saves 6%.

3. Choice of the settings
-------------------------

A record's SNDR cannot judge a setting, because two records whose states
differ by a trace diverge in their decisions. The settings were judged in
three ways.

Forced decisions. ``benches/accuracy.py`` runs the blocks of the modulator
less the comparator at tt, with the decisions of the ideal loop for the
same -6 dBFS tone forced from the bench and the second integrator held in
its reset, and compares x1, sampled once a clock, over 200 clocks. The
in-band noise that x1 carries in this open loop is the budgeted 50 uV
through a1/(1 - z^-1), 258 uV over 20 to 50 kHz, so the bound is 26 uV. The
following table gives the difference from a reference at reltol 1e-5 and
trtol 7, in band (the one bin of 32 kHz that 200 clocks resolve), as it is
and after the part that follows x1 or its running sum (a gain or a leak of
the integrator, which the loop does not see) and a straight line (an offset)
are removed. Each row is a run of the bench's deck with the options set as
given, all on one copy of the block netlists taken before the clock
generator's last resizing; ``make accuracy`` repeats the comparison at the
sign-off settings on the present blocks.

=======================  ================  ==========================
Setting                  In band           Less gain and offset
=======================  ================  ==========================
reltol 1e-4, trtol 7     60 uV             5 uV
reltol 1e-4, trtol 30    210 uV            77 uV
reltol 1e-3, trtol 7     546 uV            69 uV
reltol 1e-3, trtol 30    235 uV            118 uV
reltol 1e-3, trtol 60    1248 uV           227 uV
=======================  ================  ==========================

Only reltol 1e-4 with trtol 7, at about 3.4 s a clock, meets the bound.
Every setting that comes near the cost of a clock misses it, the sign-off
settings (trtol 60) by the widest margin, so this comparison is not met, and
the sign-off settings rest on the two comparisons that follow.
The samples also carry a white part of 50 to 650 uV between neighbouring
clocks, which does not accumulate and so is not charge.

Tone gain. The agreement bench (two tone periods, the whole modulator) at
tt gave -0.2230 dB at reltol 1e-4 and trtol 7, -0.2234 dB at reltol 1e-3
and trtol 30 and -0.2299 dB at trtol 60: the sign-off settings are 0.007 dB
from the reference, against 0.1 dB allowed.

Soak. The comparator soak (``benches/soak.py``) decides seeded random
inputs from 3 uV to 30 mV and counts wrong decisions from 1 mV up and
outputs between the rails while the DAC selects are active. 3000 decisions
at every corner (``make soak``) gave no stop, no wrong decision and no
unsettled output, both at trtol 30 and at trtol 60 with reltol 1e-3; the
worst time from the comparator's clock edge to bs settled was 14.83 ns
(ss_hot, trtol 60). With the first cut's comparator the same soak at reltol
1e-3 had counted 225 wrong decisions in 3000 at tt, all below 3.4 mV; those
decisions were inverted by the time step, not by the circuit (design
failures, section 14).

4. Cost of the sign-off run
---------------------------

A clock of ``honsa_dsm`` at tt costs 1.2 s at the sign-off settings (the
profile of section 2, 24 clocks in 29.0 s of analysis, one other run on the
machine), against 1.0 s asked for; it is listed as unmet in
``signoff/pending``. The transmission gates and the new comparator and clock
drivers added 14 devices and about 8% to the time of an iteration: the first
cut's circuit took 7888 iterations and 20 to 22 s of load time on the same
profile, the present one 8014 iterations and 22 to 26 s.

The conversion bench runs 16 clocks of lead-in and 2048 recorded clocks; at
tt it took 3101 s of analysis (1.5 s a clock, with up to eight other runs on
the eight cores), ran to its end with 12 retried steps repaired and 2 NaN
events, and read 74.6 dB and 69.7 uW. The agreement bench runs 24 and 315
clocks at four corners, the high-pass bench 160 clocks at four corners (about
265 s each), the offset bench 28 clocks in each of 120 mismatch runs (about
27 s each) and the switches bench, at reltol 1e-4, 58 clocks after a static
prelude at four corners.
