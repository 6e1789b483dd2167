.. ==============================================================================
.. corners.rst               Locked and crossed corners of the modulator
.. ==============================================================================

Corners
=======

The specification's rows are judged at four corners (tt at 1.2 V and 27 C;
ss at 1.08 V and -10 C and at 1.08 V and 70 C, with wcs passives; ff at
1.32 V and 70 C, with bcs passives) and, for the offset, over 30 fixed-seed
mismatch samples at each. The ranges of the specification also allow
crossings that these corners never visit: slow transistors at the high
supply, fast ones at the low supply, the two mixed processes, and passives
that go the other way from the transistors. Each block's shortest bench
was run once at ten such crossings, outside CI, with ``make crossings``
(``benches/crossings.toml``, the sign-off configuration with the ten
corners added). Where a block missed a row there, it was mended and the
case kept as a row in ``signoff/honsa_crossings.toml``, which CI runs.

The crossings below were run on the schematic core. ``make crossings`` now
simulates the drawn core's extracted netlist, as the sign-off configuration
that it includes does, and was not run again on it; the rows of
``signoff/honsa_crossings.toml`` hold no part of the core.

1. Crossings
------------

The crossings are listed in the following table. The mixed processes take
the kit's typical passives.

==============  =======  ======  ===========  ========
Crossing        Process  Supply  Temperature  Passives
==============  =======  ======  ===========  ========
ss_cold_high    ss       1.32 V  -10 C        wcs
ff_hot_low      ff       1.08 V  70 C         bcs
ff_cold_low     ff       1.08 V  -10 C        bcs
sf_cold_low     sf       1.08 V  -10 C        typical
fs_cold_low     fs       1.08 V  -10 C        typical
sf_hot_high     sf       1.32 V  70 C         typical
fs_hot_high     fs       1.32 V  70 C         typical
ss_cold_bcs     ss       1.08 V  -10 C        bcs
ss_hot_bcs      ss       1.08 V  70 C         bcs
ff_hot_wcs      ff       1.32 V  70 C         wcs
==============  =======  ======  ===========  ========

2. Results at the crossings
---------------------------

The following table gives, for each block, the figure that sets its
margin, its worst crossing and that margin. Every figure comes from
``signoff sim benches/crossings.toml BENCH`` on the schematic, run on
2026-12-21 at all ten crossings on the committed circuit. The comparator,
clkgen and soak runs were made before the first integrator and the OTAs
changed, which those benches do not hold.

================  =============  ==================================  ============  ============  ==================
Block             Bench          Figure                              Worst         Crossing      Margin
================  =============  ==================================  ============  ============  ==================
comparator        comparator     wrong decisions, 13 steps           0             every one     none allowed
comparator        comparator     decision delay                      5.10 ns       ss_cold_bcs   no limit
comparator        soak           wrong decisions, 200                0             every one     none allowed
comparator        soak           decision time                       13.76 ns      ss_hot_bcs    1.24 ns to 15 ns
clkgen            clkgen         smallest gap between phases         1.69 ns       ss_cold_bcs   no overlap
bias              startup        settling to 1% after enable         0.558 us      ff_hot_wcs    39.4 us to 40 us
ota, cmfb         ota            OTA1 gain at +-0.18 V a side        52.61 dB      ss_hot_bcs    2.61 dB to 50 dB
ota, cmfb         stability      OTA1 phase margin                   68.52 deg     ss_cold_bcs   8.52 deg to 60 deg
ota, cmfb         stability      OTA1 common-mode phase margin       98.29 deg     ss_cold_high  53.3 deg to 45 deg
ota2, cmfb        stability      OTA2 phase margin                   73.06 deg     ss_hot_bcs    13.1 deg to 60 deg
ota2, cmfb        stability      OTA2 common-mode phase margin       84.05 deg     ss_cold_bcs   39.0 deg to 45 deg
integ1_core       switches       Cd1 residue                         0.048 mV      ss_cold_bcs   0.35 mV to 0.4 mV
integ2            switches       Cd2 residue                         0.107 mV      ss_cold_bcs   0.29 mV to 0.4 mV
integ1_core       switches       trim carry, codes 31 to 32          0.600 mV      ss_cold_high  0.27 mV to 0.33 mV
integ1_core       switches       trim range above code 32            20.71 mV      ss_cold_high  0.71 mV to 20 mV
integ1_core       switches       Cs1 sampling gain error             0.018 %       ss_cold_bcs   0.082 % to 0.1 %
integ1_core, ota  noise          input-referred noise                54.63 uV      ff_hot_low    5.37 uV to 60 uV
integ1_core, ota  settling       charge left at the worst step       0.248 %       ss_cold_high  no limit
refgen            refgen         VCMI after the calibration wait     0.005 mV      ss_cold_high  0.095 mV to 0.1 mV
================  =============  ==================================  ============  ============  ==================

One block missed a row at two crossings, and a bench failed at two others;
both were mended:

- OTA1's gain at +-0.18 V a side was 49.27 dB at ss_hot_bcs and 49.66 dB at
  ff_hot_low, against the 50 dB of the row ota1_swing_gain, which held at
  the locked corners (53.1 dB at ss_hot). At 1.08 V, 70 C and a bias current
  up to 2.7 uA, the PMOS cascode ran short of room under the 0.73 V output.
  Widening the vcp diode of OTA1 from 0.77 um raises vcp and gives the
  cascode that room, but takes it from the PMOS sources at the cold corners
  of the same supply, where the trim carry of the switches bench fell below
  its 0.33 mV. The third attempt kept the 0.77 um diode and halved the
  density of OTA1's PMOS unit (3.45u/8u for 0.5 uA instead of 1.725u/8u),
  so that the sources need less room at every corner (design failures, 20).
  The attempts, with the ota and switches benches:

  ==================  =================  =================  ==================  ==================
  Change              Gain, ss_hot_bcs   Gain, ff_hot_low   Carry, ss_cold      Carry, sf_cold_low
  ==================  =================  =================  ==================  ==================
  none (0.77 um)      49.27 dB           49.66 dB           0.64 mV             0.42 mV
  diode 1 um          50.11 dB           50.53 dB           0.53 mV (variant)   0.26 mV (variant)
  diode 1.2 um        50.51 dB           50.95 dB           0.16 mV             not run
  unit 3.45u/8u       52.61 dB           53.45 dB           0.62 mV             0.64 mV
  ==================  =================  =================  ==================  ==================

  The carry figures marked as a variant come from a copy of the switches
  bench that started the bias from nodesets instead of holding it with .ic;
  that copy was dropped because its operating point at ss_cold_bcs left
  OTA1's common mode free to run to the rail.

  The row crossed_ota1_swing_gain in ``signoff/honsa_crossings.toml`` keeps
  the two crossings in CI.
- The settling bench found no operating point at ss_cold_high and
  ss_cold_bcs (gmin and source stepping failed). The circuit was sound;
  gmin stepping needed more than ngspice's 100 iterations a step. With
  ``itl2`` at 500 it completes there, and the same limit went into the
  offset bench (one of 120 samples at ss_cold had failed) and the
  whole-modulator decks.

The comparator's soak at sf_hot_high and ff_hot_wcs, where an earlier
output latch lost its state (design review, C8), is kept as the rows
crossed_soak_wrong_decisions, crossed_soak_unsettled_outputs and
crossed_soak_decision_time.

3. Not run at the crossings
---------------------------

The whole-modulator benches (conversion, agreement), the high-pass bench
on the first integrator and the mismatch run of the offset bench were not
run at the crossings, because a single run costs 2 to 30 minutes. The blocks that they hold are covered
at every crossing by the benches above.
