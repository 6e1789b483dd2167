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
R1     serious   Both summing nodes carry a trim array, so one code  VTP and VTN at VCMD +- 32 mV (33 mV drawn against   residual_offset (pending with the FSM and its
                 step with VTP - VTN = 128 mV is 1.3 mV; an offset   the sag under the trim load), step 0.67 mV,         bench); own rows trim_step, trim_range_low and
                 of 0.6 mV ends 1.24 mV away after the search.       range +-21 mV; the residual is budgeted as one      trim_range_high: step 0.55 to 0.70 mV, ends
                                                                     full step                                           at least 20.6 mV, every corner
R2     serious   With Cs1 switching during the search, the trim      Cs1 held idle (both plates at VCMI) while cal is    offset bench runs in that state; residual_offset
                 also cancels Cs1's share of the OTA offset, which   high; the offset bench runs in that state           and the whole-circuit calibration run (pending)
                 the coupling node removes after release (2 mV
                 error at 2 mV of OTA offset).
R3     serious   With 4 uA a branch OTA1 slews for 65 ns of the      Branch currents sized from the 0.26 pC step (about  conversion at every corner; the settling bench
                 68 ns phase at tt; the tone is compressed by 0.8    10 uA a branch), rppd bias resistor, slew-limited   reads 0.2 fC at tt and 5.0 fC (2 % of the
                 to 1.9 dB at ss_cold.                               settling in the model                               step) at ss_cold; the model's slew and dead
                                                                                                                         time come from the dynamics deck at each
                                                                                                                         corner (model note)
R4     serious   At about 7 us a PSP evaluation a 300-device top     Per-clock cost measured, short lead-in with Cc at   CI wall and CPU time printed by .ci/run; the
                 costs 1 to 2.5 s a clock, past the bench time-out   its steady charge, long bench first, minutes set,   record took 3101 s at tt (simulation cost note,
                 and the CI budget.                                  the fault on the short stability row, reltol 1e-3   section 4); at most 0.92 s a clock alone at tt
                                                                     and trtol 60 with the front end
R5     serious   A 2048-clock record of a loop without NTF zeros     Resonator Cr = 5 fF (g = 2e-3) puts the zeros near  conversion_tt; sndr, eight records of 16384
                 falls below 66 dB about one time in eight.          32 kHz; the minimum over 40 short records is 69 dB  clocks on the model at every corner, 72.46 dB
                                                                                                                         worst (README)
R6     moderate  The held-phase noise method weights OTA1's noise    OTA1 input noise budgeted at about 23 nV/rtHz       noise row
                 by (Ci1 + Cs1 + Cd1 + trim + parasitics)/Cs1,       (large PMOS pair, degenerated NMOS fold sinks)
                 about 9, so the first OTA1 read 61 uV at ss_hot.
S1     serious   During the search the input is DC and Cr stays      Cr is held idle with Cs1 while cal is high (its     sizing/deadzone.py (ideal loop, 200 offsets in
                 active. The pattern +-+- is then a steady state     top plate on the gated phases p1c and p2c). The     +-1 mV: with Cr active 1 wrong sign and 11 zero
                 for any offset within +-0.6 mV, so a trial can      seventh count becomes standard and the residual is  counts at 50 dB of OTA gain, none with Cr idle);
                 leave 0.55 mV and the lower bits end at 1.22 mV     read with a tone applied, both rules of the FSM     the offset bench runs with Cr idle; the seventh
                 against 1 mV.                                       and the calibration bench still to be built         count and the tone read are listed under
                                                                                                                         honsa_cal in signoff/pending
S2     serious   The calibration short stores the input's value on   A wait of 1024 clocks after the release before      calibration note, sections 3 and 4 (enable to
                 Cc; a tone at release leaves up to 0.4 V at the     done (0.1 mV left); the residual is read from done  done 1440.6 us); the wait and the read are
                 coupling node, decaying with 19.5 us, while done    onward with a tone applied                          rules of honsa_cal and model in signoff/pending;
                 is already high.                                                                                        enable_to_done and residual_offset (pending)
