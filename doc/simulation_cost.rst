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
comparator (conversion, agreement and soak) runs through the front end,
and so do the high-pass bench and the accuracy run below.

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
each 1 ns edge and the ns after it take about ten, because ngspice cuts the
step to a tenth at every corner of a pulse source. Backward Euler and a
larger vntol change nothing useful; chgtol 1e-13 saves 6%. Clock sources
with the same 1 ns edges drawn as tanh steps, which set no breakpoints, took
9 steps and 165 iterations a clock on the 24-clock profile at the sign-off
settings, and their decisions and integrator outputs departed from those of
the pulse sources from the first recorded clock on (x1 of 257 mV against
15 mV); the steps then jump the edges, so such sources are not used.

3. Choice of the settings
-------------------------

A record's SNDR cannot judge a setting, because two records whose states
differ by a trace diverge in their decisions. The settings were judged in
three ways.

Forced decisions. ``benches/accuracy.py`` runs the blocks of the modulator
less the comparator at tt, with the decisions of the ideal loop for the
same -6 dBFS tone forced from the bench and the second integrator held in
its reset, and compares x1 over 200 clocks, sampled once a clock where the
bench's phase 1 begins to fall (a breakpoint, so every run holds a time
point there). The in-band noise that x1 carries in this open loop is the
budgeted 50 uV through a1/(1 - z^-1), 258 uV over 20 to 50 kHz, so the bound
is 26 uV. The following table gives the difference from a reference at
reltol 1e-5 and trtol 7, in band (the one bin of 32 kHz that 200 clocks
resolve), as it is and after the part that follows x1 or its running sum (a
gain or a leak of the integrator, which the loop does not see) and a
straight line (an offset) are removed; beside it, the gain of each clock's
step of x1 against the reference's step, and what is left of the step
after it. Each row is one run of the bench's deck on the present blocks
with the options set as given (gear, abstol and gmin of 1e-10 unless named),
through the front end, up to eight side by side on the machine; the
iterations are those of the 208 clocks.

==================================================  =========  ===============  =========  ==========  ==========
Setting                                             In band    Less gain and    Step gain  Step left   Iterations
                                                               offset                      (RMS)
==================================================  =========  ===============  =========  ==========  ==========
reltol 1e-4, trtol 7                                82 uV      29 uV            0.01 %     10 uV       522492
reltol 1e-4, trtol 30                               344 uV     67 uV            0.08 %     43 uV       342034
reltol 3e-4, trtol 60                               637 uV     142 uV           0.31 %     49 uV       182628
reltol 1e-3, trtol 7                                847 uV     192 uV           0.17 %     58 uV       125436
reltol 1e-3, trtol 30                               1030 uV    216 uV           0.39 %     48 uV       158900
reltol 1e-3, trtol 60 (sign-off)                    990 uV     221 uV           0.50 %     85 uV       136908
sign-off, vntol 1e-7, abstol 1e-12, chgtol 1e-16    2856 uV    312 uV           0.26 %     141 uV      177220
==================================================  =========  ===============  =========  ==========  ==========

No setting meets the bound; reltol 1e-4 with trtol 7 comes nearest (29 uV
after the gain is removed) at 3.8 times the sign-off iterations, past the
cost of a clock. At reltol 1e-3 every clock's charge into Ci1 comes out 0.2
to 0.5% larger than in the reference, an integrator gain that the loop does
not see (tone gain, below), and 50 to 85 uV is left on each step beside it.
Tighter absolute tolerances at reltol 1e-3 made the step noisier, not
better. Against reltol 1e-4 with trtol 7 as the reference, the sign-off
settings differ by 920 uV in band and 191 uV less gain and offset. Trtol 7
took fewer iterations than trtol 60 in this bench, but 15287 against 8014
on the whole modulator's 24-clock profile of section 2, past the cost of a
clock. This comparison is therefore not met, and the sign-off settings rest
on the two comparisons that follow. ``make accuracy`` (``signoff sim
signoff/honsa.toml accuracy --corner tt``, which runs the bench at the
sign-off settings and at the reference one after the other) read 989 and
220 uV on 2026-12-21. An earlier run of the same table on a
copy of the blocks before the clock generator's last resizing, sampled by
interpolation 11 ns earlier, gave 1248 and 227 uV at the sign-off settings
and 60 and 5 uV at reltol 1e-4 with trtol 7 (against the same reference).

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

