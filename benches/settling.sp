* settling.sp  OTA1 charge left at the worst phase-2 step
* ==============================================================================
* settling.sp               Worst phase-2 step of the first integrator
* ==============================================================================
* After 25 clocks with the input at rest and alternating bits, the input steps
* to the -6 dBFS peak (0.2 V a side) in phase 1 of clock 25, whose bit is the
* opposite one. Each summing node then takes about 0.5 pF * (0.2 + 0.4) V =
* 0.3 pC in phase 2. The charge that OTA1 has not moved when phase 2 ends
* stays on Cs1, Cd1, the trim and Cr, and is lost when phase 1 resets them.
* It is read as each capacitor's top-plate error times its value; the top
* plates lag the summing node itself through their switches, whose error is
* printed too. Both are read against the summing node at the end of the next
* phase 1, where x1 is the same, so the static error x1/A cancels. The charge
* moved is read from x1 and Ci1.

.param tclk   = 156.25n
.param kstep  = 25
.param ci1    = 3.125p
.param cs1    = 0.5p
.param cdac   = {0.5p + 63*2.66f}
.param cr     = 6.25f
.param tstep  = {kstep*tclk + 10n}
.param tstart = {kstep*tclk + 71.125n}
.param tend2  = {kstep*tclk + 149.25n}
.param thold  = {(kstep + 1)*tclk + 71.125n}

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
* Wiring between the core and OTA1 and to integ2, as in honsa_dsm
cw_vg_p   vg_p 0 10f                                             $ wire estimate
cw_vg_n   vg_n 0 10f                                             $ wire estimate
cw_x1_p   x1_p 0 15f                                             $ wire estimate, to integ2
cw_x1_n   x1_n 0 15f                                             $ wire estimate, to integ2
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 p1 p1b p2 p2b vdd 0 cmfb
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst vdd 0 integ2
xota2     vg2_n vg2_p x2_p x2_n cmfb2 ibias2 vbn2 vdd 0 ota2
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
* Bits alternate from 1 in clock 0, so every odd clock, the step's among
* them, has bit 0 (p side to VREFN, adding to the positive input).
vph1      ph1_src 0 pulse({vdd} 0 71.125n 1n 1n 83.125n {tclk})
vph2      ph2_src 0 pulse(0 {vdd} 77.125n 1n 1n 71.125n {tclk})
rph1      ph1_src ph1 1k
rph2      ph2_src ph2 1k
vbs       bs_src  0 pulse(0 {vdd} 10n 1n 1n {tclk - 1n} {2*tclk})
vbsb      bsb_src 0 pulse({vdd} 0 10n 1n 1n {tclk - 1n} {2*tclk})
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

* ------------------------------------------------------------------------------
* Defined start
* ------------------------------------------------------------------------------
* At 1.08 V the bias cell's operating point is not found from ngspice's own
* start, and the run falls back to a transient one. Nodesets on the bias
* cell, both OTAs' bias nodes and the cmfb nodes, halfway between the tt and
* ss_cold levels, let Newton find it at every corner, given more than its
* default 100 iterations. At ss with the high supply or bcs passives gmin
* stepping is still needed, and completes with 500 iterations a step. The
* nodes that only capacitors reach are held by .ic, and the loops settle
* within the 25 clocks before the step.
.nodeset v(xbias.ngate)=0.3   v(xbias.drain2)=0.34  v(xbias.source)=0.05 v(xbias.ncas)=0.61
.nodeset v(xbias.pgate)={vdd - 0.52} v(xbias.kick)=0  v(xbias.drain9)=0.29 v(xbias.drain10)=0.3
.nodeset v(ibias1)={vdd - 0.58} v(ibias2)={vdd - 0.46} v(vbn1)=0.38 v(vbn2)=0.26
.nodeset v(xota1.vcn)=0.53 v(xota1.vcp)={vdd - 0.69} v(xota1.tail)=0.63 v(xota1.nrep)=0.08
.nodeset v(xota2.vcn)=0.49 v(xota2.vcp)={vdd - 0.6} v(xota2.tail)=0.59
.nodeset v(vcmi)=0.3  v(vcmd)=0.5  v(vtp)=0.533 v(vtn)=0.467 v(vcmo)=0.55
.ic v(vg_p)=0.3 v(vg_n)=0.3 v(vg2_p)=0.3 v(vg2_n)=0.3
.ic v(x1_p)=0.55 v(x1_n)=0.55 v(x2_p)=0.55 v(x2_n)=0.55 v(xin_p)=0.3 v(xin_n)=0.3
.ic v(cmfb1)=0.37 v(cmfb2)=0.25
.option itl1=500 itl2=500

* ------------------------------------------------------------------------------
* Charge moved and charge left
* ------------------------------------------------------------------------------
* The sign-off settings (reltol 1e-3, trtol 60) take one 12 ns step at the end
* of phase 2 and read a residue of the wrong sign. Steps of at most 1 ns with
* reltol 1e-4 agree with 0.5 ns steps and trtol 7 within 1 %.
.option reltol=1e-4
.tran 20n {thold + 10n} 0 1n
.meas tran x1p_start find v(x1_p)         at={tstart}
.meas tran x1n_start find v(x1_n)         at={tstart}
.meas tran x1p_hold  find v(x1_p)         at={thold}
.meas tran x1n_hold  find v(x1_n)         at={thold}
.meas tran vgp_end2  find v(vg_p)         at={tend2}
.meas tran vgn_end2  find v(vg_n)         at={tend2}
.meas tran csp_end2  find v(xint1.cst_p)  at={tend2}
.meas tran csn_end2  find v(xint1.cst_n)  at={tend2}
.meas tran cdp_end2  find v(xint1.dtop_p) at={tend2}
.meas tran cdn_end2  find v(xint1.dtop_n) at={tend2}
.meas tran crp_end2  find v(xint1.crt_p)  at={tend2}
.meas tran crn_end2  find v(xint1.crt_n)  at={tend2}
.meas tran vgp_hold  find v(vg_p)         at={thold}
.meas tran vgn_hold  find v(vg_n)         at={thold}
.meas tran x1cm_mv          param='500*(x1p_start + x1n_start)'
.meas tran step_mv          param='1000*((x1p_hold - x1n_hold) - (x1p_start - x1n_start))'
.meas tran charge_moved_fc  param='1e15*ci1*step_mv/2000'

* The step pulls vg_p down, so charge still in flight reads positive.
.meas tran vg_err_mv        param='1000*((vgp_end2 - vgn_end2) - (vgp_hold - vgn_hold))'
.meas tran charge_left_fc   param='-1e15*(cs1*((csp_end2 - csn_end2) - (vgp_hold - vgn_hold)) + cdac*((cdp_end2 - cdn_end2) - (vgp_hold - vgn_hold)) + cr*((crp_end2 - crn_end2) - (vgp_hold - vgn_hold)))/2'
.meas tran charge_left_pct  param='100*charge_left_fc/charge_moved_fc'
.end
