# Honsa

Honsa is a microwatt second-order delta-sigma modulator on IHP SG13G2
(`sg13_lv` devices) that digitizes one receive channel of a 40 kHz
air-coupled ultrasonic ranging chip. It converts a differential echo of up to
0.8 V peak over 20 to 50 kHz at a 6.4 MHz clock into a 1-bit stream, from a
1.08 to 1.32 V supply and from -10 to 70 C, and trims its own offset at
power-up. The echo is AC-coupled on chip: the sampling capacitor's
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

The following table gives each row of the specification as it stands. Every
figure comes from the named `signoff sim` run on the schematic; "open" rows
are listed with their reason in `signoff/pending`, which CI prints.

RESULTS_TABLE

## 3. Use

Two commands cover the design:

```
make sim      # installs the Python packages, runs the whole modulator at tt,
              # prints SNDR and power, writes build/spectrum.png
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
