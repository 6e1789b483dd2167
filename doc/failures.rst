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
low allow. The sign-off settings were held at trtol 30 until the latch
itself was replaced (section 13).

11. Stops with "timestep too small"
-----------------------------------

Long runs stopped every few hundred clocks, always about 1 ns after a
rising edge of phase 1 or at its fall, and always naming vcmi, the first
node of the matrix. The tolerances were blamed at first, and abstol and gmin
of 1e-10 moved the stops without removing them. The cause is in ngspice 45:
when Newton fails on a step, the step is divided by 8 and the retry starts
from the iterate that failed, and the PSP devices linearize at that iterate
with no predictor. A diverged attempt now and then leaves NaN in the
solution, so every smaller retry inherits it until the step reaches delmin.
No tolerance cures this. Every long transient that holds the comparator now
runs through ``honsa/frontend.py``, which copies the solution at each
accepted step through libngspice's synchronous callback and puts it back
before a retry. The frozen case in ``tests/cases/comparator_stop.spice``
stops in clock 30 in the ngspice binary and runs to its end through the
front end, with three retried steps repaired (``tests/test_frontend.py``).

12. Offset spread at 1.08 V
---------------------------

The offset bench read 3 sigma of 85.7 mV at ss_cold and 43.1 mV at ss_hot,
against 1.3 mV at tt and 1.5 mV at ff_hot. At both slow corners the
operating point converged only by ngspice's transient fallback, which left
VCMI at 0.45 V and OTA1 railed, and the window opened two clocks later. Four
causes were found and mended in the bench:

- Gmin and source stepping fail on the bias cell together with the OTAs at
  1.08 V (each converges alone). The bias gates are held at a typical level
  for the operating point only.
- The integrator's own reset ties the summing nodes to VCMI, and with cal
  high VCMI carries the two coupling capacitors. The start-up step of x1
  then moved VCMI by up to 50 mV, which took tens of microseconds to return.
  The bench now holds the summing nodes at 0.3 V from its own source and
  closes the common-mode loops with a continuous source for four clocks.
- Open loop, the second integrator ramps the offset of x1 into its rails
  within about 30 clocks, and a railed OTA2 loads x1 through Cs2. It is
  held in its reset, which still lets Cs2 load x1.
- A run whose operating point falls back now fails, through the post
  script ``honsa/runlog.py``.

13. SR latch parked between the rails
-------------------------------------

In a whole record at reltol 1e-3 the NOR latch after the StrongARM sat at
0.65 V for the whole of phase 2 in six clocks of 2048: one step spanned the
comparator's reset edge, both latch inputs fell together, and Newton settled
the latch on its balanced point. The comparator now decides as phase 2 ends
(its clock is the inverse of p2) and writes bs into a latch that is open only
while p1 is high, through series NMOS gated by p1 and a weak keeper. The
StrongARM resets as the next phase 2 starts, six nanoseconds and two source
breakpoints after the latch has closed, so its inputs never move while it
holds.

14. Decisions inverted by the time step
---------------------------------------

With the decision moved to the end of phase 2 it fell in a quiet stretch
where ngspice's steps had grown to 0.2 to 0.5 ns. The backward-difference
integration of a regeneration that is fast against its step can come out
with the wrong sign, and 10 of 12 comparator bench decisions up to +-10 mV
came out inverted at tt. The StrongARM now regenerates more slowly (latch
PMOS 0.3 um long, 1 um square gates of the isolating inverters on lp and
ln), which costs about 2 ns of decision time.

15. Switches at 1.08 V, slow and cold
-------------------------------------

The NMOS switches that return the DAC plates to VCMD, the trim rail and bit
switches and the input switch of Cs1 had 0.5 to 0.6 V of gate drive at
ss_cold. The plate that had been on VREFP ended phase 1 about 100 mV above
VCMD (Cd1) and 130 mV (Cd2), the trim carry from code 31 to 32 went the
wrong way by 1.1 mV, and the sampling gain of Cs1 was 0.8% low at the
-6 dBFS peak. These switches are now transmission gates, each sized to its
capacitor, with the trim rail PMOS in a well tied to VCMD so that the body
effect does not weaken it. The trim bits stay NMOS but scale with their
capacitor.

16. Trim range short at ss_cold
-------------------------------

With the trim switches settling, the range above code 32 read 19.6 mV at
ss_cold against 20 mV. The trim array draws its switched-capacitor current
from VTP into VTN through the ladder, which pulls the two taps together by
about 4% at the high resistance of the wcs corner; larger tap capacitors do
not help, because the sag is the mean current. The ladder segments between
VTN, VCMD and VTP were made 4% longer, at the expense of the segments beyond
them, so that VCMI and VCMO stay where they were. Since the ladder was
doubled to 2 uA for the calibration wait (section 18), the sag is half as
large and the segments are 2% longer.

