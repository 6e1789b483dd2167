* offset.sp  First integrator offset in the calibration state
* ==============================================================================
* offset.sp                 Untrimmed offset, input shorted, Cs1 idle
* ==============================================================================
* Decisions come from the bench as an alternating pattern, so the DAC charge
* cancels over each pair of clocks. With the trim at mid-code, whatever x1
* gains over 8 clocks is the offset that the search has to cancel, referred
* to the input through a1 = Cs1/Ci1; over 8 clocks a 1 mV offset moves x1
* by 1.3 mV. x1 is read where the bench's phase 1 begins to fall, a
* breakpoint of its source, so that no sample is interpolated between time
* points. The trim step is read over 16 clocks in the switches bench, at
* every corner, rather than in each mismatch sample.
*
* The window is clocks 8 to 16, four clocks after the hold ends. Against the
* window of clocks 12 to 20, the 120 samples moved by at most 0.012 mV at tt
* and ff_hot and 0.27 mV at ss_cold and ss_hot, and the row's worst figure
* from -2.52 to -2.58 mV (ss_cold); the run costs a fifth less (simulation
* cost note, section 4).

.param tclk    = 156.25n
.param a1      = 0.16
.param trel    = {4*tclk + 10n}
.param tfirst  = {8*tclk + 71.125n}
.param tlast   = {16*tclk + 71.125n}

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
+         p1 p1d p1db p2 p2d p2db dn1 dn0 dpb1 dpb0 rst2 vdd 0 integ2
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
* Calibration state, trim codes 32 and 33
* ------------------------------------------------------------------------------
ven       en    0 {vdd}
vcal      cal   0 {vdd}
vtrim0    trim0 0 0
vtrim1    trim1 0 0
vtrim2    trim2 0 0
vtrim3    trim3 0 0
vtrim4    trim4 0 0
vtrim5    trim5 0 {vdd}

* The second integrator is held in its reset. Open loop, it would integrate
* the offset ramp of x1 into its rails, and a railed OTA2 puts its summing-node
* difference on Cs2, which x1 then has to charge. Cs2 still loads x1. OTA2
* and its CMFB are left out, since the reset holds their nodes, and the bench
* holds x2 at its common mode to save their evaluation in 120 runs.
vrst2     rst2  0 {vdd}
vx2       x2_p  0 0.55
vib2      ibias2 0 0.6                                           $ OTA2's bias diode

