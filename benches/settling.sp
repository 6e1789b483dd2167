* settling.sp  OTA1 charge error at the worst phase-2 step
* ==============================================================================
* settling.sp               Worst phase-2 step of the first integrator
* ==============================================================================
* At clock 4 the input steps to the -6 dBFS peak (0.2 V a side) and the bit
* is the opposite one, so each summing node takes 0.4 pF * (0.2 + 0.4) V =
* 0.24 pC in phase 2. x1 at the end of that phase is compared with x1 held at
* the end of the next phase 1, by which time the OTA has settled whatever it
* received; the difference times Ci1 is the charge still in flight.

.param tclk   = 156.25n
.param ci1    = 2.5p
.param tstep  = {4*tclk + 10n}
.param tstart = {4*tclk + 60n}
.param tend2  = {4*tclk + 148n}
.param thold  = {5*tclk + 60n}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xref      vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen
xbias     en ibias1 ibias2 vdd 0 bias
xclk      ph1 ph2 bs bsb en cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+         dn1 dn0 dpb1 dpb0 clk rst vdd 0 clkgen
xint1     inp inn xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn
+         vtp vtn p1 p1d p1db p2 p2d p2db p1c p2c dn1 dn0 dpb1 dpb0
+         trim0 trim1 trim2 trim3 trim4 trim5 cal rst vdd 0 integ1_core
xota1     vg_n vg_p x1_p x1_n cmfb1 ibias1 vbn1 vdd 0 ota
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 p1 p1b p2 p2b vdd 0 cmfb
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst vdd 0 integ2
xota2     vg2_n vg2_p x2_p x2_n cmfb2 ibias2 vbn2 vdd 0 ota
xcmfb2    x2_p x2_n cmfb2 vcmo vbn2 p1 p1b p2 p2b vdd 0 cmfb
cx2_p     x2_p 0 15f                                             $ comparator input
cx2_n     x2_n 0 15f

* ------------------------------------------------------------------------------
* Supplies, references, input step
* ------------------------------------------------------------------------------
vdd       vdd       0 {vdd}
vrp       vrefp_src 0 0.9
vrn       vrefn_src 0 0.1
rrp       vrefp_src vrefp 20
rrn       vrefn_src vrefn 20
vlp       lna_p 0 pwl(0 0.6 {tstep} 0.6 {tstep + 1n} 0.8)
vln       lna_n 0 pwl(0 0.6 {tstep} 0.6 {tstep + 1n} 0.4)
rsp       lna_p inp 1k
rsn       lna_n inn 1k

* ------------------------------------------------------------------------------
* Clocks and decisions
* ------------------------------------------------------------------------------
* Alternating bits before the step, then zero in clock 4 (p side to VREFN,
* adding to the positive input) and alternating again.
vph1      ph1_src 0 pulse({vdd} 0 71.125n 1n 1n 83.125n {tclk})
vph2      ph2_src 0 pulse(0 {vdd} 77.125n 1n 1n 71.125n {tclk})
rph1      ph1_src ph1 1k
rph2      ph2_src ph2 1k
vbs       bs_src  0 pwl(0 0 {tclk + 10n} 0 {tclk + 11n} {vdd} {2*tclk + 10n} {vdd} {2*tclk + 11n} 0
+                       {3*tclk + 10n} 0 {3*tclk + 11n} {vdd} {4*tclk + 10n} {vdd} {4*tclk + 11n} 0
+                       {5*tclk + 10n} 0 {5*tclk + 11n} {vdd})
bbsb      bsb_src 0 v = {vdd} - v(bs_src)
rbs       bs_src  bs  1k
rbsb      bsb_src bsb 1k

ven       en    0 {vdd}
vcal      cal   0 0
vtrim0    trim0 0 0
vtrim1    trim1 0 0
vtrim2    trim2 0 0
vtrim3    trim3 0 0
vtrim4    trim4 0 0
vtrim5    trim5 0 {vdd}

.ic v(vg_p)=0.3 v(vg_n)=0.3 v(vg2_p)=0.3 v(vg2_n)=0.3
.ic v(x1_p)=0.55 v(x1_n)=0.55 v(x2_p)=0.55 v(x2_n)=0.55 v(xin_p)=0.3 v(xin_n)=0.3
.ic v(cmfb1)=0.37 v(cmfb2)=0.24

.tran 20n {thold + 10n}
.meas tran x1p_start find v(x1_p) at={tstart}
.meas tran x1n_start find v(x1_n) at={tstart}
.meas tran x1p_end2  find v(x1_p) at={tend2}
.meas tran x1n_end2  find v(x1_n) at={tend2}
.meas tran x1p_hold  find v(x1_p) at={thold}
.meas tran x1n_hold  find v(x1_n) at={thold}
.meas tran step_mv        param='1000*((x1p_hold - x1n_hold) - (x1p_start - x1n_start))'
.meas tran charge_err_fc  param='1e15*ci1*((x1p_hold - x1n_hold) - (x1p_end2 - x1n_end2))/2'
.meas tran settle_err_pct param='100*((x1p_hold - x1n_hold) - (x1p_end2 - x1n_end2))/(step_mv/1000)'
.end
