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
 LNA (Rs) ──Cc──┬─ xin ──[Cs1, Cd1, Cr, trim]── OTA1 ─ x1 ──[Cs2, Cd2]── OTA2 ─ x2 ─┬─ StrongARM+SR ─┬── bs
                │  pseudo-R, cal short       ▲     Ci1                  Ci2         │                │
                └─ VCMI                      └──── Cr (g = 2e-3) ◄──────────────────┘                │
                                             DAC (VREFP/VREFN) ◄─────────────────────────────────────┘
 refgen: VREFP/VREFN ladder ─ VCMI VCMD VCMO VTP VTN     bias: beta multiplier ─ ibias1 ibias2
 clkgen: ph1/ph2 ─ p1 p1d p2 p2d, gated p1c/p2c, DAC selects, comparator clock
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, with
the reason for each size beside the device. `spice/honsa_dsm.spice` is the
transistor-level top. The calibration FSM is not built yet, so the
transistor benches drive `cal` and `trim` as the FSM holds them after `done`.

## 2. Results

The following table gives each row of the specification as it stands. The
figures come from `signoff run signoff/honsa.toml`, run by `.ci/run` on a
clean clone on 2026-12-20 (53 minutes of wall time), on the schematic with
junction areas and wire estimates. Rows
marked open are not met and stand in `signoff/pending` with their reason.

| Row | Limit | Figure | Status |
|---|---|---|---|
| conversion_tt, SNDR at tt | at least 66 dB | no figure: the transient stops with "timestep too small" at clock 435 of 2064 | open |
| power at tt | at most 90 uW | no figure: same run | open |
| conversion, tone gain at every corner | -1 to 1 dB | stops at ss_cold and ss_hot; tt and ff_hot not finished in 30 min | open |
| model_agreement | at most 10 % | model not built | open |
| highpass, decay constant | at least 16 us | stops at tt | open |
| sndr, peak_sndr (model) | 66 dB, 72 dB stretch | model not built | open |
| noise, input-referred | at most 60 uV | 51.2 (tt), 54.8 (ss_hot), 62.0 (ff_hot) uV; ss_cold does not converge | open |
| ota1_phase_margin | at least 60 deg | 69.4 deg (ss_cold) | met |
| ota1_cm_phase_margin | at least 45 deg | 92.8 deg (ss_cold) | met |
| ota2_phase_margin | at least 60 deg | 74.0 deg (ss_cold) | met |
| ota2_cm_phase_margin | at least 45 deg | 86.8 deg (ss_cold) | met |
| bias_startup | at most 40 us | 0.64 us (ss_hot) | met |
| enable_to_done | at most 1500 us | calibration bench not built | open |
| offset_untrimmed, 3 sigma | within 18 mV | 1.3 (tt), 85.7 (ss_cold), 43.1 (ss_hot), 1.5 (ff_hot) mV | open |
| residual_offset | at most 1 mV | calibration bench not built | open |
| logic_bench, logic_reset, flow_violations, flow_slack | zero, zero, zero, 0 ns | FSM and flow not built | open |

The planted fault (NMOS cascodes of the OTA drawn 5 um long) is caught by
the ota1_phase_margin row. Outside sign-off (`signoff sim` with the truncation
tolerance changed in a copy of the configuration), two tone periods gave a
tone gain of -0.22 dB at tt (trtol 70 and 150) and -0.23 dB at ff_hot
(trtol 150), and the high-pass decay constant read 19.53 us at tt (trtol 7).
trtol 70 and above can lose the comparator's latch state, so these figures
only show that the loop converts.

## 3. Use

Two commands cover the design:

```
make sim      # installs the Python packages, runs the whole modulator at tt,
              # prints SNDR and power, writes build/spectrum.png (the run
              # stops early at present; see the results above)
make check    # tests, then `signoff run` on every configuration in signoff/
```

`make tables` sweeps the gm/ID and inverter delay tables that
`sizing/ota.py` and `sizing/delay.py` size from.

## 4. Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3 with numpy, matplotlib and pytest, and `signoff`, the sign-off
command installed on the machine. `signoff run` judges every row against the
locked limits in `signoff/honsa.limits.toml`; its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## 5. Documents

- `doc/design_review.rst`: failing cases found in the plan, their fixes and
  the runs that cover them.
- `doc/failures.rst`: design failures met while building, with cause and fix.
- `doc/simulation_cost.rst`: the cost of the whole modulator in ngspice and
  the numerical settings.
