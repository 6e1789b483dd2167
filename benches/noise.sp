* noise.sp  Input-referred noise, switches held in phase 2
* ==============================================================================
* noise.sp                  Held-phase noise of the first integrator
* ==============================================================================
* Every switch is held in phase 2 with the bit at one, so Cd1 of the p side
* sits on VREFP. Cd1 equals Cs1, so the gain from VREFP to x1 is the held-phase
* signal gain Cs1/Ci1, and .noise refers the output to the input through it.
* The post script refers the result through the coupling network's
* high-pass as well, and adds the kT/C of the sampled capacitors. The noise2
* summary holds each device's share over the band.

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xref      vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen
xbias     vdd ibias1 ibias2 vdd 0 bias
xint1     lna_p lna_n xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn
+         vtp vtn lo lo vdd vdd vdd lo lo vdd dn1 lo lo vdd
+         lo lo lo lo lo vdd lo lo vdd 0 integ1_core
xota1     vg_n vg_p x1_p x1_n cmfb1 ibias1 vbn1 vdd 0 ota
* Wiring between the core and OTA1 and to integ2, as in honsa_dsm
cw_vg_p   vg_p 0 10f                                             $ wire estimate
cw_vg_n   vg_n 0 10f                                             $ wire estimate
cw_x1_p   x1_p 0 15f                                             $ wire estimate, to integ2
cw_x1_n   x1_n 0 15f                                             $ wire estimate, to integ2
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 lo vdd vdd lo vdd 0 cmfb
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         lo lo vdd vdd vdd lo dn1 lo lo vdd lo vdd 0 integ2
xota2     vg2_n vg2_p x2_p x2_n cmfb2 ibias2 vbn2 vdd 0 ota2
xcmfb2    x2_p x2_n cmfb2 vcmo vbn2 lo vdd vdd lo vdd 0 cmfb
cx2_p     x2_p 0 15f                                             $ comparator input
cx2_n     x2_n 0 15f

* ------------------------------------------------------------------------------
* Supplies and held levels
* ------------------------------------------------------------------------------
vdd       vdd       0 {vdd}
vlo       lo        0 0
vdn1      dn1       0 {vdd}
vrp       vrefp_src 0 dc 0.9 ac 1
vrn       vrefn_src 0 0.1
rrp       vrefp_src vrefp 20
rrn       vrefn_src vrefn 20
vlna      lna       0 0.6
rsp       lna lna_p 1k                                           $ LNA output resistance
rsn       lna lna_n 1k

* ------------------------------------------------------------------------------
* Operating point of nodes that only capacitors reach
* ------------------------------------------------------------------------------
* 1 TH inductors are open across the band and close both OTAs at DC. Each
* summing node returns to VCMI plus half the output difference, a unity
* differential loop, and each cmfb node to a common-mode loop of gain one
* (with ten, gmin and source stepping fail at ss_cold). Without the
* differential loop the output difference is the offset times the open-loop
* gain, which leaves Newton no well-defined point.
bdc1p     dc1p  0 v = v(vcmi) + 0.5*(v(x1_p) - v(x1_n))
bdc1n     dc1n  0 v = v(vcmi) - 0.5*(v(x1_p) - v(x1_n))
lg1p      vg_p  dc1p 1t
lg1n      vg_n  dc1n 1t
bdc2p     dc2p  0 v = v(vcmi) + 0.5*(v(x2_p) - v(x2_n))
bdc2n     dc2n  0 v = v(vcmi) - 0.5*(v(x2_p) - v(x2_n))
lg2p      vg2_p dc2p 1t
lg2n      vg2_n dc2n 1t
bfix1     fix1  0 v = v(vbn1) + (0.5*(v(x1_p) + v(x1_n)) - v(vcmo))
lfix1     fix1  cmfb1 1t
bfix2     fix2  0 v = v(vbn2) + (0.5*(v(x2_p) + v(x2_n)) - v(vcmo))
lfix2     fix2  cmfb2 1t

* From ngspice's own start Newton fails at ss_cold, and so do both kinds of
* gmin stepping, which leaves source stepping. Every bias, fold and cascode
* node gets a nodeset halfway between its tt and ss_cold levels, with the
* nodes that hang from the supply set against vdd. Newton then converges
* directly at every corner.
.nodeset v(xbias.ngate)=0.3   v(xbias.drain2)=0.34  v(xbias.source)=0.05 v(xbias.ncas)=0.61
.nodeset v(xbias.pgate)={vdd - 0.52} v(xbias.kick)=0  v(xbias.drain9)=0.29 v(xbias.drain10)=0.3
.nodeset v(ibias1)={vdd - 0.58} v(ibias2)={vdd - 0.46} v(vbn1)=0.38 v(vbn2)=0.26
.nodeset v(xota1.foldp)=0.23 v(xota1.foldn)=0.23 v(xota1.srcp)=0.07 v(xota1.srcn)=0.07
.nodeset v(xota1.topp)={vdd - 0.2} v(xota1.topn)={vdd - 0.2} v(xota1.vcp)={vdd - 0.69}
.nodeset v(xota1.vcn)=0.53  v(xota1.tail)=0.63  v(xota1.nrep)=0.08
.nodeset v(xota2.foldp)=0.2  v(xota2.foldn)=0.2
.nodeset v(xota2.topp)={vdd - 0.12} v(xota2.topn)={vdd - 0.12} v(xota2.vcp)={vdd - 0.54}
.nodeset v(xota2.vcn)=0.49  v(xota2.tail)=0.59
.nodeset v(cmfb1)=0.37 v(cmfb2)=0.25 v(xcmfb1.bot)=0.37 v(xcmfb2.bot)=0.25
.nodeset v(x1_p)=0.53 v(x1_n)=0.53 v(x2_p)=0.54 v(x2_n)=0.54
.nodeset v(vg_p)=0.3  v(vg_n)=0.3  v(vg2_p)=0.3 v(vg2_n)=0.3 v(xin_p)=0.3 v(xin_n)=0.3
.nodeset v(vcmi)=0.3  v(vcmd)=0.5  v(vtp)=0.533 v(vtn)=0.467 v(vcmo)=0.55

* The bottom plates of Cr and Cs2 float in phase 2, shorted to each other.
.option rshunt=1e12 abstol=1e-12

.control
noise v(x1_p,x1_n) vrp lin 61 20k 50k 1
setplot noise1
wrdata inoise.txt inoise_spectrum
setplot noise2
print all > noise_summary.txt
.endc
.end
