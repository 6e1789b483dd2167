# Honsa

Honsa is a microwatt second-order delta-sigma modulator on IHP SG13G2
(`sg13_lv` devices) for one receive channel of a 40 kHz air-coupled
ultrasonic ranging chip. It is designed to convert a differential echo of up
to 0.8 V peak over 20 to 50 kHz at a 6.4 MHz clock into a 1-bit stream, from
a 1.08 to 1.32 V supply and from -10 to 70 C, and to trim its own offset at
power-up; the tables below say how much of that is shown so far. The echo
is AC-coupled on chip: the sampling capacitor's switched-capacitor
resistance against the 71.3 pF coupling capacitor sets the high-pass corner
near 8 kHz, whatever the pseudo-resistors do.

## 1. Block diagram

```
 LNA (Rs) ──Cc──┬─ xin ──[Cs1, Cd1, Cr, trim]── OTA1 ─ x1 ──[Cs2, Cd2]── OTA2 ─ x2 ─┬─ StrongARM, latch ─┬── bs
                │  pseudo-R, cal short       ▲     Ci1                  Ci2         │                   │
                └─ VCMI                      └──── Cr (g = 2e-3) ◄──────────────────┘                   │
                                             DAC (VREFP/VREFN) ◄────────────────────────────────────────┘
 refgen: VREFP/VREFN ladder ─ VCMI VCMD VCMO VTP VTN     bias: beta multiplier ─ ibias1 ibias2
 clkgen: ph1/ph2 ─ p1 p1d p2 p2d, gated p1c/p2c, DAC selects, comparator clock (not p2)
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, with
the reason for each size beside the device. `spice/honsa_dsm.spice` is the
transistor-level top. The first integrator core (`integ1_core`: Cc, the
pseudo-resistors, the calibration short, Cs1, Cd1, Cr, Ci1, the trim arrays
and their switches) is drawn by `layout/integ1_core.py`, and every bench
that holds it simulates its extracted netlist; the other blocks are still
schematics. The comparator decides as phase 2 ends and writes bs
into a latch that is open only while p1 is high. The calibration FSM is not
built yet, so the transistor benches drive `cal` and `trim` as the FSM holds
them after `done`.

A real-number model of the modulator (`model/honsa_dsm.sv`, one clock a
step) carries the records that a transistor run cannot: the SNDR row over
eight records of 16384 clocks and the sweep of input level. It takes OTA
gain against swing, slew rate, dead time and settling, the loop's
coefficients, the coupling network, OTA1's offset and the switch charges in
each state, the signed trim weights, the comparator's offset and noise, and
the circuit's noise from short decks that the same sign-off run simulates
at each corner (`doc/model.rst`).

## 2. Results

The following table gives each row of the specification at its worst
corner, with its margin to the limit and the view it was simulated on.
"Core extracted" means the drawn first integrator core, extracted with
capacitance by `signoff`, with every other block (OTA1 among them) as its
schematic with junction areas and wire estimates. Each figure comes from
`signoff run signoff/honsa.toml` in `.ci/run` on a clean clone of 8f426ff
(2026-12-22, 140.6 CPU-minutes, 2214 s) at the corners of the locked
limits (tt; ss, 1.08 V, -10 C and 70 C; ff, 1.32 V, 70 C). Rows marked open
are not met or not built, and stand in `signoff/pending` with their reason.

| Row | Limit | Worst figure | Worst corner | Margin | Bench | View | Status |
|---|---|---|---|---|---|---|---|
| conversion_tt, SNDR | at least 66 dB | 75.04 dB (2048 clocks, -6 dBFS at 40.625 kHz) | tt | 9.04 dB | conversion | core extracted | met |
| power, with the tone | at most 90 uW | 81.48 uW (VDD, VREFP and VREFN) | tt | 8.52 uW | conversion | core extracted | met |
| conversion, tone gain | -1 to 1 dB | -0.275 dB | ss_cold | 0.73 dB | agreement | core extracted | met |
| highpass, decay constant | at least 16 us | 18.92 us | ff_hot | 2.92 us | highpass | core extracted | met |
| highpass, drawn core alone (honsa_core) | at least 16 us | 19.33 us | ff_hot | 3.33 us | highpass_core | core extracted, sources around it | met |
| noise, input-referred, an estimate | at most 60 uV | 57.13 uV | ff_hot | 2.87 uV | noise | core extracted, OTA1 schematic | met |
| offset_untrimmed, 3 sigma about the mean | within 18 mV | 2.66 mV (30 samples) | ss_cold | 15.34 mV | offset | core extracted | met |
| ota1_phase_margin | at least 60 deg | 73.01 deg | ss_cold | 13.0 deg | stability | core extracted | met |
| ota1_cm_phase_margin | at least 45 deg | 96.72 deg | ss_cold | 51.7 deg | stability | core extracted | met |
| ota2_phase_margin | at least 60 deg | 75.67 deg | ff_hot | 15.7 deg | stability | core extracted | met |
| ota2_cm_phase_margin | at least 45 deg | 83.19 deg | ss_cold | 38.2 deg | stability | core extracted | met |
| bias_startup | at most 40 us | 0.588 us | ss_hot | 39.4 us | startup | schematic | met |
| sndr, -6 dBFS near 40 kHz, eight records of 16384 clocks | at least 66 dB | 72.46 dB (records 71.07 to 74.64 dB) | ss_cold | 6.46 dB | model | model, from the blocks with the core extracted | met |
| peak_sndr (stretch), two records at each of nine levels | at least 72 dB | 75.61 dB at -3 dBFS | ff_hot | 3.61 dB | model | model | met, gates nothing |
| model_agreement, x1 RMS over two tone periods | at most 10 % | 2.37 % | ss_cold | 7.63 % | agreement | model against core extracted | met |
| residual_offset, enable_to_done | 1 mV, 1500 us | calibration bench not built | | | | | open |
| logic_bench, logic_reset, flow_violations, flow_slack | zero, zero, zero, 0 ns | FSM and flow not built | | | | | open |

The figures at every corner are listed in the following table, from the
same runs.

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion, tone gain (dB) | -0.215 | -0.275 | -0.232 | -0.214 |
| sndr, model (dB) | 72.97 | 72.46 | 72.47 | 72.49 |
| peak_sndr, model (dB) | 75.88 | 76.87 | 75.86 | 75.61 |
| model_agreement (%) | 0.85 | 2.37 | 0.89 | 0.92 |
| highpass, first integrator (us) | 19.27 | 19.53 | 19.67 | 18.92 |
| highpass, drawn core alone (us) | 19.61 | 19.80 | 19.82 | 19.33 |
| noise (uV) | 49.26 | 45.70 | 52.52 | 57.13 |
| offset_untrimmed, 3 sigma about the mean (mV) | -0.70 to 1.93 | -1.92 to 2.66 | -1.36 to 1.95 | -0.74 to 2.03 |
| ota1_phase_margin (deg) | 78.60 | 73.01 | 76.76 | 76.36 |
| bias_startup (us) | 0.52 | 0.58 | 0.59 | 0.52 |

The conversion record at tt also runs at the reference setting of the
simulation cost note (reltol 1e-4, trtol 7, no step limit) with `make
reference`, outside CI, because a record at the sign-off settings can read
several dB below the circuit (design review, D1). The row reads the record
at the sign-off settings. On the committed circuit the reference record read
75.26 dB and 81.44 uW (553206 accepted steps, 8199 s of analysis, `make
reference` on 2026-12-22), against 75.04 dB and 81.48 uW at the sign-off
settings: with the 7 ns largest step the two settings differ by 0.22 dB,
where the review had found 5.8 dB without it.
`make model-check` (2026-12-22) reran both records, which read the same
figures (the reference in 7010 s of analysis), and the model without its
noise on the same input at tt read 74.52 dB, inside the 70.9 to 77.1 dB
that it reads over eight phases of the same tone (model note, section 7).

The model's parameters at each corner are listed in the following table,
from the model bench's own decks in the same runs (every parameter and the
decks behind it are in `doc/model.rst`). The SNDR row pools eight records,
and the figure of each record is printed beside it; the agreement row
compares the RMS of x1 at the end of phase 1 over two tone periods, the
model fed the same tone with the gain, settling, DAC and coupling
parameters of its own decks at that corner.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| high-pass decay tclk/alpha (us) | 19.24 | 19.26 | 19.27 | 18.96 |
| a1 | 0.1592 | 0.1560 | 0.1577 | 0.1588 |
| dac1 (mV) | 127.0 | 125.0 | 126.1 | 125.8 |
| g (design 2e-3 where the fit is unresolved) | 0.00241 | 0.00200 | 0.00200 | 0.00200 |
| a2 | 0.495 | 0.444 | 0.483 | 0.497 |
| dac2 (mV) | 127.0 | 121.2 | 124.8 | 127.5 |
| OTA1 gain at +-0.3 V (dB) | 58.6 | 59.5 | 55.3 | 55.8 |
| OTA2 gain at +-0.3 V (dB) | 54.5 | 54.8 | 52.1 | 53.8 |
| OTA1 slew rate, x1 (V/us) | 13.1 | 8.3 | 10.3 | 18.8 |
| tau1 (ns) | 9.6 | 14.4 | 13.7 | 7.9 |
| dead time 1 (ns) | 17.1 | 24.0 | 19.0 | 11.7 |
| OTA2 slew rate, x2 (V/us) | 11.7 | 15.0 | 14.7 | 15.6 |
| tau2 (ns) | 13.0 | 27.5 | 19.3 | 10.0 |
| dead time 2 (ns) | 12.5 | 15.0 | 13.0 | 8.9 |
| vos1 (mV) | 0.122 | 0.046 | 0.125 | 0.123 |
| q_cal (mV) | 0.410 | 0.134 | 0.235 | 0.548 |
| q_cs1 (mV) | -0.210 | 0.240 | -0.235 | -0.366 |
| trim w0 (mV) | 0.693 | 0.705 | 0.664 | 0.687 |
| trim w5 (mV) | 22.34 | 21.04 | 21.49 | 23.46 |
| comparator offset, added to x2 (mV) | 0.025 | 0.025 | 0.025 | 0.025 |
| comparator noise, estimate (uV) | 402 | 331 | 438 | 484 |
| noise, total at the coupling node (uV) | 48.1 | 44.6 | 51.3 | 55.6 |

The drawn core is signed off on its own by `signoff run
signoff/honsa_core.toml` (SIGNOFF PASS in the same CI run). Its figures are
listed in the following table; the layout note gives the floorplan, the
matching and the wiring.

| Figure | Value |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen | 371 devices and 38 ports match |
| integ1_core.area_um2 | 206,262 um2 (two Cc arrays of 71.3 pF take 99,500 um2) |
| integ1_core.wiring_fF | 2602 fF of extracted wiring (943 fF of it on the LNA sheets of Cc) |

![Layout of the first integrator core](doc/layout.png)

The project's own rows, which the locked limits do not hold, are given in
the following table from the same CI run. The last two lines come from
`signoff run signoff/honsa_crossings.toml`, which holds crossed corners that
the locked corners do not visit (`doc/corners.rst`).

| Row | Limit | Worst figure | Worst corner | Margin | Bench |
|---|---|---|---|---|---|
| soak_wrong_decisions, 200 decisions from 3 uV to 30 mV | none from 1 mV up | 0 | every corner | | soak |
| soak_unsettled_outputs, bs between 10 and 90 % in phase 2 | none | 0 | every corner | | soak |
| soak_decision_time, end of phase 2 to bs settled | at most 15 ns | 14.82 ns | ss_hot | 0.18 ns | soak |
| soak_sequence_wrong_decisions, 120 large differences each followed by a small one | none from 1 mV up | 0 | every corner | | soak_sequence |
| cd1_residue_refp, refn and cd2_residue_refp, refn | within 0.4 mV | 0.193 mV | ss_cold | 0.21 mV | switches |
| trim_carry, codes 31 to 32 | 0.33 to 0.8 mV | 0.787 mV (0.468 at ss_cold) | ff_hot | 0.013 mV | switches |
| trim_step, codes 32 to 33 | 0.33 to 1 mV | 0.532 mV | ff_hot | 0.20 mV | switches |
| trim_range_low and trim_range_high | at least 20 mV | 20.66 mV (code 63) | ss_hot | 0.66 mV | switches |
| cs1_sampling_gain at the -6 dBFS peak | within 0.1 % | 0.056 % | ss_cold | 0.044 % | switches |
| ota1_swing_gain, outputs at +-0.18 V a side | at least 50 dB | 54.49 dB | ss_hot | 4.49 dB | ota |
| vcmi_wait_error, after the 1024-clock calibration wait | within 0.1 mV | 0.039 mV | ss_cold | 0.061 mV | refgen |
| crossed_soak_*, as the soak rows | as the soak rows | 0, 0 and 10.73 ns | ff_hot_wcs | 4.27 ns | soak |
| crossed_ota1_swing_gain | at least 50 dB | 52.61 dB | ss_hot_bcs | 2.61 dB | ota |

The trim levels come from the drift of x1 over 16 clocks at each code,
read at reltol 1e-4, and the carry reads 0.69, 0.47, 0.70 and 0.79 mV at
tt, ss_cold, ss_hot and ff_hot. The same bench at reltol 1e-5 read 0.65,
0.56, 0.66 and 0.80 mV, and with its first window started 16 clocks later
as well 0.64, 0.46, 0.63 and 0.68 mV (copies of the bench in build/,
2026-12-22): the ff_hot figure near the bound comes from the first window's
start, and the ss_cold one from the simulator's tolerance. The extracted
capacitances put the carry at 0.78 (p) and 0.90 (n) of bit 0 (layout note,
section 2). The bench runs at reltol 1e-4 for the CI's CPU time.

The settling bench, which has no row, leaves 0.11 % of the worst phase-2
charge (the -6 dBFS peak against the opposite bit, 0.3 pC a side) on the
input capacitors at the end of phase 2 at tt, 1.36 % at ss_cold, 0.72 % at
ss_hot and 0.010 % at ff_hot (`signoff sim benches/crossings.toml settling`
at the four locked corners, 2026-12-22), against 0.04, 0.87, 0.41 and
0.002 % on the schematic core: the drawn core's wiring on the summing
nodes slows the settling.

The spectrum of the conversion record at tt (Hann window, 2048 clocks, the
band shaded) is in `doc/spectrum_tt.png`, a copy of the plot that the
conversion bench wrote in a sign-off run of the same circuit on 2026-12-22,
which read the same SNDR. The band holds ten
bins of the record and no harmonic of the tone.

![Spectrum of the bitstream at tt](doc/spectrum_tt.png)

Three planted faults are caught. The NMOS cascodes of OTA1 drawn 5 um long
fail ota1_phase_margin (41.3 deg at ss_cold, stability bench, core
extracted). The trim map's inner dummy typed as a unit of bit 0 fails LVS
of the drawn core (bit 0 of two units against one). The second
integrator's Cd2 drawn at 40 fF, the size for b2 = a1 a2 instead of
2 a1 a2, halves the DAC move of x2 that the model bench's dynamics deck
reads, and the model's SNDR falls to 40.5 dB at tt and 47.0 dB at ss_cold
(model note, section 5). All three are `[[fault]]` entries that `signoff
run` applies to a copy.

## 3. Use

Two commands cover the design:

```
make sim      # installs the Python packages, draws the core, runs the whole
              # modulator at tt, prints SNDR and power, writes build/spectrum.png
