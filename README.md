# Honsa

Honsa is a microwatt second-order delta-sigma modulator on IHP SG13G2
(`sg13_lv` devices) for one receive channel of a 40 kHz air-coupled
ultrasonic ranging chip. It is designed to convert a differential echo of up
to 0.8 V peak over 20 to 50 kHz at a 6.4 MHz clock into a 1-bit stream, from
a 1.08 to 1.32 V supply and from -10 to 70 C, and to trim its own offset at
power-up; the table below says how much of that is shown so far. The echo
is AC-coupled on chip: the sampling capacitor's switched-capacitor
resistance against the 62.5 pF coupling capacitor sets the high-pass corner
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
transistor-level top. The comparator decides as phase 2 ends and writes bs
into a latch that is open only while p1 is high. The calibration FSM is not
built yet, so the transistor benches drive `cal` and `trim` as the FSM holds
them after `done`.

## 2. Results

The following table gives each row of the specification at its worst
corner, on the schematic with junction areas and wire estimates, with its
margin to the limit. Each figure comes from
`signoff sim signoff/honsa.toml BENCH` at the corners of the locked limits
(tt; ss, 1.08 V, -10 C and 70 C; ff, 1.32 V, 70 C), run on 2026-12-21 on the
committed circuit; `signoff run` in `.ci/run` judges the same rows. Rows
marked open are not met or not built, and stand in `signoff/pending` with
their reason.

| Row | Limit | Worst figure | Worst corner | Margin | Bench | Status |
|---|---|---|---|---|---|---|
| conversion_tt, SNDR | at least 66 dB | 68.48 dB (2048 clocks, -6 dBFS at 40.625 kHz) | tt | 2.48 dB | conversion | met |
| power, with the tone | at most 90 uW | 80.73 uW (VDD, VREFP and VREFN) | tt | 9.27 uW | conversion | met |
| conversion, tone gain | -1 to 1 dB | -0.311 dB | ss_cold | 0.69 dB | agreement | met |
| highpass, decay constant | at least 16 us | 19.40 us | ff_hot | 3.40 us | highpass | met |
| noise, input-referred | at most 60 uV | 55.14 uV | ff_hot | 4.86 uV | noise | met |
| offset_untrimmed, 3 sigma about the mean | within 18 mV | -2.58 mV (30 samples) | ss_cold | 15.42 mV | offset | met |
| ota1_phase_margin | at least 60 deg | 69.48 deg | ss_cold | 9.48 deg | stability | met |
| ota1_cm_phase_margin | at least 45 deg | 97.28 deg | ss_cold | 52.3 deg | stability | met |
| ota2_phase_margin | at least 60 deg | 73.00 deg | ff_hot | 13.0 deg | stability | met |
| ota2_cm_phase_margin | at least 45 deg | 83.09 deg | ss_cold | 38.1 deg | stability | met |
| bias_startup | at most 40 us | 0.588 us | ss_hot | 39.4 us | startup | met |
| model_agreement, sndr, peak_sndr | 10 %, 66 dB, 72 dB stretch | model not built | | | | open |
| residual_offset, enable_to_done | 1 mV, 1500 us | calibration bench not built | | | | open |
| logic_bench, logic_reset, flow_violations, flow_slack | zero, zero, zero, 0 ns | FSM and flow not built | | | | open |

The figures at every corner are listed in the following table.

| Row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion, tone gain (dB) | -0.216 | -0.311 | -0.242 | -0.222 |
| highpass (us) | 19.45 | 19.46 | 19.50 | 19.40 |
| noise (uV) | 47.54 | 44.33 | 50.84 | 55.14 |
| offset_untrimmed, 3 sigma about the mean (mV) | -0.60 to 1.37 | -2.58 to 1.72 | -0.50 to 1.67 | -0.62 to 1.44 |
| ota1_phase_margin (deg) | 77.03 | 69.48 | 73.49 | 74.58 |
| bias_startup (us) | 0.52 | 0.58 | 0.59 | 0.52 |

