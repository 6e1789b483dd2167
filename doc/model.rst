.. ==============================================================================
.. model.rst                 Real-number model of the modulator
.. ==============================================================================

Modulator model
===============

The model (``model/honsa_dsm.sv``) steps the modulator one clock at a time
with real numbers. Every voltage is differential. Its parameters are read at
each corner from short transistor decks of the same sign-off run, so the
model follows the circuit from corner to corner, and it carries the long
records that a transistor run cannot: the SNDR row over many records and the
sweep of input level. The testbench ``model/honsa_dsm_tb.sv`` feeds it a
tone, and ``honsa/model.py`` writes its parameter file, builds it with
Verilator (or Icarus for the short tests) and reads its bitstream.

1. Equations
------------

A clock k starts with phase 1, in which Cs1 samples the coupling node, Cs2
samples x1 and Cr samples x2. Both integrators take their charge in phase 2,
and the comparator decides on x2 as phase 2 ends. The decision d[k] (+1 for
``bs`` high) was taken at the end of the previous clock.

Coupling network. The source u reaches the coupling node through Cc, and Cs1
takes its share of the node's charge each clock:

.. code-block:: text

   xin  <- xin + u[k] - u[k-1]                      Cc passes every change
   s    =  xin                                      Cs1's sample
   xin  <- xin - alpha (xin + share vos1)           Cs1 returns to VCMI
   xin  =  0 while cal is high                      the calibration short

The decay constant of the high-pass is tclk/alpha. ``share`` is Cs1's part of
the capacitance switched at the node (Cs1 against 72 fF of drawn wiring); the
offset vos1 of the summing node reaches Cc only through Cs1 itself.

First integrator. The charge of phase 2, as a move of x1, is

.. code-block:: text

   q1 = a1 (s + vos1) + A (k_r vos1 + q_cs1) - g x2      conversion only
      + A (k_dac vos1 + q_cal + trim(code) + n)          both states
      - dac1 d[k]

with A = 0.16, the ratio by which offsets and trim weights are referred to
the input. With ``cal`` high Cs1 and Cr are idle and only the second line
and the DAC term act. The trim level is that of code 32 plus the signed
weights of the bits that differ from it:
trim(code) = sum over b < 5 of bit_b w_b, less w_5 when bit 5 is low.

Finite gain. The OTA holds its summing node at e(x) for an output x, from the
static curve of its own bench, so charge conservation on the summing node
gives the new output x' from

.. code-block:: text

   x' = x + q1 + (1 + cp)(e(x') - e(x)) + cs e(x')

which the model solves by three substitutions. cs is the switched
capacitance on the summing node over Ci1 (Cs1, Cd1, the trim and Cr in
conversion, Cd1 and the trim in calibration), and cp the fixed one (OTA1's
input pair and wiring).

Settling. The output slews at sr until the move left is sr tau, then decays
with tau, during the phase-2 window t2 less the dead time in which the
summing-node kick throws the output the wrong way and back. The move left
at the end of phase 2, m_left, is finished in phase 1 except for the charge
still on the input capacitors, which phase 1 resets:

.. code-block:: text

   x1[k+1] = x' - m_left cs / (1 + cp + cs)

Second integrator. The same equations with its own figures, on the x1 that
Cs2 sampled in phase 1:

.. code-block:: text

   q2 = a2 x1[k] - dac2 d[k]

Comparator. d[k+1] = sign(x2[k+1] + cmp_offset + cmp_noise r), with r a
normal number.

Noise. n is the sum of four white sequences, OTA1, OTA2, the rest of the
circuit and the kT/C of the sampling capacitors, each with the power in
20 to 50 kHz that the noise bench's .noise and its kT/C sum give at the
coupling node at that corner, so n_rms = v_band sqrt(fs / (2 x 30 kHz)).
Each sequence has its own seed, named after its source, level and record.
The numbers come from xorshift32 and the Box-Muller transform, because
``$dist_normal`` gives other numbers in Icarus and in Verilator.

2. Parameters
-------------

The model bench (``benches/model.py``) runs five decks at its corner, each in
its own folder of the run, through the same models, options and cells as
every other bench. None reads a result of another bench. The decks are
listed in the following table.

==================  ============================================  ====================================  ========
Deck                Circuit                                       Parameters                            CPU (s)
==================  ============================================  ====================================  ========
offsets             first integrator in the calibration state,    vos1, q_cal, q_cs1, six trim weights  51 to 68
                    extracted core, reltol 1e-4, eight segments
                    of 4 clocks
dynamics            both integrators with their OTAs, extracted   a1, dac1, g, a2, dac2, slew rates,    27 to 47
                    core, decisions forced from the ideal loop,   decay constants, dead times, t2,
                    20 clocks, 1 ns largest step                  alpha
comparator_figures  comparator and clock generator, a staircase   cmp_offset, cmp_noise (estimate)      10 to 12
                    of 36 decisions
ota_curve           both OTAs open loop with their CMFB, DC       e1, e2                                3
                    sweeps
noise               the noise bench's deck (.noise with the       n_ota1, n_ota2, n_rest; n_ktc from    2
                    switches held in phase 2)                     the capacitors
