.. ==============================================================================
.. noise.rst                 Input-referred noise of the modulator
.. ==============================================================================

Input-referred noise
====================

The noise of Honsa is set by the first integrator. Its sampling and DAC
capacitors (Cs1 = Cd1 = 0.5 pF), the trim array (up to 168 fF a side) and Cr
(6.25 fF) take kT/C in every phase, and OTA1's own noise reaches the input
with the weight of everything on the summing node against Cs1. The
specification judges the row by ``.noise`` with the switches held in the
integrating phase, plus the computed kT/C of the sampling capacitors, and
the sum is an estimate because ngspice has no periodic noise analysis. The
limit is 60 uVrms over 20 to 50 kHz, and the design aims at 3 uV of margin
at the worst corner.

1. Method
---------

The noise bench (``benches/noise.sp``) holds every switch in phase 2 with
the bit at one, so the p side of Cd1 sits on VREFP, and VREFP carries the
AC source. Because Cd1 equals Cs1, the gain from VREFP to x1 is the
held-phase signal gain, and ``.noise`` refers the differential output to
the input through it. The sweep is linear, 61 points from 20 to 50 kHz.

In the held phase the OTAs see only capacitors at their inputs. 1 TH
inductors close both integrators at DC and are open across the band. Each
summing node returns to VCMI plus half the output difference, and each cmfb
node to a common-mode loop of gain one. Nodesets on the bias, fold and
cascode nodes, halfway between their tt and ss_cold levels, let Newton find
the operating point directly at all four corners, with no gmin or source
stepping.

The echo reaches the coupling node through the high-pass that Cs1, as a
switched-capacitor resistor, forms against Cc. ``honsa/noise.py`` divides
the density at each frequency by the magnitude of that high-pass,
2 pi f tau / sqrt(1 + (2 pi f tau)^2), with tau = Cc/(fs Cs1) = 19.5 us
(Cc = 62.5 pF on the schematic core). This raises the density by 8.0 % at 20 kHz and by 1.3 % at
50 kHz, and the circuit part by about 3.5 %.

The kT/C part counts Cs1, Cd1, the whole trim array and Cr on both sides in
both phases, 1.174 pF a side. Its charge noise reaches the input through
Cs1 and spreads evenly up to fs/2, so the in-band power is
4 kT (sum of C) / Cs1^2 times 30 kHz / 3.2 MHz. Cs1 and Cd1 carry 42.6 % of
it each, the trim 14.3 % and Cr 0.5 %.

2. Results
----------

The following table gives the row at each corner. Every figure comes from
the noise bench on the schematic, run on 2026-12-21 with
``signoff sim signoff/honsa.toml noise``, with OTA1 at 22 uA of tail current
and its PMOS sources at gm/ID 10.

=========  ===========  ============  =========  ============
Corner     Circuit      kT/C          Total      Margin
=========  ===========  ============  =========  ============
tt         39.12 uV     27.01 uV      47.54 uV   12.46 uV
ss_cold    36.41 uV     25.29 uV      44.33 uV   15.67 uV
ss_hot     41.84 uV     28.88 uV      50.84 uV   9.16 uV
ff_hot     46.97 uV     28.88 uV      55.14 uV   4.86 uV
=========  ===========  ============  =========  ============

The row is met at every corner with at least 4.86 uV of margin on the
schematic core.

The drawn core adds its wiring to the summing nodes: about 180 fF on
``vg``, 120 fF on ``dtop`` and 55 fF on ``cst`` a side (layout note,
section 3), all of which OTA1's noise sees against Cs1. On the extracted
core, with every other block schematic, the bench reads the figures in the
following table (``signoff run signoff/honsa.toml``, 2026-12-22).

=========  ===========  ============  =========  ============
Corner     Circuit      kT/C          Total      Margin
=========  ===========  ============  =========  ============
tt         41.19 uV     27.01 uV      49.26 uV   10.74 uV
ss_cold    38.07 uV     25.29 uV      45.70 uV   14.30 uV
ss_hot     43.87 uV     28.88 uV      52.52 uV   7.48 uV
ff_hot     49.29 uV     28.88 uV      57.13 uV   2.87 uV
=========  ===========  ============  =========  ============

The margin at ff_hot is 0.13 uV short of the 3 uV that the design aims at;
the row itself is met. The first drawn core, whose Ci1 rows alternated side
by side, read 58.96 uV there (design failures, section 25). The high-pass
referral now uses the drawn decay constant, Cc/(fs (Cs1 + 72 fF)) with Cc of
71.3 pF, 19.48 us. The contributions below come from the schematic core;
the extracted netlist renumbers the core's devices, so a breakdown of it
names them by number (run it with ``signoff sim ... --schematic`` for the
names). With OTA1
at its earlier 18 uA the same bench read 57.03 uV at ff_hot (2.97 uV of
margin); the larger tail current lowers the channel thermal noise of the
input pair and the weight of the fold-side devices against its gm. With the
PMOS sources at their earlier gm/ID of 8 it read 54.43 uV at ff_hot; their
lower density, which gives OTA1 its gain at swing at the hot crossings of
low supply (design failures, 20), costs 0.71 uV there.

