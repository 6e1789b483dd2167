* switches.sp  DAC return, trim and input switch settling
* ==============================================================================
* switches.sp               Switch settling in the first two integrators
* ==============================================================================
* Decisions come from the bench as an alternating pattern. The trim levels
* are read in the calibration state, as in the offset bench, from the drift
* of x1 over 16 clocks at codes 31, 32 and 33 (the carry and the step) and
* over 4 clocks at codes 0 and 63 (the range). The sampling gain of Cs1
* compares the charge held at the -6 dBFS peak with the charge held at a
* tenth of it.
* Clock k starts at tpre + k*tclk.

* The residues and the sampling error are read to 0.1 mV on nodes near 0.5 V,
* below what Newton resolves at the sign-off reltol of 1e-3 (about 0.5 mV
* there; at ss_cold it read a residue of -1.0 mV that is -0.05 mV at 1e-4).
* This short bench therefore tightens it.
.option reltol=1e-4

.param tclk   = 156.25n
.param tpre   = 3u
.param a1     = 0.16
.param trel   = {tpre + 3*tclk + 10n}
.param tw32   = {tpre + 12*tclk + 60n}
.param tw31   = {tpre + 28*tclk + 60n}
.param tw33   = {tpre + 44*tclk + 60n}
.param tw0    = {tpre + 60*tclk + 60n}
.param tw63   = {tpre + 64*tclk + 60n}
.param twend  = {tpre + 68*tclk + 60n}
.param tfree  = {tpre + 68*tclk + 20n}
.param tsmall = {tpre + 68*tclk + 110n}
.param tbig   = {tpre + 69*tclk + 110n}
.param tstop  = {tpre + 70*tclk + 90n}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xref      vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen
xbias     en ibias1 ibias2 vdd 0 bias
xclk      ph1 ph2 bs bsb enclk cal p1 p1b p1d p1db p2 p2b p2d p2db p1c p2c
+         dn1 dn0 dpb1 dpb0 clk rst vdd 0 clkgen
xint1     inp inn xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn
+         vtp vtn p1 p1d p1db p2 p2d p2db p1c p2c dn1 dn0 dpb1 dpb0
+         trim0 trim1 trim2 trim3 trim4 trim5 cal rst vdd 0 integ1_core
xota1     vg_n vg_p x1_p x1_n cmfb1 ibias1 vbn1 vdd 0 ota
* Wiring between the core and OTA1 and to integ2, as in honsa_dsm
cw_vg_p   vg_p 0 10f                                             $ wire estimate
cw_vg_n   vg_n 0 10f                                             $ wire estimate
cw_x1_p   x1_p 0 15f                                             $ wire estimate, to integ2
cw_x1_n   x1_n 0 15f                                             $ wire estimate, to integ2
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 p1 p1b p2 p2b vdd 0 cmfb
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst2 vdd 0 integ2
xota2     vg2_n vg2_p x2_p x2_n cmfb2 ibias2 vbn2 vdd 0 ota2
xcmfb2    x2_p x2_n cmfb2 vcmo vbn2 p1 p1b p2 p2b vdd 0 cmfb
cx2_p     x2_p 0 15f                                             $ comparator input
cx2_n     x2_n 0 15f

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd       vdd       0 {vdd}
vrp       vrefp_src 0 0.9
vrn       vrefn_src 0 0.1
rrp       vrefp_src vrefp 20
rrn       vrefn_src vrefn 20

* ------------------------------------------------------------------------------
* Input, at rest until the steps
* ------------------------------------------------------------------------------
* Each step lands in phase 2, while the bottom plate of Cs1 sits on VCMI.
vlnap     lna_p 0 pwl(0 0.6 {tsmall} 0.6 {tsmall + 1n} 0.62 {tbig} 0.62 {tbig + 1n} 0.8)
vlnan     lna_n 0 pwl(0 0.6 {tsmall} 0.6 {tsmall + 1n} 0.58 {tbig} 0.58 {tbig + 1n} 0.4)
rsp       lna_p inp 1k
rsn       lna_n inn 1k

* ------------------------------------------------------------------------------
* Clocks and alternating decisions
* ------------------------------------------------------------------------------
vph1      ph1_src 0 pulse({vdd} 0 {tpre + 71.125n} 1n 1n 83.125n {tclk})
vph2      ph2_src 0 pulse(0 {vdd} {tpre + 77.125n} 1n 1n 71.125n {tclk})
rph1      ph1_src ph1 1k
rph2      ph2_src ph2 1k
vbs       bs_src  0 pulse(0 {vdd} {tpre + 10n} 1n 1n {tclk - 1n} {2*tclk})
vbsb      bsb_src 0 pulse({vdd} 0 {tpre + 10n} 1n 1n {tclk - 1n} {2*tclk})
rbs       bs_src  bs  1k
rbsb      bsb_src bsb 1k