* ------------------------------------------------------------------------------
* Defined start
* ------------------------------------------------------------------------------
* At 1.08 V neither gmin nor source stepping finds the operating point of the
* bias cell together with the OTAs from ngspice's own start, and it falls back
* to a transient one that leaves OTA1 railed. The bias cell's nodes, OTA1's
* bias nodes and cmfb1 get nodesets between the levels of the corners, from
* which Newton finds it at every corner and sample (with nodesets on the
* bias gates alone, 4 of 30 samples at ss_cold still fell back). Held there by
* .ic instead, the bias settled for some 20 clocks after the start, and x1's
* common mode with it (0.70 V at clock 8 at ss_cold), which moved the offset
* read in the window by up to 0.6 mV.
*
* For the first clocks the bench holds the summing nodes at 0.3 V, shorts the
* outputs together and closes the cmfb loop with a continuous source of the
* same law as the switched-capacitor loop. The integrator's own reset is not
* used, because it ties the summing nodes to VCMI, which the cal switches load
* with the coupling capacitors: the start-up charge would then drift VCMI
* with a time constant of tens of microseconds through the window.
*
* With nodesets on the bias gates, OTA1's bias nodes and cmfb1 alone,
* Newton's first attempt failed in every sample and gmin stepping found the
* point, 1150 iterations and 3.7 s of a 22 s run. The bias cell's inner nodes,
* OTA1's fold, source and top nodes and the clock generator's latches and
* outputs, in the state that phase 1 at t = 0 gives them, now have nodesets
* too. Newton then converges directly in 118 of the 120 samples; two at
* ss_cold still take gmin stepping, which completes. Every sample's offset
* stayed within 0.5 uV of the reading with the earlier nodesets.
.nodeset v(xbias.ngate)=0.3 v(xbias.pgate)={vdd - 0.53} v(xbias.ncas)=0.66 v(cmfb1)=0.38
.nodeset v(xbias.drain2)=0.32 v(xbias.source)=0.058 v(xbias.drain9)=0.28 v(xbias.drain10)=0.28
.nodeset v(ibias1)={vdd - 0.48} v(vbn1)=0.37 v(xota1.vcn)=0.51 v(xota1.vcp)={vdd - 0.69} v(xota1.tail)={vdd - 0.58}
.nodeset v(xota1.foldp)=0.21 v(xota1.foldn)=0.21 v(xota1.srcp)=0.085 v(xota1.srcn)=0.085 v(xota1.fcas)=0.2 v(xota1.nrep)=0.082
.nodeset v(xota1.topp)={vdd - 0.25} v(xota1.topn)={vdd - 0.25} v(xcmfb1.topp)=0.548 v(xcmfb1.topn)=0.548 v(xcmfb1.bot)=0.37
.nodeset v(p1)={vdd} v(p1b)=0 v(p1d)={vdd} v(p1db)=0 v(p1c)={vdd} v(xclk.m1)={vdd} v(xclk.r1)={vdd}
.nodeset v(p2)=0 v(p2b)={vdd} v(p2d)=0 v(p2db)={vdd} v(p2c)=0 v(xclk.m2)=0 v(xclk.r2)=0
.nodeset v(xclk.calb)=0 v(xclk.sc1)=0.04 v(xclk.sc2)={vdd - 0.04} v(xclk.sd1)=0.04 v(xclk.sd0)=0
.nodeset v(dn1)=0 v(dn0)=0 v(dpb1)={vdd} v(dpb0)={vdd} v(clk)={vdd} v(rst)=0
.nodeset v(vcmi)=0.3 v(vcmd)=0.5 v(vtp)=0.532 v(vtn)=0.468 v(vcmo)=0.5525
.nodeset v(xin_p)=0.3 v(xin_n)=0.3
.ic v(x1_p)=0.55 v(x1_n)=0.55 v(vg_p)=0.3 v(vg_n)=0.3

vhold     hold 0 pwl(0 {vdd} {trel} {vdd} {trel + 1n} 0)
vsum      sum  0 0.3
ssum_p    vg_p sum  hold 0 bench_switch
ssum_n    vg_n sum  hold 0 bench_switch
sx1       x1_p x1_n hold 0 bench_switch
bcm1      cm1  0 v = v(vbn1) + 0.5*(v(x1_p) + v(x1_n)) - v(vcmo)
scm1      cm1  cmfb1 hold 0 bench_switch
.model bench_switch sw vt={vdd/2} vh=0.05 ron=1k roff=1e14

* From these nodesets plain Newton needs more than ngspice's 100 iterations
* at ss_cold; with the limit at 100, gmin and source stepping then failed in
* 3 of 30 samples, and at 500 none fell back. With the OTA1 of 22 uA, one
* sample at ss_cold still failed gmin stepping at its own limit of 100
* iterations a step (itl2); at 500 it completes.
.option itl1=500 itl2=500
.tran 20n {tlast + 10n}
.meas tran x1p_first find v(x1_p) at={tfirst}
.meas tran x1n_first find v(x1_n) at={tfirst}
.meas tran x1p_last  find v(x1_p) at={tlast}
.meas tran x1n_last  find v(x1_n) at={tlast}
.meas tran x1cm_mv   param='500*(x1p_first + x1n_first)'
.meas tran vos_mv    param='1000*((x1p_last - x1n_last) - (x1p_first - x1n_first))/(8*a1)'
.end