The project's own rows, which the locked limits do not hold, are given in
the following table from the same runs. The last two lines come from
`signoff/honsa_crossings.toml`, which holds crossed corners that the locked
corners do not visit (`doc/corners.rst`). The soak figures come from runs
made earlier the same day on the comparator and clock generator that are
committed, which the OTA1 change of design failures, section 20 does not
reach. `.ci/run` on a clean clone on 2026-12-21 read the same worst figure
for every row of the first table of this section and of the following one.

| Row | Limit | Worst figure | Worst corner | Margin | Bench |
|---|---|---|---|---|---|
| soak_wrong_decisions, 200 decisions from 3 uV to 30 mV | none from 1 mV up | 0 | every corner | | soak |
| soak_unsettled_outputs, bs between 10 and 90 % in phase 2 | none | 0 | every corner | | soak |
| soak_decision_time, end of phase 2 to bs settled | at most 15 ns | 14.18 ns | ss_hot | 0.82 ns | soak |
| cd1_residue_refp, refn and cd2_residue_refp, refn | within 0.4 mV | 0.153 mV | ss_cold | 0.25 mV | switches |
| trim_carry and trim_step, codes 31 to 32 and 32 to 33 | 0.33 to 1 mV | 0.755 mV (carry) | ss_hot | 0.245 mV | switches |
| trim_range_low and trim_range_high | at least 20 mV | 20.40 mV (code 63) | ss_cold | 0.40 mV | switches |
| cs1_sampling_gain at the -6 dBFS peak | within 0.1 % | 0.056 % | ss_cold | 0.044 % | switches |
| ota1_swing_gain, outputs at +-0.18 V a side | at least 50 dB | 54.49 dB | ss_hot | 4.49 dB | ota |
| vcmi_wait_error, after the 1024-clock calibration wait | within 0.1 mV | 0.0085 mV | ss_cold | 0.092 mV | refgen |
| crossed_soak_*, as the soak rows | as the soak rows | 0, 0 and 10.37 ns | sf_hot_high | 4.6 ns | soak |
| crossed_ota1_swing_gain | at least 50 dB | 52.61 dB | ss_hot_bcs | 2.61 dB | ota |

The settling bench, which has no row, leaves 0.87% of the worst phase-2
charge (the -6 dBFS peak against the opposite bit, 0.3 pC a side) on the
input capacitors at the end of phase 2 at ss_cold, 0.41% at ss_hot, 0.043%
at tt and 0.002% at ff_hot (`signoff sim benches/crossings.toml settling`,
whose first four corners are the locked ones; design failures, section 19).

The spectrum of the conversion record at tt (Hann window, 2048 clocks, the
band shaded) is in `doc/spectrum_tt.png`, a copy of the plot that the
conversion bench writes and `make sim` leaves in `build/spectrum.png`, from
the conversion run at tt of 2026-12-21 that gives the SNDR above. The same
bench gave 71.07 dB before OTA1's PMOS sources went to the lower density
(design failures, section 20). The band holds ten bins of the record and
no harmonic of the tone; the 2.6 dB between the two runs was not traced
further.

![Spectrum of the bitstream at tt](doc/spectrum_tt.png)

The planted fault (NMOS cascodes of OTA1 drawn 5 um long) is caught by the
ota1_phase_margin row (34.5 deg at ss_cold with the fault, stability bench).
The comparator ran 3000 decisions at every corner (`make soak`, on the
comparator and clock generator that are still committed) with no wrong
decision and no unsettled output; the worst decision time was 14.83 ns at
ss_hot.

## 3. Use

Two commands cover the design:

```
make sim      # installs the Python packages, runs the whole modulator at tt,
              # prints SNDR and power, writes build/spectrum.png
make check    # tests, then `signoff run` on every configuration in signoff/
```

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
`$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the
sign-off command installed on the machine. `signoff run` judges every row
against the locked limits in `signoff/honsa.limits.toml`; its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## 5. Documents

- `doc/design_review.rst`: failing cases found in the plan and in the first
  cut, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while building, with cause and fix.
- `doc/simulation_cost.rst`: the cost of the whole modulator in ngspice, the
  front end and the numerical settings.
- `doc/corners.rst`: the crossed corners and each block's worst figure there.
- `doc/noise.rst`: the noise row, its contributions by device and mechanism,
  and the clocked weighting of the summing-node current.
- `doc/calibration.rst`: the calibration sequence and the wait before the
  search.