Sequence soak. In the modulator x2 often lands a few millivolts from zero
one clock after a large value, which the random soak seldom visits. The
soak_sequence bench (``benches/soak.py --pattern sequences``, 240 decisions
seeded by the name comparator-soak-sequences) alternates a difference of
100 to 300 mV with one of 0.3 to 10 mV of either sign. Without a limit on
the step, the sign-off settings gave 34, 27, 27 and 27 wrong decisions at
tt, ss_cold, ss_hot and ff_hot, every one a small input after a large one
of the same sign. At ss_cold and ff_hot, reltol 1e-4 with trtol 7 or 30 and
a largest step of 2 to 10 ns at the sign-off tolerances gave none, while
15 and 20 ns left 9 to 19 and reltol 1e-3 with trtol 7 left 4 to 7. The
long transients therefore hold the step to 7 ns (``--max-step 7e-9`` in
``signoff/honsa.toml``). The soak then gives no wrong decision at the four
corners, nor in 600 decisions of another seed, and the 24-clock profile of
section 2 takes 8617 iterations on the present circuit against 8142 without
the limit (18.5 and 17.6 s of transient analysis in the least loaded pair
of runs). With the limit, the conversion bench at tt read 77.89 dB and
80.75 uW, 3000 decisions of the random soak at ss_hot took at most
14.82 ns, and ``signoff sim signoff/honsa.toml accuracy --corner tt`` read
802 and 85 uV, against 702 and 100 uV without the limit on the same blocks.

4. Cost of the sign-off run
---------------------------

A clock of ``honsa_dsm`` at tt costs at most 0.92 s at the sign-off
settings, alone on a core of an otherwise idle machine, against 1.0 s asked
for. The following table gives the runs: the profile of section 2 through
the front end, run one after another on the committed circuit, with the
transient analysis time that ngspice's ``rusage`` prints. Every run of a
length took the same iterations; only the seconds move.

==============  ==========  ===========================  ===============
Profile         Iterations  Transient analysis, s        Seconds a clock
==============  ==========  ===========================  ===============
24 clocks       8014        22.17, 19.75, 19.76, 17.47   0.73 to 0.92
40 clocks       13409       33.49, 29.69, 31.52          0.74 to 0.84
==============  ==========  ===========================  ===============

The 1.2 s a clock recorded before came from the same profile with other
runs on the machine (29.0 s for 24 clocks). The transmission gates and the
new comparator and clock drivers added 14 devices and about 8% to the time
of an iteration: the first cut's circuit took 7888 iterations on the same
profile, the present one 8014.

The conversion bench runs 16 clocks of lead-in and 2048 recorded clocks; at
tt it took 3101 s of analysis (1.5 s a clock, with up to eight other runs on
the eight cores), ran to its end with 12 retried steps repaired and 2 NaN
events, and read 74.6 dB and 69.7 uW. The agreement bench runs 24 and 315
clocks at four corners, the high-pass bench 160 clocks at four corners, the
offset bench 20 clocks in each of 120 mismatch runs and the switches bench,
at reltol 1e-4, 58 clocks after a static prelude at four corners.

``.ci/run`` on a clean clone of the commit before the offset window was cut
(2026-12-21) ended green in 2405 s, the sign-off run taking 2336 s, but used
156.5 CPU-minutes against the 150 allowed. The following table gives where
the time went, from the front end's summaries and ngspice's logs in that
run's folders.

==========================  =====  ============
Bench                       Runs   CPU, s
==========================  =====  ============
conversion                  1      2297
agreement                   4      1624
highpass                    4      798
soak                        4      299
offset (28 clocks)          120    3721
switches                    4      483
the rest and the tests             about 170
==========================  =====  ============