S3     serious   No row measures the drawn trim array's step or      The switches bench runs on the extracted core and   own rows trim_step, trim_carry (at most 0.8
                 polarity; extra wiring at a unit's plate or         prints the levels at codes 0, 31, 32, 33 and 63 at  mV), trim_range_low and trim_range_high on the
                 swapped VTP and VTN would pass every row.           every corner; the model takes measured signed       extracted core, every corner; the model bench
                                                                     weights                                             reads the six signed weights at every corner
                                                                                                                         (model note, section 2)
S4     moderate  The residual is seeded with Cs1 idle, so it omits   Each calibration sample also reads its offset with  the offsets deck reads R2 and q_cs1 at every
                 Cs1's injection mismatch in conversion.             Cs1 switching and xin at VCMI (see D5); the charge  corner and the model applies q_cs1 in
                                                                     left over applies in conversion only                conversion only; the reading a sample is a
                                                                                                                         rule of the calibration bench under
                                                                                                                         residual_offset (pending)
=====  ========  ==================================================  ==================================================  ==============================================

2. Review of the first cut
--------------------------

The first transistor cut was reviewed again after it was built, by runs of
copied decks at one corner at a time. The following table gives each case,
its fix and the run or row that covers it. Rows named in it are rows of
``signoff/honsa.toml``; own rows are those that the locked limits do not
hold.

=====  ========  ==================================================  ==================================================  ==============================================
Case   Severity  Failing case                                        Fix                                                 Covered by
=====  ========  ==================================================  ==================================================  ==============================================
C1     serious   Long transients stop with "timestep too small":     Every long transient that holds the comparator      tests/test_frontend.py (the frozen case stops
                 after a failed Newton attempt ngspice 45 retries    runs through honsa/frontend.py, which puts the      in clock 30 in the binary and runs to its end
                 from the failed iterate, and a NaN left there is    last accepted solution back before each retry       through the front end); the conversion,
                 inherited by every smaller retry.                                                                       agreement and soak benches
C2     serious   A clock costs 2.2 s, so the record needs 76 min.    reltol 1e-3 and trtol 60 with the front end,        simulation cost note, sections 2 to 4; open:
                                                                     judged by the tone gain and the soak; the forced-   at most 0.92 s a clock alone at tt (met);
                                                                     decision comparison misses its bound                open: the forced-decision bound
                                                                                                                         (signoff/pending)
C3     serious   The DAC plates do not return to VCMD at ss_cold     Transmission gates for Cd1 and Cd2, sized for       own rows cd1_residue_refp/refn and
                 (0.82 V left on the plate that was on VREFP).       their plate in the phase at ss_cold                 cd2_residue_refp/refn, every corner
C4     serious   The trim loses its binary weights at ss_cold (the   Rail switches as transmission gates with their      own rows trim_carry, trim_step, trim_range_low
                 major carry goes the wrong way).                    PMOS in a VCMD well, bit switches scaled to the     and trim_range_high, every corner
                                                                     bit; ladder taps 2% wider against the sag of
                                                                     VTP - VTN under the trim load
C5     serious   The offset bench reads start-up, not offset, at     Nodesets on the bias nodes with itl1 = 500, the     offset_untrimmed, every corner; a fallen-back
                 1.08 V: the operating point falls back and leaves   summing nodes held by the bench for four clocks,    operating point fails the run (honsa/runlog.py)
                 OTA1 railed.                                        the second integrator held in reset, window
                                                                     of 8 clocks from clock 12, trim step over 16
                                                                     clocks in the switches bench