3. Contributions
----------------

With one summary point over the sweep (``noise ... lin 61 20k 50k 1``),
ngspice integrates each device's input-referred noise over the band in the
``noise2`` plot. The bench writes that plot to ``noise_summary.txt``, and
``python3 -m honsa.noise --breakdown FOLDER`` groups it. These integrals are
referred through Cd1 only, before the high-pass referral, so they add up
to 37.78 uV at tt and 45.29 uV at ff_hot.

The following table gives the contributions by device, from the noise
bench at tt and ff_hot on 2026-12-21. Pairs are summed in power.

==============================  ==========  ==========
Devices                         tt          ff_hot
==============================  ==========  ==========
OTA1 input pair (xm1, xm2)      30.96 uV    38.29 uV
OTA1 PMOS sources (xm7, xm8)    15.68 uV    16.20 uV
OTA1 degeneration (xr3, xr4)    11.04 uV    11.11 uV
OTA1 fold sinks (xm3, xm4)      8.70 uV     8.90 uV
Summing-node switches           4.02 uV     10.41 uV
OTA1 NMOS cascodes (xm5, xm6)   1.97 uV     2.35 uV
OTA1 PMOS cascodes (xm9, xm10)  0.26 uV     0.21 uV
Everything else                 2.28 uV     2.41 uV
==============================  ==========  ==========

The summing-node switches are the top-plate switches of Cs1, Cd1 and Cr and
the reset switches (``xms1g``, ``xmdtg``, ``xmcrg``, ``xmrg``). OTA2, the
CMFBs, the bias and the reference ladder together stay below 0.2 uV.

The following table gives the same runs by mechanism. Resistors are the
kit's resistors with the series resistance of the MIM capacitors. Flicker
and channel thermal noise include the edge transistor's share. PSP
correlates the induced gate noise with the channel thermal noise, so the
powers of the mechanisms add up to about 102 % of the total.

=====================  =====================  =====================
Mechanism              tt                     ff_hot
=====================  =====================  =====================
Flicker                22.50 uV (35.5 %)      24.23 uV (28.6 %)
Channel thermal        23.06 uV (37.3 %)      24.08 uV (28.3 %)
Induced gate           12.71 uV (11.3 %)      13.00 uV (8.2 %)
Gate-leakage shot      11.79 uV (9.7 %)       25.30 uV (31.2 %)
Resistors              11.18 uV (8.7 %)       11.25 uV (6.2 %)
Junction shot          0.06 uV                0.38 uV
=====================  =====================  =====================

The input pair alone gives at ff_hot 22.49 uV of flicker, 18.55 uV of
channel thermal, 23.20 uV of gate-leakage shot and 10.72 uV of induced gate
noise. The summing-node switches give 10.07 uV of gate-leakage shot there,
against 2.73 uV at tt. Gate leakage grows with the thinner oxide of the ff
corner and with temperature, so it sets the worst corner.

4. Summing-node current in the clocked integrator (estimate)
------------------------------------------------------------

Gate-leakage and junction shot noise of the devices on the summing nodes is
a current into those nodes. With the switches held, it reaches the input
through 1/(2 pi f Cs1). In the clocked integrator it is integrated on Ci1
for a whole clock, so it reaches the input through 1/(fs Cs1), which is 20
to 51 times less in amplitude over the band. For a white current the
band power differs by fs^2/(4 pi^2 f1 f2), a factor of 1038.

The following table gives the held-phase figure of that current and the
same current weighted as in the clocked integrator, from the breakdown of
the noise bench at tt and ff_hot on 2026-12-21. The circuit parts in it are
before the high-pass referral. These figures are estimates and do not
replace the row, which stays judged by the specification's method.

===============================================  ==========  ==========
Figure                                           tt          ff_hot
===============================================  ==========  ==========
Summing-node shot noise, held phase              11.79 uV    25.29 uV
Same, weighted as clocked                        0.37 uV     0.79 uV
Circuit part, held phase                         37.78 uV    45.29 uV
Circuit part with the current weighted clocked   35.90 uV    37.58 uV
===============================================  ==========  ==========

With the high-pass referral and kT/C added as in section 2, the clocked
weighting would give about 46.0 uV at tt and 48.5 uV at ff_hot.