The offset bench was therefore cut from a 16-clock window (clocks 12 to 28)
to an 8-clock one (clocks 12 to 20), read at a time point rather than
between two: ``signoff sim signoff/honsa.toml offset -j 8`` then took
42.9 CPU-minutes for the 120 runs on the otherwise idle machine, and
offset_untrimmed read 2.41 mV at ff_hot (2.20 mV with the 16-clock window).
With the bench's start of design failures, section 17, the same command
read 2.25 mV at ss_hot, with no operating point fallen back.
``.ci/run`` prints the wall time and the CPU-minutes of every run.

``.ci/run`` on a clean clone of the commit that halved the density of OTA1's
PMOS unit (2026-12-21) ended green in 2780 s, the sign-off run taking
2434 s, but used 164.3 CPU-minutes. The following table gives where the
time went, from ngspice's logs and the front end's summaries in that run's
folders (the refgen and stability benches print no time; their figures come
from the files' times).

==========================  =====  ============
Bench                       Runs   CPU, s
==========================  =====  ============
offset (20 clocks)          120    2712
conversion                  1      2430
agreement                   4      1720
highpass                    4      852
refgen                      4      about 710
switches                    4      468
soak                        4      276
stability                   4      about 230
==========================  =====  ============

Three changes took the cost down, none of them at a row's limit:

- The offset bench's operating point needed gmin stepping in every sample
  (1150 iterations of about 7800). Nodesets on the bias cell's inner nodes,
  OTA1's inner nodes and the clock generator's latches let Newton converge
  directly in 118 of the 120 samples (two at ss_cold still step, and
  complete), with every sample's offset unchanged within 0.5 uV; its
  window moved from clocks 12 to 20 to clocks 8 to 16. ``signoff sim
  signoff/honsa.toml offset -j 8`` then took 30.1 CPU-minutes of analysis
  for the 120 runs, against 42.8 in the CI run above.
- The refgen bench ran with the step held to 2 ns; at 10 ns the same
  command took 6.4 CPU-minutes for the four corners, against about 11.9.
- The stability bench solved the operating point again before each of its
  16 sweeps, with gmin and source stepping; with nodesets between the
  corners' levels Newton converges directly, and the four corners take 18 s
  (``signoff sim signoff/honsa.toml stability``). The planted fault runs
  the same bench again.

Each bench's comment gives the figures that the change moved.

The high-pass row was read on the whole modulator (852 CPU-seconds for
its four corners in the CI run above). It now comes from
``benches/highpass.py``, which runs the first integrator with OTA1, its
CMFB, the bias, the ladder and the clock generator over the same 160-clock
record, with the second integrator held in its reset as the load on x1 and
the decisions of an ideal first-order loop for the known decay forced from
the bench. Both benches took about 10200 accepted steps a corner, but a
step of the smaller circuit costs about 30 % less. The drawn core's
configuration reads the same row with ``benches/highpass_core.sp``, on
integ1_core alone with bench sources for its phases, references and
summing nodes. The following table gives the three benches, each run once
at the four corners with ``signoff sim CONFIG highpass --corner
tt,ss_cold,ss_hot,ff_hot -j 2`` on 2026-12-21, the first on the commit
before this change, one after the other on the same machine. The CPU time
is the user and system time of the whole command.

==========================================  ========  ========  ========  ========  ======
Bench                                       tt, us    ss_cold,  ss_hot,   ff_hot,   CPU, s
                                                      us        us        us
==========================================  ========  ========  ========  ========  ======
Whole modulator (``benches/dsm.py``)        19.451    19.457    19.499    19.395    568
First integrator (``highpass.py``)          19.486    19.490    19.474    19.387    391
Core alone, schematic (``highpass_core``)   19.433    19.466    19.458    19.413    152
==========================================  ========  ========  ========  ========  ======

The three benches agree within 0.06 us, against a margin of 3.4 us to the
limit of 16 us. The whole-modulator bench took 568 CPU-seconds here
against 852 in the CI run, so the CI time of the smaller one is expected
near 590 CPU-seconds rather than measured.

5. The drawn core
-----------------

Every bench that holds the first integrator core simulates its extracted
netlist: 93 MOSFETs, 402 MIM units (124 of them dummies with both plates on
vss, which ngspice still solves) and 959 wiring capacitors. Each MIM unit
of the kit's model has an inner node behind its series resistance, so the
core holds about 400 more nodes than before, but the devices' evaluation
still sets the cost of a Newton iteration. The conversion record at tt on
the first extracted core, before the 7 ns largest step, took 131488
accepted steps and 2112 s; on the committed core with the step limit it
took 151045 accepted steps and 2183 s (``signoff run signoff/honsa.toml``,
2026-12-22, with other runs on the machine), against 2430 s in the CI run
of section 4 on the schematic core.

``.ci/run`` on a clean clone of 9c9ef01 (2026-12-22, empty HOME) ended
green in 2253 s and used 136.5 CPU-minutes, against 150 allowed. The
following table gives where the time went, by bench, from the first to the
last file written in each run's folder (each run uses one core, so this is
its CPU time but for the waits of a loaded machine). The sign-off run of
signoff/honsa.toml took 1945 s of wall time on eight cores.