C6     serious   VCMI is loaded by the coupling capacitors'          Ladder at 2 uA (75 kOhm behind VCMI) and a wait of  own row vcmi_wait_error on the refgen bench,
                 precharge, relaxing with about 22 us at ss_cold.    1024 clocks before the search; enable to done       which carries Cc from VDD, every corner;
                                                                     1280.7 us                                           calibration note
C7     moderate  The noise row at ff_hot (62.0 uV) is mostly gate    Cs1, Cd1, Ci1, Cr, trim and Cc scaled by 1.25; the  noise, every corner (54.4 uV at ff_hot); noise
                 leakage shot noise that the held-phase method       bench closes both OTAs at DC, sets its nodes and    note
                 overstates; ss_cold does not converge.              refers the input through the high-pass
C8     moderate  The comparator loses its latch state at sf, 1.32    The output latch of C14                             own rows crossed_soak_* in
                 V, 70 C and at ff_hot with wcs passives.                                                                signoff/honsa_crossings.toml at both
                                                                                                                         crossings; soak at ten crossings (corner note)
C9     moderate  Block benches bias the OTAs from an ideal 2 uA.     The ota and stability benches take their bias from  ota1/ota2 phase margins, own row
                                                                     the bias cell and their levels from refgen          ota1_swing_gain, every corner
C10    moderate  Cs1's input switch compresses by 2% at the -6 dBFS  Transmission gate, 2.5 um NMOS and 2.5 um PMOS for  own row cs1_sampling_gain, every corner
                 peak at ss_cold.                                    the 0.5 pF Cs1
C11    moderate  The settling bench overstates the charge error and  The bench reads the charge left on Cs1, Cd1, the    settling bench at the four corners (0.87% left at
                 reads before the loops settle.                      trim and Cr after 25 clocks; OTA1 at 22 uA tail     ss_cold, design failures section 19)
                                                                     and 12 uA branches for the 0.3 pC of the scaled
                                                                     capacitors
C12    low       OTA1's gain falls to about 42 dB at +-0.18 V a      vcn from a copy of the cascode on an rppd           own row ota1_swing_gain, every corner (54.5 dB
                 side at ff_hot.                                     resistor, so the fold node tracks the sink's need   at ss_hot); crossed_ota1_swing_gain
                                                                     (0.19 to 0.28 V)                                    (52.6 dB at ss_hot_bcs)
C13    low       OTA2 is OTA1's cell at a quarter of the current.    Own cell ota2: 22.5 um input pair from its noise    ota2_phase_margin and ota2_cm_phase_margin,
                                                                     weight, no degeneration, its own bias branches      every corner; ota bench
C14    serious   The SR latch parks between the rails when one       The comparator decides as phase 2 ends and writes   own rows soak_wrong_decisions,
                 step spans the comparator's reset edge: six         bs into a latch open only while p1 is high, so      soak_unsettled_outputs and soak_decision_time,
                 mid-rail bits in 2048 clocks.                       its inputs never move while it holds                every corner; 3000 decisions at every corner
                                                                                                                         (make soak)
=====  ========  ==================================================  ==================================================  ==============================================

3. Review of the corners and mismatch
-------------------------------------

The design after the corners work was reviewed again by reading its
netlists, benches and notes and by runs of copied decks. The following table
gives each case, its fix or the reason for none, and the run or row that
covers it.

=====  ========  ==================================================  ==================================================  ==============================================
Case   Severity  Failing case                                        Fix                                                 Covered by
=====  ========  ==================================================  ==================================================  ==============================================
D1     serious   conversion_tt read 68.48 dB at the sign-off         No change to the row or its record. The record      conversion_tt (75.04 dB); make reference on the
                 settings where its own record read 74.28 dB at      also runs at reltol 1e-4 and trtol 7 (make          extracted core, 75.26 dB, both in the README
                 reltol 1e-4 and trtol 7; one record decides it.     reference, outside CI) whenever the circuit
                                                                     changes, and the README gives both figures