* ------------------------------------------------------------------------------
* Reset, calibration state and trim codes
* ------------------------------------------------------------------------------
* The bias runs from the start. The clock generator's enable is held low
* through the prelude and three clocks, so its reset holds the summing nodes
* at VCMI and clears the output difference while the loops settle.
* Codes change early in phase 1, while every trim plate sits at VCMD.
.param t31 = {tpre + 28*tclk + 10n}
.param t33 = {tpre + 44*tclk + 10n}
.param t0  = {tpre + 60*tclk + 10n}
.param t63 = {tpre + 64*tclk + 10n}
ven       en        0 {vdd}

* The second integrator is held in its reset. Open loop, it would integrate
* the drift of x1 into its rails, and a railed OTA2 puts its summing-node
* difference on Cs2, which x1 then has to charge. Cs2 and Cd2 still switch.
vrst2     rst2      0 {vdd}
venclk    enclk_src 0 pwl(0 0 {trel} 0 {trel + 1n} {vdd})
renclk    enclk_src enclk 1k
vcal      cal_src   0 pwl(0 {vdd} {tfree} {vdd} {tfree + 1n} 0)
rcal      cal_src   cal 1k
vtrim0    trim0_src 0 pwl(0 0 {t31} 0 {t31 + 1n} {vdd} {t0} {vdd} {t0 + 1n} 0 {t63} 0 {t63 + 1n} {vdd})
vtrim1    trim1_src 0 pwl(0 0 {t31} 0 {t31 + 1n} {vdd} {t33} {vdd} {t33 + 1n} 0 {t63} 0 {t63 + 1n} {vdd})
vtrim2    trim2_src 0 pwl(0 0 {t31} 0 {t31 + 1n} {vdd} {t33} {vdd} {t33 + 1n} 0 {t63} 0 {t63 + 1n} {vdd})
vtrim3    trim3_src 0 pwl(0 0 {t31} 0 {t31 + 1n} {vdd} {t33} {vdd} {t33 + 1n} 0 {t63} 0 {t63 + 1n} {vdd})
vtrim4    trim4_src 0 pwl(0 0 {t31} 0 {t31 + 1n} {vdd} {t33} {vdd} {t33 + 1n} 0 {t63} 0 {t63 + 1n} {vdd})
vtrim5    trim5_src 0 pwl(0 {vdd} {t31} {vdd} {t31 + 1n} 0 {t33} 0 {t33 + 1n} {vdd} {t0} {vdd} {t0 + 1n} 0 {t63} 0 {t63 + 1n} {vdd})
rtrim0    trim0_src trim0 1k
rtrim1    trim1_src trim1 1k
rtrim2    trim2_src trim2 1k
rtrim3    trim3_src trim3 1k
rtrim4    trim4_src trim4 1k
rtrim5    trim5_src trim5 1k

* ------------------------------------------------------------------------------
* Defined start
* ------------------------------------------------------------------------------
* The operating point holds the beta multiplier near its bias, since it does
* not converge at ss_cold otherwise, and the integrator outputs near their
* common mode, so that no large step reaches VCMI through the reset switches
* once the transient starts. The clocks then rest in phase 1 for tpre before
* the trim levels are read. Until the release, a
* current into each cmfb node closes the common-mode loop at DC on the
* switched-capacitor CMFB's own target (x1 - cmfb = vcmo - vbn), so the loops
* start wherever the corner puts them; it is zero afterwards.
bcm1      0 cmfb1 i = time < trel ? 1m*(v(vbn1) + 0.5*(v(x1_p) + v(x1_n)) - v(vcmo) - v(cmfb1)) : 0
bcm2      0 cmfb2 i = time < trel ? 1m*(v(vbn2) + 0.5*(v(x2_p) + v(x2_n)) - v(vcmo) - v(cmfb2)) : 0
.ic v(xbias.ngate)=0.3 v(xbias.pgate)={vdd - 0.54}
.ic v(x1_p)=0.52 v(x1_n)=0.52 v(x2_p)=0.52 v(x2_n)=0.52
.nodeset v(vcmi)=0.3 v(vcmd)=0.5 v(vtp)=0.532 v(vtn)=0.468 v(vcmo)=0.5525
.nodeset v(xin_p)=0.3 v(xin_n)=0.3 v(cmfb1)=0.36 v(cmfb2)=0.24

.tran 20n {tstop}