17. Offset window read the bias settling
----------------------------------------

The offset bench held the bias gates at typical levels with .ic for the
operating point. After the start the bias cell and OTA1's bias node, with
its large PMOS gates, settled for some 20 clocks at ss_cold, and x1's common
mode with them: 0.53 V at the start, 0.70 V at clock 8, 0.55 V at clock 20.
Read over clocks 12 to 20, the 30 samples at ss_cold had a mean 0.57 mV
below the one read over clocks 20 to 28, and 0.33 mV above it at ff_hot.
The bias nodes, OTA1's bias nodes and cmfb1 now get nodesets, with
``itl1`` at 500, so that Newton finds the true operating point at every
corner (at ngspice's limit of 100, gmin and source stepping failed in 3 of
30 samples at ss_cold). x1's common mode then sits at 521 to 546 mV when the
window opens at every corner, and on seven samples read over both windows
the two readings agreed within 0.21 mV.

18. VCMI still moving when the search starts
--------------------------------------------

The calibration short charges both coupling capacitors from VCMI. With the
1 uA ladder (150 kOhm behind VCMI) and the 512-clock wait of the first
plan, the refgen bench with the precharge load left VCMI 77 mV from its
final level at ss_cold when the search would start, and 2.4 mV after 1024
clocks, against 0.1 mV. The ladder now draws 2 uA, with half the
resistance behind VCMI, and the wait is 1024 clocks: VCMI is 8.6 uV from
its final level at ss_cold (calibration note, section 2).

19. Charge left behind after the capacitors grew
------------------------------------------------

The first integrator's capacitors were scaled by 1.25 for the noise row, so
the worst phase-2 step (the -6 dBFS peak against the opposite bit) moves
0.3 pC a side instead of 0.24 pC. With OTA1's currents unchanged the
settling bench left 2.0% of it on Cs1, Cd1, the trim and Cr at the end of
phase 2 at ss_cold (0.16% at tt), where the same bench on the unscaled
circuit left 0.50%. The phase-2 slew current is the output branch current,
so OTA1's branches went from 10 to 12 uA and its tail from 18 to 22 uA, with
every mirror scaled at its old density. The bench now leaves 0.87% at
ss_cold, 0.41% at ss_hot, 0.043% at tt and 0.002% at ff_hot, for 8 uA more
at tt (ota bench: 49.9 uA for OTA1, with the PMOS unit of section 20).

OTA2 leaves more of its own phase-2 charge at ss_cold (5.1% at the worst
step of x1, against 7.9% for the OTA1 cell that it replaced, from a copy of
the settling bench around the second integrator). It is slew-limited at
1.7 uA a side. An error of the second integrator reaches the input divided
by the first integrator's gain, which is large in band, so the current was
not raised; the conversion row at every corner judges the loop with it.

20. OTA1's gain at swing at the hot crossings of low supply
-----------------------------------------------------------

