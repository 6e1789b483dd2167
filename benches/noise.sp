* noise.sp  Input-referred noise, switches held in phase 2
* ==============================================================================
* noise.sp                  Held-phase noise of the first integrator
* ==============================================================================
* Every switch is held in phase 2 with the bit at one, so Cd1 of the p side
* sits on VREFP. Cd1 equals Cs1, so the gain from VREFP to x1 is the held-phase
* signal gain Cs1/Ci1, and .noise refers the output to the input through it.
* The post script adds the kT/C of the sampled capacitors.

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xref      vrefp vrefn vcmi vcmd vcmo vtp vtn 0 refgen
xbias     vdd ibias1 ibias2 vdd 0 bias
xint1     lna_p lna_n xin_p xin_n vg_p vg_n x1_p x1_n x2_p x2_n vcmi vcmd vrefp vrefn
+         vtp vtn lo lo vdd vdd vdd lo lo vdd dn1 lo lo vdd
+         lo lo lo lo lo vdd lo lo vdd 0 integ1_core
xota1     vg_n vg_p x1_p x1_n cmfb1 ibias1 vbn1 vdd 0 ota
xcmfb1    x1_p x1_n cmfb1 vcmo vbn1 lo vdd vdd lo vdd 0 cmfb
xint2     x1_p x1_n vg2_p vg2_n x2_p x2_n vcmi vcmd vrefp vrefn
+         lo lo vdd vdd vdd lo dn1 lo lo vdd lo vdd 0 integ2
xota2     vg2_n vg2_p x2_p x2_n cmfb2 ibias2 vbn2 vdd 0 ota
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
* 1 TH inductors are open across the band and give each summing node and
* cmfb node its DC level, the latter from a common-mode loop closed at DC.
* Its gain is one: with ten, gmin and source stepping fail at ss_cold.
lg1p      vg_p  vcmi 1t
lg1n      vg_n  vcmi 1t
lg2p      vg2_p vcmi 1t
lg2n      vg2_n vcmi 1t
bfix1     fix1  0 v = v(vbn1) + (0.5*(v(x1_p) + v(x1_n)) - v(vcmo))
lfix1     fix1  cmfb1 1t
bfix2     fix2  0 v = v(vbn2) + (0.5*(v(x2_p) + v(x2_n)) - v(vcmo))
lfix2     fix2  cmfb2 1t
.nodeset v(x1_p)=0.55 v(x1_n)=0.55 v(x2_p)=0.55 v(x2_n)=0.55 v(cmfb1)=0.37 v(cmfb2)=0.24
* The bottom plates of Cr and Cs2 float in phase 2, shorted to each other.
* The default abstol is kept for this operating point; the transient
* setting of 100 pA did not make ss_cold converge either.
.option rshunt=1e12 abstol=1e-12

.control
noise v(x1_p,x1_n) vrp lin 61 20k 50k
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
