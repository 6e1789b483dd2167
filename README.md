# Honsa

Honsa is a microwatt second-order delta-sigma modulator on IHP SG13G2
(`sg13_lv` devices) for one receive channel of a 40 kHz air-coupled
ultrasonic ranging chip. It is designed to convert a differential echo of up
to 0.8 V peak over 20 to 50 kHz at a 6.4 MHz clock into a 1-bit stream, from
a 1.08 to 1.32 V supply and from -10 to 70 C, and to trim its own offset at
power-up; the table below says how much of that is shown so far. The echo is AC-coupled on chip: the sampling capacitor's
switched-capacitor resistance against the 50 pF coupling capacitor sets the
high-pass corner near 8 kHz, whatever the pseudo-resistors do.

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

The following table gives each row of the specification as it stands, at
its worst corner, on the schematic with junction areas and wire estimates.
Each figure comes from `signoff sim signoff/honsa.toml BENCH` at the corners
of the locked limits (tt; ss, 1.08 V, -10 C and 70 C; ff, 1.32 V, 70 C),
run on 2026-12-21 on the committed circuit; `signoff run` in `.ci/run`
judges the same rows. In the conversion run the bench's plot step failed
for want of matplotlib in that shell (`make install` provides it), so its
two figures were read from the run's folder by the bench's own code. Rows
marked open are not met and stand in `signoff/pending` with their reason.

| Row | Limit | Figure (worst corner) | Bench | Status |
|---|---|---|---|---|
| conversion_tt, SNDR at tt | at least 66 dB | 74.6 dB (2048 clocks, -6 dBFS at 40.625 kHz) | conversion | met |
| power at tt, with the tone | at most 90 uW | 69.7 uW (VDD, VREFP and VREFN) | conversion | met |
| conversion, tone gain | -1 to 1 dB | -0.31 dB (ss_cold; -0.22 tt, -0.26 ss_hot, -0.23 ff_hot) | agreement | met |
| highpass, decay constant | at least 16 us | 19.37 us (ff_hot; 19.40 tt, 19.44 ss_cold, 19.43 ss_hot) | highpass | met |
| noise, input-referred | at most 60 uV | 62.0 uV (ff_hot; 51.2 tt, 47.6 ss_cold, 54.7 ss_hot) | noise | open |
| offset_untrimmed, 3 sigma about the mean | within 18 mV | 2.25 mV (ss_hot, 30 samples, 8-clock window; 3 sigma 1.46 to 1.87 mV) | offset | met |
| ota1_phase_margin | at least 60 deg | 69.4 deg (ss_cold) | stability | met |
| ota1_cm_phase_margin | at least 45 deg | 91.8 deg (ss_cold) | stability | met |
| ota2_phase_margin | at least 60 deg | 74.0 deg (ss_cold) | stability | met |
| ota2_cm_phase_margin | at least 45 deg | 86.8 deg (ss_cold) | stability | met |
| bias_startup | at most 40 us | 0.59 us (ss_hot) | startup | met |
| model_agreement, sndr, peak_sndr | 10 %, 66 dB, 72 dB stretch | model not built | | open |
| residual_offset, enable_to_done | 1 mV, 1500 us | calibration bench not built | | open |
| logic_bench, logic_reset, flow_violations, flow_slack | zero, zero, zero, 0 ns | FSM and flow not built | | open |

The project's own rows, which the locked limits do not hold, are given in
the following table from the same runs.

| Row | Limit | Figure (worst corner) | Bench |
|---|---|---|---|
| soak_wrong_decisions, 200 decisions from 3 uV to 30 mV | none from 1 mV up | 0 at every corner | soak |
| soak_unsettled_outputs, bs between 10 and 90 % in phase 2 | none | 0 at every corner | soak |
| soak_decision_time, end of phase 2 to bs settled | at most 15 ns | 14.2 ns (ss_hot) | soak |
| cd1_residue_refp, refn and cd2_residue_refp, refn | within 0.4 mV | 0.17 mV (ss_cold) | switches |
| trim_carry and trim_step, codes 31 to 32 and 32 to 33 | 0.33 to 1 mV | 0.55 to 0.79 mV (both extremes at ss_hot) | switches |
| trim_range_low and trim_range_high | at least 20 mV | 20.63 mV (code 63, ss_cold) | switches |
| cs1_sampling_gain at the -6 dBFS peak | within 0.1 % | 0.076 % (ss_cold) | switches |

The spectrum of the conversion record at tt (Hann window, 2048 clocks, the
band shaded) is in `doc/spectrum_tt.png`, a copy of the plot that the
conversion bench writes and `make sim` leaves in `build/spectrum.png`.

![Spectrum of the bitstream at tt](doc/spectrum_tt.png)

The planted fault (NMOS cascodes of the OTA drawn 5 um long) is caught by
the ota1_phase_margin row. The comparator ran 3000 decisions at every corner
(`make soak`) with no wrong decision and no unsettled output; the worst
decision time was 14.83 ns at ss_hot.

## 3. Use

Two commands cover the design:

```
make sim      # installs the Python packages, runs the whole modulator at tt,
              # prints SNDR and power, writes build/spectrum.png
make check    # tests, then `signoff run` on every configuration in signoff/
```

`make soak` runs the comparator for 3000 decisions at every corner and
`make accuracy` compares the integrator outputs at the sign-off settings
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
