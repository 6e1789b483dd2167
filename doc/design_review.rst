.. ==============================================================================
.. design_review.rst         Review of the plan, failing cases and cover
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was broken by working concrete cases through it before any circuit
was drawn. The table lists each failing case, its severity, the fix and the
run or test that covers it. A case whose cover is a part not built yet is
listed in ``signoff/pending`` under that part.

=====  ========  ==================================================  ==================================================  ==============================================
Case   Severity  Failing case                                        Fix                                                 Covered by
=====  ========  ==================================================  ==================================================  ==============================================
R1     serious   Both summing nodes carry a trim array, so one code  VTP and VTN at VCMD +- 32 mV, step 0.67 mV, range   residual_offset (pending with the model and
                 step with VTP - VTN = 128 mV is 1.3 mV; an offset   +-21 mV; the residual is budgeted as one full step  FSM); the offset bench prints the step and the
                 of 0.6 mV ends 1.24 mV away after the search.                                                           range ends: step 0.59 to 0.67 mV over 30
                                                                                                                         samples at tt, ends -21.2 and +20.6 mV
R2     serious   With Cs1 switching during the search, the trim      Cs1 held idle (both plates at VCMI) while cal is    offset bench runs in that state; residual_offset
                 also cancels Cs1's share of the OTA offset, which   high; the offset bench runs in that state           and the whole-circuit calibration run (pending)
                 the coupling node removes after release (2 mV
                 error at 2 mV of OTA offset).
R3     serious   With 4 uA a branch OTA1 slews for 65 ns of the      Branch currents sized from the 0.26 pC step (about  conversion at every corner (open); the settling
                 68 ns phase at tt; the tone is compressed by 0.8    10 uA a branch), rppd bias resistor, slew-limited   bench reads 0.2 fC at tt and 5.0 fC (2 % of the
                 to 1.9 dB at ss_cold.                               settling in the model                               step) at ss_cold at the worst phase-2 step
R4     serious   At about 7 us a PSP evaluation a 300-device top     Per-clock cost measured (2.2 s a clock alone, 5.1   CI wall time printed by .ci/run; per-clock cost
                 costs 1 to 2.5 s a clock, past the bench time-out   s loaded), short lead-in with Cc at its steady      in the simulation cost note; still open: the
                 and the CI budget.                                  charge, long bench first, minutes set, the fault    whole record would take about 76 minutes
                                                                     on the short stability row
R5     serious   A 2048-clock record of a loop without NTF zeros     Resonator Cr = 5 fF (g = 2e-3) puts the zeros near  conversion_tt; sndr and peak_sndr (pending with
                 falls below 66 dB about one time in eight.          32 kHz; the minimum over 40 short records is 69 dB  the model)
R6     moderate  The held-phase noise method weights OTA1's noise    OTA1 input noise budgeted at about 23 nV/rtHz       noise row
                 by (Ci1 + Cs1 + Cd1 + trim + parasitics)/Cs1,       (large PMOS pair, degenerated NMOS fold sinks)
                 about 9, so the first OTA1 read 61 uV at ss_hot.
S1     serious   During the search the input is DC and Cr stays      Cr is held idle with Cs1 while cal is high (its     sizing/deadzone.py (ideal loop, 200 offsets in
                 active. The pattern +-+- is then a steady state     top plate on the gated phases p1c and p2c). The     +-1 mV: with Cr active 1 wrong sign and 11 zero
                 for any offset within +-0.6 mV, so a trial can      seventh count becomes standard and the residual is  counts at 50 dB of OTA gain, none with Cr idle);
                 leave 0.55 mV and the lower bits end at 1.22 mV     read with a tone applied, both rules of the FSM     the offset bench runs with Cr idle; the seventh
                 against 1 mV.                                       and the calibration bench still to be built         count and the tone read are listed under
                                                                                                                         honsa_cal in signoff/pending
=====  ========  ==================================================  ==================================================  ==============================================

2. Checked and found sound
--------------------------

The following cases were worked through and needed no change: the high-pass
time constant Cc/(fs*Cs1) = 19.5 us with the DAC on its own capacitors; the
enable-to-done budget of 1040 us; recovery from a transmit pedestal of one to
three times full scale; the common-mode levels at ss, 1.08 V, -10 C; the kT/C
budget of 32 uV at 70 C.
