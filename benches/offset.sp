* offset.sp  First integrator offset in the calibration state
* ==============================================================================
* offset.sp                 Untrimmed offset, input shorted, Cs1 idle
* ==============================================================================
* The blocks of honsa_dsm less the comparator, whose decisions come from the
* bench as an alternating pattern, so the DAC charge cancels over each pair of
* clocks. With the trim at mid-code, whatever x1 gains over 16 clocks is the
* offset that the search has to cancel, referred to the input through
* a1 = Cs1/Ci1. Three more windows of 4 clocks at codes 33, 0 and 63 give
* the trim step and the two ends of the trim range.

.param tclk   = 156.25n
.param a1     = 0.16
.param tfirst = {2*tclk + 60n}
.param tlast  = {18*tclk + 60n}
.param tstep  = {22*tclk + 60n}
.param tlow   = {26*tclk + 60n}
.param thigh  = {30*tclk + 60n}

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
* Supplies, references, input at rest
* ------------------------------------------------------------------------------
vdd       vdd       0 {vdd}
vrp       vrefp_src 0 0.9
vrn       vrefn_src 0 0.1
rrp       vrefp_src vrefp 20
rrn       vrefn_src vrefn 20
vlna      lna 0 0.6
rsp       lna inp 1k
rsn       lna inn 1k

* ------------------------------------------------------------------------------
* Clocks and alternating decisions
* ------------------------------------------------------------------------------
vph1      ph1_src 0 pulse({vdd} 0 71.125n 1n 1n 83.125n {tclk})
vph2      ph2_src 0 pulse(0 {vdd} 77.125n 1n 1n 71.125n {tclk})
rph1      ph1_src ph1 1k
rph2      ph2_src ph2 1k
vbs       bs_src  0 pulse(0 {vdd} 10n 1n 1n {tclk - 1n} {2*tclk})
vbsb      bsb_src 0 pulse({vdd} 0 10n 1n 1n {tclk - 1n} {2*tclk})
rbs       bs_src  bs  1k
rbsb      bsb_src bsb 1k

* ------------------------------------------------------------------------------
* Calibration state, trim codes 32, 33, 0 and 63
* ------------------------------------------------------------------------------
* Codes change early in phase 1, while every trim plate sits at VCMD.
.param t33 = {18*tclk + 10n}
.param t0  = {22*tclk + 10n}
.param t63 = {26*tclk + 10n}
ven       en    0 {vdd}
vcal      cal   0 {vdd}
vtrim0    trim0 0 pwl(0 0 {t33} 0 {t33 + 1n} {vdd} {t0} {vdd} {t0 + 1n} 0 {t63} 0 {t63 + 1n} {vdd})
vtrim1    trim1 0 pwl(0 0 {t63} 0 {t63 + 1n} {vdd})
vtrim2    trim2 0 pwl(0 0 {t63} 0 {t63 + 1n} {vdd})
vtrim3    trim3 0 pwl(0 0 {t63} 0 {t63 + 1n} {vdd})
vtrim4    trim4 0 pwl(0 0 {t63} 0 {t63 + 1n} {vdd})
vtrim5    trim5 0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0 {t63} 0 {t63 + 1n} {vdd})

.ic v(vg_p)=0.3 v(vg_n)=0.3 v(vg2_p)=0.3 v(vg2_n)=0.3
.ic v(x1_p)=0.55 v(x1_n)=0.55 v(x2_p)=0.55 v(x2_n)=0.55 v(xin_p)=0.3 v(xin_n)=0.3
.ic v(cmfb1)=0.37 v(cmfb2)=0.24

.tran 20n {thigh + 10n}
.meas tran x1p_first find v(x1_p) at={tfirst}
.meas tran x1n_first find v(x1_n) at={tfirst}
.meas tran x1p_last  find v(x1_p) at={tlast}
.meas tran x1n_last  find v(x1_n) at={tlast}
.meas tran x1p_step  find v(x1_p) at={tstep}
.meas tran x1n_step  find v(x1_n) at={tstep}
.meas tran x1p_low   find v(x1_p) at={tlow}
.meas tran x1n_low   find v(x1_n) at={tlow}
.meas tran x1p_high  find v(x1_p) at={thigh}
.meas tran x1n_high  find v(x1_n) at={thigh}
.meas tran vos_mv    param='1000*((x1p_last - x1n_last) - (x1p_first - x1n_first))/(16*a1)'
.meas tran trim_step_mv param='1000*((x1p_step - x1n_step) - (x1p_last - x1n_last))/(4*a1) - vos_mv'
.meas tran trim_low_mv  param='1000*((x1p_low - x1n_low) - (x1p_step - x1n_step))/(4*a1) - vos_mv'
.meas tran trim_high_mv param='1000*((x1p_high - x1n_high) - (x1p_low - x1n_low))/(4*a1) - vos_mv'
.end