* ------------------------------------------------------------------------------
* Trim levels
* ------------------------------------------------------------------------------
.meas tran x1p_w32  find v(x1_p) at={tw32}
.meas tran x1n_w32  find v(x1_n) at={tw32}
.meas tran x1p_w31  find v(x1_p) at={tw31}
.meas tran x1n_w31  find v(x1_n) at={tw31}
.meas tran x1p_w33  find v(x1_p) at={tw33}
.meas tran x1n_w33  find v(x1_n) at={tw33}
.meas tran x1p_w0   find v(x1_p) at={tw0}
.meas tran x1n_w0   find v(x1_n) at={tw0}
.meas tran x1p_w63  find v(x1_p) at={tw63}
.meas tran x1n_w63  find v(x1_n) at={tw63}
.meas tran x1p_end  find v(x1_p) at={twend}
.meas tran x1n_end  find v(x1_n) at={twend}
.meas tran x1cm_mv  param='500*(x1p_w32 + x1n_w32)'
.meas tran trim_level_32_mv param='1000*((x1p_w31 - x1n_w31) - (x1p_w32 - x1n_w32))/(16*a1)'
.meas tran trim_level_31_mv param='1000*((x1p_w33 - x1n_w33) - (x1p_w31 - x1n_w31))/(16*a1)'
.meas tran trim_level_33_mv param='1000*((x1p_w0 - x1n_w0) - (x1p_w33 - x1n_w33))/(16*a1)'
.meas tran trim_level_0_mv  param='1000*((x1p_w63 - x1n_w63) - (x1p_w0 - x1n_w0))/(4*a1)'
.meas tran trim_level_63_mv param='1000*((x1p_end - x1n_end) - (x1p_w63 - x1n_w63))/(4*a1)'
.meas tran trim_carry_mv    param='trim_level_32_mv - trim_level_31_mv'
.meas tran trim_step_mv     param='trim_level_33_mv - trim_level_32_mv'
.meas tran trim_low_mv      param='trim_level_32_mv - trim_level_0_mv'
.meas tran trim_high_mv     param='trim_level_63_mv - trim_level_32_mv'

* ------------------------------------------------------------------------------
* DAC plates at the end of phase 1
* ------------------------------------------------------------------------------
* Read 1 ns before the phase-1 edge, ahead of the top plates opening.
* Clock 14 follows a VREFN phase on the p side and clock 15 a VREFP phase.
.meas tran cd1_n  find v(xint1.dbot_p) at={tpre + 14*tclk + 70n}
.meas tran cd1_p  find v(xint1.dbot_p) at={tpre + 15*tclk + 70n}
.meas tran cd2_n  find v(xint2.dbot_p) at={tpre + 14*tclk + 70n}
.meas tran cd2_p  find v(xint2.dbot_p) at={tpre + 15*tclk + 70n}
.meas tran vcmd_n find v(vcmd) at={tpre + 14*tclk + 70n}
.meas tran vcmd_p find v(vcmd) at={tpre + 15*tclk + 70n}
.meas tran cd1_residue_refp_mv param='1000*(cd1_p - vcmd_p)'
.meas tran cd1_residue_refn_mv param='1000*(cd1_n - vcmd_n)'
.meas tran cd2_residue_refp_mv param='1000*(cd2_p - vcmd_p)'
.meas tran cd2_residue_refn_mv param='1000*(cd2_n - vcmd_n)'

* ------------------------------------------------------------------------------
* Charge on Cs1 at the end of phase 1
* ------------------------------------------------------------------------------
* Read 1 ns before the phase-1 edge. The top plate opens first, so the
* charge that reaches the summing node is the one held at that moment.
.meas tran cstp_small find v(xint1.cst_p) at={tpre + 69*tclk + 70n}
.meas tran cstn_small find v(xint1.cst_n) at={tpre + 69*tclk + 70n}
.meas tran csbp_small find v(xint1.csb_p) at={tpre + 69*tclk + 70n}
.meas tran csbn_small find v(xint1.csb_n) at={tpre + 69*tclk + 70n}
.meas tran xinp_small find v(xin_p)       at={tpre + 69*tclk + 70n}
.meas tran xinn_small find v(xin_n)       at={tpre + 69*tclk + 70n}
.meas tran cstp_big   find v(xint1.cst_p) at={tpre + 70*tclk + 70n}
.meas tran cstn_big   find v(xint1.cst_n) at={tpre + 70*tclk + 70n}
.meas tran csbp_big   find v(xint1.csb_p) at={tpre + 70*tclk + 70n}
.meas tran csbn_big   find v(xint1.csb_n) at={tpre + 70*tclk + 70n}
.meas tran xinp_big   find v(xin_p)       at={tpre + 70*tclk + 70n}
.meas tran xinn_big   find v(xin_n)       at={tpre + 70*tclk + 70n}
.meas tran xin_big_mv param='1000*(xinp_big - xinn_big)'
.meas tran cs1_gain_small param='((csbp_small - cstp_small) - (csbn_small - cstn_small))/(xinp_small - xinn_small)'
.meas tran cs1_gain_big   param='((csbp_big - cstp_big) - (csbn_big - cstn_big))/(xinp_big - xinn_big)'
.meas tran cs1_gain_err_pct param='100*(cs1_gain_big/cs1_gain_small - 1)'
.end
