* ==============================================================================
* dsm_stimulus.inc          Tone, clocks and references around honsa_dsm
* ==============================================================================
* Needs the parameters ftone, amp (per side), lead (clocks), vcm_lna, and a
* differential step at t_step.

.include ../spice/honsa_dsm.spice

.param tclk  = 156.25n
.param tsmp  = {lead*tclk + 114n}

xdut inp inn vrefp vrefn ph1 ph2 en cal trim0 trim1 trim2 trim3 trim4 trim5 bs vdd 0 honsa_dsm

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd       vdd       0 {vdd}
vrp       vrefp_src 0 0.9
vrn       vrefn_src 0 0.1
rrp       vrefp_src vrefp 20                                     $ reference source impedance
rrn       vrefn_src vrefn 20

* ------------------------------------------------------------------------------
* LNA output, cosine phase, and a step
* ------------------------------------------------------------------------------
vsp       lna_p  0      sin({vcm_lna} {amp} {ftone} 0 0 90)
vsn       lna_n  0      sin({vcm_lna} {amp} {ftone} 0 0 270)
vstp      step_p lna_p  pwl(0 0 {t_step} 0 {t_step + 1n} {step/2})
vstn      step_n lna_n  pwl(0 0 {t_step} 0 {t_step + 1n} {-step/2})
rsp       step_p inp 1k                                          $ LNA output resistance
rsn       step_n inn 1k

* ------------------------------------------------------------------------------
* Two-phase clock, 1 ns edges, 5 ns gaps
* ------------------------------------------------------------------------------
* Phase 1 is high at the start, so that every sampling capacitor has a DC
* path and the operating point is well posed; bs is read in mid phase 2.
vph1      ph1_src 0 pulse({vdd} 0 71.125n 1n 1n 83.125n {tclk})
vph2      ph2_src 0 pulse(0 {vdd} 77.125n 1n 1n 71.125n {tclk})
rph1      ph1_src ph1 1k                                         $ clock driver resistance
rph2      ph2_src ph2 1k

* ------------------------------------------------------------------------------
* Calibration state after done, trim at mid-code
* ------------------------------------------------------------------------------
ven       en    0 {vdd}
vcal      cal   0 0
vtrim0    trim0 0 0
vtrim1    trim1 0 0
vtrim2    trim2 0 0
vtrim3    trim3 0 0
vtrim4    trim4 0 0
vtrim5    trim5 0 {vdd}

* ------------------------------------------------------------------------------
* Steady state at the start
* ------------------------------------------------------------------------------
* Cc starts with the charge of the settled high-pass, so only the short loop
* settling needs a lead-in. The phase of a first-order high-pass with
* tau = Cc/(fs*Cs1) = 19.5 us is taken at the tone frequency.
.param tau_hp  = 19.53u
.param wtau    = {6.283185307*ftone*tau_hp}
.param gain_hp = {wtau/sqrt(1 + wtau*wtau)}
.param xin_0   = {amp*gain_hp*gain_hp}
.ic v(xdut.xin_p)={0.3 + xin_0} v(xdut.xin_n)={0.3 - xin_0}
.ic v(xdut.vg_p)=0.3 v(xdut.vg_n)=0.3 v(xdut.vg2_p)=0.3 v(xdut.vg2_n)=0.3
.ic v(xdut.x1_p)=0.55 v(xdut.x1_n)=0.55 v(xdut.x2_p)=0.551 v(xdut.x2_n)=0.549
.ic v(xdut.cmfb1)=0.37 v(xdut.cmfb2)=0.24

* At ss_cold Newton, gmin and source stepping all fail from ngspice's own
* start and the run would begin from a transient operating point. Nodesets
* on the bias cell, both OTAs' bias nodes and the reference taps, as in the
* offset bench, with more than the default 100 iterations (itl1 and, for
* gmin stepping, itl2), reach it directly.
.nodeset v(xdut.xbias.ngate)=0.3 v(xdut.xbias.drain2)=0.34 v(xdut.xbias.source)=0.05
.nodeset v(xdut.xbias.ncas)=0.61 v(xdut.xbias.pgate)={vdd - 0.52} v(xdut.xbias.kick)=0
.nodeset v(xdut.xbias.drain9)=0.29 v(xdut.xbias.drain10)=0.3
.nodeset v(xdut.ibias1)={vdd - 0.58} v(xdut.ibias2)={vdd - 0.46} v(xdut.vbn1)=0.38 v(xdut.vbn2)=0.26
.nodeset v(xdut.xota1.vcn)=0.53 v(xdut.xota1.vcp)={vdd - 0.69} v(xdut.xota1.tail)=0.63
.nodeset v(xdut.xota2.vcn)=0.49 v(xdut.xota2.vcp)={vdd - 0.6} v(xdut.xota2.tail)=0.59
.nodeset v(xdut.vcmi)=0.3 v(xdut.vcmd)=0.5 v(xdut.vtp)=0.533 v(xdut.vtn)=0.467 v(xdut.vcmo)=0.55
.option itl1=500 itl2=500