make check    # tests, the core's layout, then `signoff run` on every
              # configuration in signoff/
```

`make layout` writes the core's GDS to `build/layout/integ1_core.gds`, and
`make picture` renews `doc/layout.png`. `make reference` runs the
conversion record at the reference setting (about two hours on one core).
`make model` builds the modulator model with Verilator into `build/model/`,
which the benches use while it is newer than the model's sources, and
`make model-check` compares the model with the conversion records at the
sign-off and the reference settings (model note, section 7).

`make soak` runs the comparator for 3000 decisions at every corner,
`make crossings` runs each block's shortest bench at the ten crossed
corners of the corner note, and `make accuracy` compares the integrator outputs at the sign-off settings
with a tight reference (simulation cost note). `make tables` sweeps the
gm/ID and inverter delay tables that `sizing/ota.py` and `sizing/delay.py`
size from.

## 4. Tools

The project needs ngspice 45 and its shared library libngspice (the long
transients run through `honsa/frontend.py`, which restarts a retried
Newton step from the last accepted solution), the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with numpy, matplotlib, pytest and gdstk, Verilator (the model's
build for the benches) and Icarus Verilog (the model's tests), KLayout
(the kit's PCells and the picture), Magic and Netgen (which `signoff` runs
for LVS and extraction), and `signoff`, the sign-off command installed on
the machine. `signoff run` judges every row against the locked limits in
`signoff/honsa.limits.toml` and, for the drawn core,
`signoff/honsa_core.limits.toml`; its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

The model's tests would check the project's SNDR code against an outside
delta-sigma package from PyPI. deltasigma 0.2.2 installs but does not import
with Python 3.11 and NumPy 2, and pydsm does not build its wheel, so the
tests use the closed form of the NTF instead.

## 5. Documents

- `doc/layout.rst`: the drawn first integrator core, its matching, its
  wiring and its checks.
- `doc/design_review.rst`: failing cases found in the plan, in the first
  cut and in the corners work, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while building, with cause and fix.
- `doc/model.rst`: the modulator model, its equations, its parameters at
  every corner, what it leaves out and its comparison with the transistors.
- `doc/simulation_cost.rst`: the cost of the whole modulator in ngspice, the
  front end and the numerical settings.
- `doc/corners.rst`: the crossed corners and each block's worst figure there.
- `doc/noise.rst`: the noise row, its contributions by device and mechanism,
  and the clocked weighting of the summing-node current.
- `doc/calibration.rst`: the calibration sequence, the waits before the
  search and after the release.