===================================  =====  ============
Bench                                Runs   Seconds
===================================  =====  ============
offset (signoff/honsa.toml)          120    2025
conversion                           1      1942
agreement                            4      1688
switches                             4      577
highpass (first integrator)          4      519
refgen                               4      269
soak_sequence                        4      260
soak                                 4      202
startup, ota, stability, noise       16     152
highpass_core (signoff/honsa_core)   4      166
DRC, LVS, extraction of the core              about 20
layout fault (PCells and LVS)        1      69
crossings (soak, ota)                4      107
the layout build and the tests                about 120
===================================  =====  ============

The benches of signoff/honsa.toml sum to 7633 s, 127.2 minutes. The high-pass
row on the first integrator cost 519 s against 852 s on the whole
modulator, and the 7 ns largest step added about 6 % to the long
transients.

6. The model
------------

The model bench costs about 110 to 130 s a corner, nearly all of it in its
five decks: the offsets deck at reltol 1e-4 on the extracted core takes 51
to 68 s of analysis, the dynamics deck 27 to 47 s, the comparator deck 10 to
12 s, the OTA curves and the noise deck about 5 s together, and the model's
26 records of 17408 clocks (1024 of them lead-in) under 3 s, with the model
built once by ``make model`` (Verilator, about 12 s). The planted fault of
the model reruns the whole bench at the four corners. The agreement bench
adds its own dynamics and OTA decks, about 30 to 50 s a corner.

``.ci/run`` on a clean clone of 8f426ff (2026-12-22, empty HOME) ended
green in 2214 s and used 140.6 CPU-minutes, against the 165 allowed with
the model. The following table gives where the time went, by bench, from
the first to the last file written in each run's folder, as in section 5.
The sign-off run of signoff/honsa.toml took 1789 s for its rows and 119 s
for its faults on eight cores.

===================================  =====  ============
Bench                                Runs   Seconds
===================================  =====  ============
conversion                           1      1783
offset (signoff/honsa.toml)          120    1735
agreement, with its model half       4      1601
model                                4      515
model, under the half-Cd2 fault      4      439
highpass (first integrator)          4      511
switches                             4      496
refgen                               4      232
soak_sequence                        4      217
soak                                 4      182
startup, ota, stability, noise       16     142
stability, under the long-cascode    4      25
fault
highpass_core (signoff/honsa_core)   4      177
crossings (soak, ota)                4      105
DRC, LVS, extraction, layout fault            about 80
the layout build, the model build             about 120
and the tests
===================================  =====  ============

The benches of signoff/honsa.toml, its faults included, sum to 7878 s,
131.3 minutes. The benches ran with less contention than in the run of
section 5 (the conversion record took 1783 s against 1942 s), so the model's
15.9 minutes of benches and faults show in the total as 4.1 CPU-minutes
more. Added to the 136.5 CPU-minutes of section 5 they would make 152.4,
and the agreement's own decks about 2.5 more.