At ss and ff with bcs passives, 1.08 V and 70 C, the bias cell gives OTA1
2.7 uA instead of 2 uA, and with the outputs at +-0.18 V a side OTA1's gain
fell to 49.27 dB (ss_hot_bcs) and 49.66 dB (ff_hot_low) against 50 dB. At
ss_hot_bcs the PMOS source xm8 needed 0.268 V and its cascode xm10 0.149 V
(the model's saturation voltages at 15.8 uA) between the 0.718 V output and
the 1.08 V supply, 0.362 V in all; the cascode was left 0.078 V.

Two wider vcp diodes (1 um and 1.2 um against 0.77 um) moved the split
toward the cascode and met the gain, but the sources lost their room at the
cold corners of the same supply, where the switches bench's trim carry fell
below 0.33 mV (corner note, section 2). The third attempt lowered what the
sources need instead: OTA1's PMOS unit went from 1.725u/8u to 3.45u/8u for
0.5 uA, every mirror on ibias at the new density, so the sources run at
gm/ID 10 instead of 8 and need 0.212 V at ss_hot_bcs. The 0.77 um diode
stays. The ota bench at all fourteen corners gives 52.61 dB at ss_hot_bcs
and 53.45 dB at ff_hot_low, and the switches bench a trim carry of at least
0.60 mV. The sources' higher gm raised the noise at ff_hot from 54.43 to
55.14 uV (noise bench, fourteen corners).

21. Drawn wiring on Cs1's bottom plate shortened the high-pass
---------------------------------------------------------------

The first drawn core gave a decay constant of 17.10 us at tt and 16.62 us at
ff_hot on its extracted netlist (high-pass bench on the core), against
19.4 us on the schematic and 16 us allowed. Every femtofarad on Cs1's bottom
plate is charged to the coupling node in phase 1 and returned to VCMI in
phase 2, so it is switched against Cc together with Cs1; the first layout
put 140 fF there. Most of it came from grounded tracks drawn beside the
bottom-plate tracks as shields, from tracks 0.25 um apart and from the
island strips described in section 22. The tracks were spaced 1.5 um apart
without shields, the rows of the main array were set 2.7 um apart instead of
1.64 um, and the wiring fell to 63 fF on ``csb_p`` (72 fF switched in all,
from the bench). Cc was then raised from 62.5 to 71.3 pF (nine units of
72.6 um), so that Cc/(fs (Cs1 + 72 fF)) stays at 19.5 us: the bench reads
19.18 to 19.69 us at the four corners.

22. Island strips beside the bottom plates
------------------------------------------

The first unit brought its top plate to a Metal5 island as tall as the unit
and 0.24 um from the bottom plate, so that every track under the row could
reach it. Extracted alone, the trim unit then carried 1.96 fF from plate to
plate beside its 2.66 fF MIM, and the main unit 2.1 fF: the trim steps would
have grown by 74 %. A short island 1 um from the plate carries 0.21 fF
(trim) and 0.70 fF (main); the top-plate tracks now run at the units'
middle, where the islands are. The trim unit's MIM was then made 1.225 um
instead of 1.28 um for its fringe; in the array a unit weighs 2.83 to
3.03 fF (layout note, section 2).

23. Trim arrays far from their switches
---------------------------------------

With the trim arrays beside the bottom of the main array, each bit's bottom
plate ran about 250 um up to the trim switches, and bit 0 carried 39 fF of
wiring on its 0.15 um switches. The switches bench on that extraction read a
carry of 0.79 mV at tt against 0.68 mV on the schematic. Beside the switch
rows bit 0 carries 24 fF, and the bench then read 0.64 mV at tt and 0.38 to
0.69 mV over the corners. On the final core, with code 31 read over 16
clocks, it reads 0.47 to 0.79 mV (README).

24. A floating dummy
--------------------

The trim array's inner dummy had its plates joined to each other but to
nothing else, so the extracted netlist held a node that only capacitors
reached. The high-pass bench's operating point failed with a singular
matrix at that node and fell back to a transient one at every corner. The
dummy now reaches the ring of its array on its own track.

25. Summing-node wiring raised the noise
----------------------------------------

The first drawn core alternated the rows of Ci1 between the sides and Cs1
and Cd1 unit by unit, so most top plates faced a top plate of the other
side. Those plates, 1.64 um apart on TopMetal1, put 31 fF between
``vg_p`` and ``vg_n`` and about 20 fF between each other pair of summing-node
nets of the two sides, and a capacitor between the two summing nodes counts
twice for each. With the rest of the wiring the noise bench read 58.96 uV at
ff_hot on the extracted core, 1.04 uV inside the 60 uV limit. Ci1's rows
and Cs1's and Cd1's units now go in pairs of one side, the rows are 3.3 um
apart instead of 2.7 um, and the top-plate tracks of the two sides under a
row run 1.2 um apart: ``vg_p`` to ``vg_n`` fell to 9.5 fF, and the bench reads
57.13 uV at ff_hot. Every group is still symmetric about both centre lines.

26. Settling model without the summing-node kick
------------------------------------------------

The model's first settling law slewed from the start of phase 2 and then
decayed with one time constant. For the largest move of x1 at tt it left
0.057 % of the move at the end of phase 2, where the dynamics deck read
0.56 %: as phase 2 begins, the input capacitors' charge throws x1 the wrong
way by about 76 % of the move, and x1 needs 17 ns of the 72 ns window to come
back to its start level. The deck now reads that dead time at each corner
and the model slews only after it, which gives 0.34 % at tt and 4.8 %
against 3.05 % at ss_cold (model note, section 4).

27. Offset split from the drawn capacitors
------------------------------------------

The charge terms of the calibration offset were first split with the
drawn capacitors, R1 = 1.335 Vos + q_cal and R2 - R1 = 1.0125 Vos + q_cs1.
With 1 mV forced in series with OTA1's input, the offsets deck on the
extracted core moved R1 by 1.502 and R2 by 2.699 a volt of Vos, because the
top-plate wiring of Cd1, the trim, Cs1 and Cr switches between VCMI and the
summing node with them. With the drawn ratios q_cal kept 0.17 Vos and q_cs1
0.18 Vos. The split now uses the extracted coefficients (honsa/offsets.py).