==================  ============================================  ====================================  ========

The offsets deck reads the calibration-state level at code 32 (R1) and at
its six single-bit neighbours (33, 34, 36, 40, 48 and 0), OTA1's own
offset as the summing-node difference at the end of phase 2, and the level
R2 with Cs1 and Cr switching while the core's short holds the coupling node.
The split of the summing-node offset over the switched top plates was read
once with 1 mV forced in series with OTA1's input (benches ``offsets`` and
``offsets_forced`` at tt): R1 moves by 1.502 and R2 by 2.699 a volt of
OTA1's offset, against 1.335 and 2.348 from the drawn capacitors alone,
because the extracted top-plate wiring switches with them. Hence
q_cal = R1 - 1.502 Vos and q_cs1 = R2 - R1 - 1.197 Vos, and the model
applies 1.502 Vos in calibration and 0.197 Vos plus Cs1's own share in
conversion.

The dynamics deck fits the settled moves of x1 and x2 (read at the end of
phase 1) against the sampled input, the decision and x2. g is taken from
the fit where its standard error is under a quarter of it, and is the
design's 2e-3 otherwise (at ss_cold, ss_hot and ff_hot, where the fit's
residual is larger). The slew rate is read on the largest phase-2 step,
the decay constant on the tail of that step, and the dead time is the time
that the output takes to come back to its start level after the
summing-node kick throws it the wrong way (76 % of the move at tt).

The comparator deck rises and falls through a staircase of input levels
(finest near zero) and takes the offset between the two thresholds, to
0.05 mV. Its noise is an estimate, because devices are silent in a
transient: the input pair's own gm and thermal noise density, saved in the
same run, integrated over the pair's integration window. The latch and the
reset noise of the inner nodes are left out, so it reads low, but the
comparator's noise reaches the input through both integrators and does not
move the SNDR (four times the figure moved it by 0.05 dB at tt).

The noise deck is the noise bench's own deck. Its .noise summary is split
into OTA1, OTA2 and the rest at the coupling node, before the high-pass
(the model applies the high-pass itself), and the kT/C of the sampled
capacitors is added as a fourth source. In the held phase OTA2's noise does
not reach x1, so its share reads zero, which is near its true share through
the first integrator's gain in band.

3. Records
----------

The SNDR row pools eight records of 16384 clocks, each after 1024 clocks of
lead-in, at -6 dBFS (0.4 V differential peak) on 40.234 kHz, the bin with a
prime number of cycles (103) nearest to 40 kHz. The records differ in the
tone's phase (eighths of a cycle) and in every noise seed, and the row's
figure is the ratio of the summed tone power to the summed in-band noise
power, with each record's own SNDR printed as the spread. The peak SNDR
comes from two records at each of nine levels from -20 to -1 dBFS. Seeds are
named after the source, the corner, the level and the record (for example
"model ota1 tt sndr -6 dBFS record 3"). A corner's 26 records take under
3 s; the decks take the rest of the bench's time.