D2     serious   The sign-off settings invert a small decision that  A second soak whose pattern alternates a large      own row soak_sequence_wrong_decisions, every
                 follows a large one of the same sign, and the       difference (100 to 300 mV) with a small one (0.3    corner (0 of 240); the tolerance search in the
                 soak never visits that case.                        to 10 mV), both signs: 27 to 34 wrong decisions     simulation cost note, section 3; the forced-
                                                                     at the sign-off settings. The long transients       decision comparison rerun on the extracted core
                                                                     hold the step to 7 ns, which gives none at every    (646 uV against 25.8 uV, still pending as
                                                                     corner for 6 % more iterations a clock              simulator_accuracy)
D3     serious   S2 to S4 were in no file of the project.            Lines S2 to S4 in section 1; their rules in the     signoff/pending (honsa_cal, residual_offset);
                                                                     pending rows of honsa_cal and model; the wait       calibration note
                                                                     after release in the calibration note
D4     moderate  Four pending rows named the shared notes and the    Removed: the notes and the plan now say what the    signoff/pending
                 plan.                                               design does
D5     serious   The planned split of the calibration offset reads   One transient of one netlist and seed a sample      honsa/offsets.py reads Vos, R1 and R2 in one
                 OTA1's whole offset as injection: a correct         reads OTA1's own offset Vos, R1 and R2;             transient; on the extracted core the split is
                 sample at ss_cold would show 1.4 mV of residual.    q_cs1 = R2 - R1 - ((Cs1 + Cr)/Cs1) Vos at reltol    1.502 Vos in calibration and 1.197 Vos from
                                                                     1e-4; the model applies Vos, q_cal and q_cs1 in     Cs1 and Cr with their wiring (model note,
                                                                     their states                                        section 2); residual_offset (pending)
D6     serious   The CI budget does not close once the remaining     A table of CPU time by bench in the simulation      .ci/run prints wall time and CPU-minutes; the
                 parts are built (about 200 to 210 CPU-minutes).     cost note, renewed with this change; the high-pass  simulation cost note, section 4
                                                                     row on the first integrator alone with forced
                                                                     decisions (391 against 568 CPU-seconds for the
                                                                     four corners, figures within 0.04 us)
D7     serious   The calibration FSM clocked after done costs 7.6    The FSM gates its own clock after done with the     honsa_cal and flow rows in signoff/pending
                 to 13.8 uW against 9.27 uW of power margin.         kit's clock-gate cell; en low is an asynchronous
                                                                     reset; the flow prints its power in the done state
D8     moderate  A layout fault cannot be caught by a row that       Every probed net labelled on metal in the top       fault trim_dummy in signoff/honsa_core.toml,
                 probes unlabelled nets, and a Cs1 unit slip cannot  cell; the planted fault types the trim map's inner  caught by lvs; cw_vg and cw_x1 in honsa_dsm and
                 fail the high-pass row.                             dummy as bit 0, caught by LVS; the core's own wire  in the benches that hold the core with OTA1
                                                                     estimates removed
D9     serious   The trim weights have no path into the model that   Each calibration sample reads the step from code    trim_carry, every corner on the extracted
                 fits the rules and the budget, and ideal weights    32 to 33; the model bench reads all six weights at  core; the model bench reads the six weights at
                 hide the carry.                                     each corner in one deck; trim_carry bounded at      each corner in one deck; the step a sample is
                                                                     0.8 mV so that the residual budget closes           a rule of residual_offset (pending)
=====  ========  ==================================================  ==================================================  ==============================================

4. Checked and found sound
--------------------------

The following cases were worked through and needed no change: the high-pass
time constant Cc/(fs*Cs1) = 19.5 us with the DAC on its own capacitors; the
enable-to-done budget (1040 us then, 1280.7 us with the 1024-clock wait of
C6); recovery from a transmit pedestal of one to
three times full scale; the common-mode levels at ss, 1.08 V, -10 C; the kT/C
budget of 32 uV at 70 C.
