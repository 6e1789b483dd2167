* ==============================================================================
* honsa_dsm.spice           Honsa modulator, transistor-level top
* ==============================================================================
* The calibration FSM is outside this level: cal and trim are pins, driven as
* the FSM holds them.

.subckt honsa_dsm inp inn vrefp vrefn ph1 ph2 en cal trim0 trim1 trim2 trim3
+ trim4 trim5 bs vdd vss

* ------------------------------------------------------------------------------
* References, bias and phases
* ------------------------------------------------------------------------------
xref      vrefp vrefn vcmi vcmd vcmo vtp vtn vss refgen
xbias     en ibias1 ibias2 vdd vss bias
xclk      ph1 ph2 bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+         dn1 dn0 dpb1 dpb0 clk rst vdd vss clkgen

* ------------------------------------------------------------------------------
* First integrator
* ------------------------------------------------------------------------------
xint1     inp inn xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn
+         vtp vtn p1 p1d p1db p2 p2d p2db p1c p2c dn1 dn0 dpb1 dpb0
+         trim0 trim1 trim2 trim3 trim4 trim5 cal rst vdd vss integ1_core
* Inputs crossed: x1_p must fall when vg_p rises.
xota1     vg_n vg_p x1_p x1_n cmfb1 ibias1 vbn1 vdd vss ota
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 p1 p1b p2 p2b vdd vss cmfb
cw_vg_p   vg_p vss 10f                                           $ wire estimate, core to OTA1
cw_vg_n   vg_n vss 10f                                           $ wire estimate, core to OTA1
cw_x1_p   x1_p vss 15f                                           $ wire estimate, to integ2
cw_x1_n   x1_n vss 15f                                           $ wire estimate, to integ2

* ------------------------------------------------------------------------------
* Second integrator
* ------------------------------------------------------------------------------
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst vdd vss integ2
xota2     vg2_n vg2_p x2_p x2_n cmfb2 ibias2 vbn2 vdd vss ota2
xcmfb2    x2_p x2_n cmfb2 vcmo vbn2 p1 p1b p2 p2b vdd vss cmfb

* ------------------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------------------
xcmp      x2_p x2_n clk p1 bs bsb vdd vss comparator
.ends honsa_dsm