The SNDR code was checked against the NTF's closed form: a tone plus white
noise shaped by the architecture's NTF reads within 0.2 dB of the closed
form without the resonator, and about 1 dB low with g = 2e-3, where the
Hann window leaks out-of-band noise into the notched band
(``tests/test_model.py``). deltasigma 0.2.2 installs from PyPI but does not
import with Python 3.11 and NumPy 2 (``np.float``, ``fractions.gcd``), and
pydsm does not build, so no outside implementation serves.

4. Figures at every corner
--------------------------

The model's rows at the four corners of the locked limits are listed in the
following table (``signoff sim signoff/honsa.toml model`` and ``agreement``
on 2026-12-22, the same figures as the CI run that the README names). Each
SNDR is the eight records pooled, with the lowest and highest record; the
agreement compares the RMS of x1, read at the end of phase 1 over the two
tone periods of the agreement bench, between the transistors (core
extracted) and the model fed the same tone with the parameters of its own
dynamics and OTA decks at that corner.

==========================================  ========  ========  ========  ========
Figure                                      tt        ss_cold   ss_hot    ff_hot
==========================================  ========  ========  ========  ========
sndr, -6 dBFS (dB)                          72.97     72.46     72.47     72.49
lowest and highest record (dB)              72.18,    71.07,    71.29,    71.32,
                                            74.86     74.64     74.31     73.74
peak_sndr (dB)                              75.88     76.87     75.86     75.61
at input level (dBFS)                       -2        -2.5      -2        -3
x1 RMS, transistors (mV)                    120.73    120.49    119.74    121.50
x1 RMS, model (mV)                          121.76    123.35    120.81    122.61
model_agreement (%)                         0.85      2.37      0.89      0.92
==========================================  ========  ========  ========  ========

The parameters behind these figures are listed in the following table.

===========================================  ========  ========  ========  ========
Figure                                       tt        ss_cold   ss_hot    ff_hot
===========================================  ========  ========  ========  ========
high-pass decay tclk/alpha (us)              19.24     19.26     19.27     18.96
a1                                           0.1592    0.1560    0.1577    0.1588
dac1 (mV)                                    127.0     125.0     126.1     125.8
g (design 2e-3 where the fit is unresolved)  0.00241   0.00200   0.00200   0.00200
a2                                           0.495     0.444     0.483     0.497
dac2 (mV)                                    127.0     121.2     124.8     127.5
OTA1 gain at 0 V (dB)                        59.1      60.2      56.8      57.7
OTA1 gain at +-0.3 V (dB)                    58.6      59.5      55.3      55.8
OTA2 gain at 0 V (dB)                        54.6      55.0      52.6      53.9
OTA2 gain at +-0.3 V (dB)                    54.5      54.8      52.1      53.8
OTA1 slew rate, x1 (V/us)                    13.1      8.3       10.3      18.8
tau1 (ns)                                    9.6       14.4      13.7      7.9
dead time 1 (ns)                             17.1      24.0      19.0      11.7
OTA2 slew rate, x2 (V/us)                    11.7      15.0      14.7      15.6
tau2 (ns)                                    13.0      27.5      19.3      10.0
dead time 2 (ns)                             12.5      15.0      13.0      8.9
phase-2 window (ns)                          72.1      72.1      72.1      72.1
vos1 (mV)                                    0.122     0.046     0.125     0.123
q_cal (mV)                                   0.410     0.134     0.235     0.548
q_cs1 (mV)                                   -0.210    0.240     -0.235    -0.366
trim w0 (mV)                                 0.693     0.705     0.664     0.687
trim w1 (mV)                                 1.356     1.282     1.322     1.349
trim w2 (mV)                                 2.70      2.57      2.60      2.75
trim w3 (mV)                                 5.43      5.13      5.08      5.59
trim w4 (mV)                                 10.93     10.51     10.51     11.33
trim w5 (mV)                                 22.34     21.04     21.49     23.46
comparator offset, added to x2 (mV)          0.025     0.025     0.025     0.025
comparator noise, estimate (uV)              402       331       438       484
noise, OTA1 (uV in band)                     38.3      35.7      41.0      44.6
noise, rest of the circuit (uV)              10.6      9.0       10.6      16.5
noise, kT/C (uV)                             27.0      25.3      28.9      28.9
noise, total at the coupling node (uV)       48.1      44.6      51.3      55.6
===========================================  ========  ========  ========  ========

5. What the model leaves out
----------------------------

The model carries what the rows need and leaves out the following.

- Phase 1 settles completely, on both integrators and on Cs2's sample of x1.
- The settling is slew, dead time and one exponential. At tt the dynamics
  deck reads 0.56 % of the largest move of x1 still to come at the end of
  phase 2, where the model gives 0.34 %; at ss_cold 3.05 % against 4.80 %;
  at ff_hot 0.55 % against 0.03 %, where x1 also moves in phase 1. With the
  parameters of tt, a quarter of OTA1's slew rate or three times tau1 moves
  the model's SNDR by less than 0.5 dB, because all but the input
  capacitors' share of an unfinished move is finished in phase 1.
- The sampling switches' distortion and the DAC's signal-dependent residue
  (the switches bench bounds both to 0.1 %).
- Leakage of the pseudo-resistors, and every noise source as anything but
  white in the band.
- The comparator's hysteresis (zero to 0.05 mV) and metastability.
- Clock jitter and the reference's own noise beyond the noise bench.

6. Planted fault
----------------

``tests/faults/half_cd2.patch`` draws the second integrator's DAC
capacitor Cd2 at 40 fF, the size for b2 = a1 a2 instead of 2 a1 a2. The
dynamics deck then reads a DAC move of x2 of 62.4 to 64.3 mV (against 121
to 128 mV), and the model's loop loses its margin: the SNDR row reads
40.5 dB at tt, 47.0 dB at ss_cold, 43.7 dB at ss_hot and 43.6 dB at ff_hot
(the faults check of the CI run that the README names). Slips in the OTAs move the model much less. Half
of OTA1's slew rate, which a tail at half its current would give, moves the
SNDR at tt by 0.3 dB. An OTA1 input pair of a tenth of its width raises the
noise bench to 77 to 83 uV and leaves the model at 70.1 to 70.2 dB (tt and
ff_hot). OTA2's cascode-bias resistor at a tenth of its length (OTA2's gain
25 to 28 dB) leaves 69.7 to 70.8 dB (tt and ss_cold). Each was run on a
patched copy and none is committed.

7. Model against the transistor record
--------------------------------------

``make model-check`` runs the conversion record at tt (2048 clocks after
16 of lead-in, -6 dBFS at 40.625 kHz in cosine phase, the extracted core)
at the sign-off settings and at the reference setting, then the model at tt
on the same input from its own decks, without and with its noise. The run
of 2026-12-22 gave the SNDRs in the following table.

======================================================  ========
Record                                                  SNDR (dB)
======================================================  ========
transistors, sign-off settings (151045 steps, 2183 s)   75.04
transistors, reference setting (553206 steps, 7010 s)   75.26
model without noise                                     74.52
model with noise (seeds named "model check")            70.03
======================================================  ========

The model without noise reads 0.5 dB below the sign-off record and 0.7 dB
below the reference record. That is inside the spread of a single record of
2048 clocks, about 2.3 dB in the ideal loop (architecture, section 4): the
same model without noise, on the same tone started in eight phases an eighth
of a cycle apart with Cc at its steady charge, reads 70.9 to 77.1 dB (the
same bench prints the spread). The bitstreams differ from the first decision on, because the
loop is chaotic and the model's coefficients differ from the circuit's by a
few per mille, so only the spectra compare. They are plotted side by side in
``doc/model_check.png``, which the bench writes: the band's floor and the
notch of the resonator near 32 kHz fall together, and above the band the
shaped noise of all four follows the same slope.

The transistor records carry no noise, because the devices are silent in a
transient. The model with its noise is what the sndr row judges: 4.5 dB
below the same record without it on this tone, where the eight records of
the row read 72.97 dB at tt.

.. image:: model_check.png
